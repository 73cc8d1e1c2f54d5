Iceslope supply currents: power-down with CLK low, then one active window, with the d_cosim controller
.include ../spice/iceslope_afe.spice
.include rig.inc
* for the tester pin at rest
.include channel_rig.inc

.param release=3u start={release+0.5u}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xvref vref vref_src
xibias ibias_out ibias_src
vibias ibias_out ibias 0

* DETECTOR AT REST
cdet xin 0 40p
ileak xin 0 10p

* TESTER PIN AND CONTROLLER PINS
* CLK is held low while PD is high.
xinj inj inj_rest
vclk clk_src 0 pulse(0 {vddd} {release+5n} 1n 1n 9n 20n)
rclk clk_src ctl_clk 50
* RST_N falls after the start, because d_cosim sees no edge of a level held from time 0 and
* would leave the synchronisers unknown until the clock runs.
vrst rst_src 0 pwl(0 {vddd} 20n {vddd} 21n 0 0.3u 0 0.301u {vddd})
rrst rst_src ctl_rst_n 50
* The analog starts awake and goes to sleep at once, as in the wake bench, so that the operating
* point converges at -20 C too. The controller's supply switch starts in PD, so that its switched
* supply begins where a long sleep leaves it, and both wake together.
vpd pd_src 0 pwl(0 0 0.1u 0 0.102u {vddd} {release} {vddd} {release+2n} 0)
rpd pd_src pd_afe 50
vpdctl pd_ctl_src 0 pwl(0 {vddd} {release} {vddd} {release+2n} 0)
rpdctl pd_ctl_src pd 50
vstart start_src 0 pwl(0 0 {start} 0 {start+2n} {vddd} {start+100n} {vddd} {start+102n} 0)
rstart start_src ctl_start 50
vtest test_src 0 0
rtest test_src test 50

* CHANNEL
* As the channel of the other benches, laid out flat so that the analog and the controller's
* switch can take PD from their own sources.
xafe vdda vddd 0 xin vref ibias inj pd_afe test xclamp_n zreset_n hreset_n rfopen arm hold rundown cmp iceslope_afe
.include controller.inc
bready ready_level 0 v=v(ready)/{vddd}

.save i(vdda) i(vddd) i(vibias) v(ready_level) v(vddc) v(pdc)
.tran 5n {start+9.5u}

* FIGURES
.meas tran pd_vdda avg par('abs(i(vdda))') from={release-1u} to={release-10n}
.meas tran pd_vddd avg par('abs(i(vddd))') from={release-1u} to={release-10n}
.meas tran pd_ibias avg par('abs(i(vibias))') from={release-1u} to={release-10n}
.meas tran pd_channel_ua param='(pd_vdda+pd_vddd+pd_ibias)*1e6'
.meas tran active_current_ma avg par('abs(i(vdda))*1e3') from={start} to={start+9u}
.meas tran ready_edge when v(ready_level)=0.5 rise=1
.meas tran first_ready_us param='(ready_edge-start)*1e6'
.end
