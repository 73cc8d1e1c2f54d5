Iceslope test injection: a TEST window with the INJ step against one without
.include ../spice/iceslope_afe.spice
.include rig.inc
.include channel_rig.inc

.param cd=40p
* The plain window only has to end before the second START, and the run ends once the step
* window has held its peak, so neither window converts in full.
.param period=4.2u first=1u vstep=1.0

* CINJ AND CF AS DRAWN
* Every cap_cmim between INJ and X, and the feedback capacitor, at the kit's 1.5 fF/um2 and
* 40 aF/um of edge.
.func cmim(side) {side*side*1.5e-15 + 4*side*40e-18}
.param cinj={2*cmim(25.77)}
.param cf={20*cmim(25.77)}
.param tstep={first+period+2u}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xvref vref vref_src
xibias ibias ibias_src

* DETECTOR AT REST
cdet xin 0 {cd}
ileak xin 0 10p

* TESTER STEP
* 1.0 V falling with a 1 ns edge in the second window
vinj inj_src 0 pwl(0 {vdd/2+0.5} {tstep} {vdd/2+0.5} {tstep+1n} {vdd/2+0.5-vstep})
rinj inj_src inj 50

* CONTROLLER PINS
xpins vddd ctl_clk ctl_rst_n channel_pins
vstart start_src 0 pulse(0 {vddd} {first} 2n 2n 100n {period})
rstart start_src ctl_start 50
vpd pd_src 0 0
rpd pd_src pd 50
vtest test_src 0 {vddd}
rtest test_src test 50

* CHANNEL
xch vdda vddd xin vref ibias inj pd test ctl_start ctl_clk ctl_rst_n code ready_level overflow_level channel

.save v(xch.xafe.holdc) v(xch.xafe.z) v(vref) v(code) v(ready_level)
* KLU takes about a seventh off a channel window against Sparse, with the same codes.
.options klu
.tran 5n {first+period+3.4u}

* FIGURES
.meas tran held_plain find par('v(xch.xafe.holdc)-v(vref)') at={first+3.3u}
.meas tran held_step find par('v(xch.xafe.holdc)-v(vref)') at={first+period+3.3u}
.meas tran code_plain find v(code) at={first+period-50n}
.meas tran z_plain find par('v(xch.xafe.z)-v(vref)') at={first+3.15u}
.meas tran z_step find par('v(xch.xafe.z)-v(vref)') at={first+period+3.15u}
.meas tran z_step_mv param='(z_step-z_plain)*1e3'
.meas tran inject_mv param='(held_step-held_plain)*1e3'
.meas tran inject_error_pct param='100*abs((held_step-held_plain)/(vstep*cinj/cf)-1)'
.meas tran ready_edge when v(ready_level)=0.5 rise=1
.meas tran first_ready_us param='(ready_edge-first)*1e6'
.end
