Iceslope channel: one charge collected in 1 us and in 50 ns
.include ../spice/iceslope_afe.spice
.include rig.inc
.include channel_rig.inc

.param cd=40p
.param charge=7.8p
.param first=1u
.param long=1u short=50n

* WINDOWS
* The 1 us pulse comes first because its code is the lower. Its READY is due 4.95 us after START
* (code 72 at tt), so the second START follows at 5.2 us, and the run ends 6.2 us after that, where
* READY for the 50 ns pulse (code 123) is due at 5.97 us.
.param t1={first+2u} start2={first+5.2u} t2={start2+2u} tend={start2+6.2u}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xvref vref vref_src
xibias ibias ibias_src

* DETECTOR
* Rectangles at half amplitude with 5 ns edges, drawn out of XIN, 2 us after each START.
idet xin 0 pwl(0 0
+ {t1} 0 {t1+5n} {charge/long} {t1+long} {charge/long} {t1+long+5n} 0
+ {t2} 0 {t2+5n} {charge/short} {t2+short} {charge/short} {t2+short+5n} 0)
cdet xin 0 {cd}
ileak xin 0 10p

* TESTER PIN AND CONTROLLER PINS
xinj inj inj_rest
xpins vddd ctl_clk ctl_rst_n channel_pins
vstart start_src 0 pwl(0 0 {first} 0 {first+2n} {vddd} {first+100n} {vddd} {first+102n} 0
+ {start2} 0 {start2+2n} {vddd} {start2+100n} {vddd} {start2+102n} 0)
rstart start_src ctl_start 50
vpd pd_src 0 0
rpd pd_src pd 50
vtest test_src 0 0
rtest test_src test 50

* CHANNEL
xch vdda vddd xin vref ibias inj pd test ctl_start ctl_clk ctl_rst_n code ready_level overflow_level channel

.save v(code) v(ready_level) v(overflow_level)
* KLU takes about a seventh off a channel window against Sparse, with the same codes.
.options klu
.tran 5n {tend}

* FIGURES
* CODE stops one clock before READY rises, so it is read at the READY edge.
.meas tran charge_pc param='charge*1e12'
.meas tran long_ns param='long*1e9'
.meas tran short_ns param='short*1e9'
.meas tran ready_long when v(ready_level)=0.5 rise=1
.meas tran ready_short when v(ready_level)=0.5 rise=2
.meas tran code_long find v(code) when v(ready_level)=0.5 rise=1
.meas tran code_short find v(code) when v(ready_level)=0.5 rise=2
.meas tran overflow_long find v(overflow_level) when v(ready_level)=0.5 rise=1
.meas tran overflow_short find v(overflow_level) when v(ready_level)=0.5 rise=2
.meas tran ready_long_us param='(ready_long-first)*1e6'
.meas tran ready_short_us param='(ready_short-start2)*1e6'
.end
