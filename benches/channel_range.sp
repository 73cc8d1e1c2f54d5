Iceslope channel range: an empty window, then 1.0 and 18.0 pC
.include ../spice/iceslope_afe.spice
.include rig.inc
.include channel_rig.inc

.param cd=40p
.param q_low=1.0p q_high=18.0p

* WINDOWS
* START to START, sized by the charge as in the channel bench; codes are read 50 ns before the
* next START.
.param first=1u
.param s_zero={first} s_low={s_zero+4.2u} s_high={s_low+4.4u} tend={s_high+9.0u}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xvref vref vref_src
xibias ibias ibias_src

* DETECTOR
* The first window gets no charge. The others get theirs 2 us after START.
.param t_zero={s_zero+2u} t_low={s_low+2u} t_high={s_high+2u}
idet xin 0 pwl(0 0
+ {t_low} 0 {t_low+5n} {q_low/400n} {t_low+400n} {q_low/400n} {t_low+405n} 0
+ {t_high} 0 {t_high+5n} {q_high/400n} {t_high+400n} {q_high/400n} {t_high+405n} 0)
cdet xin 0 {cd}
ileak xin 0 10p

* TESTER PIN AND CONTROLLER PINS
xinj inj inj_rest
xpins vddd ctl_clk ctl_rst_n channel_pins
vstart start_src 0 pwl(0 0
+ {s_zero} 0 {s_zero+2n} {vddd} {s_zero+102n} {vddd} {s_zero+104n} 0
+ {s_low} 0 {s_low+2n} {vddd} {s_low+102n} {vddd} {s_low+104n} 0
+ {s_high} 0 {s_high+2n} {vddd} {s_high+102n} {vddd} {s_high+104n} 0)
rstart start_src ctl_start 50
vpd pd_src 0 0
rpd pd_src pd 50
vtest test_src 0 0
rtest test_src test 50

* CHANNEL
xch vdda vddd xin vref ibias inj pd test ctl_start ctl_clk ctl_rst_n code ready_level overflow_level channel

.save v(code) v(ready_level) v(overflow_level) v(xch.xafe.z) v(xch.xafe.holdc) v(vref) v(xch.xafe.xcmp.thresh)
* KLU takes about a seventh off a channel window against Sparse, with the same codes.
.options klu
.tran 5n {tend}

* FIGURES
.meas tran code_zero find v(code) at={s_low-50n}
.meas tran code_low find v(code) at={s_high-50n}
.meas tran code_high find v(code) at={tend-50n}
.meas tran ready_zero find v(ready_level) at={s_low-50n}
.meas tran ready_low find v(ready_level) at={s_high-50n}
.meas tran ready_high find v(ready_level) at={tend-50n}
.meas tran overflow_high find v(overflow_level) at={tend-50n}
* OFFSET PARTS OF THE EMPTY WINDOW
.meas tran z_zero_mv find par('(v(xch.xafe.z)-v(vref))*1e3') at={t_zero}
.meas tran held_zero_mv find par('(v(xch.xafe.holdc)-v(vref))*1e3') at={t_zero+1.3u}
.meas tran pedestal_mv find par('(v(vref)-v(xch.xafe.xcmp.thresh))*1e3') at={t_zero+1.3u}
.meas tran low_above_zero param='code_low-code_zero'
.meas tran windows_ready param='ready_zero+ready_low+ready_high'
.end
