Iceslope channel: six charges and an empty window at one corner
.include ../spice/iceslope_afe.spice
.include rig.inc
.include channel_rig.inc

.param cd=40p
.param q1=1.0p q2=4.4p q3=7.8p q4=11.2p q5=14.6p q6=18.0p

* WINDOWS
* Each window runs from its START to the next, sized by its charge: READY rises 3.4 us after
* START plus a clock a code, so the full 255 reads before 8.7 us. Codes are read 50 ns before
* the next START, where they are still held.
.param first=1u
.param s1={first} s2={s1+4.4u} s3={s2+5.3u} s4={s3+6.3u} s5={s4+7.2u} s6={s5+8.2u} s7={s6+9.0u}
.param tend={s7+4.2u}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xvref vref vref_src
xibias ibias ibias_src

* DETECTOR
* 400 ns at half amplitude with 5 ns edges, drawn out of XIN, 2 us after each START.
.param t1={s1+2u} t2={s2+2u} t3={s3+2u} t4={s4+2u} t5={s5+2u} t6={s6+2u}
idet xin 0 pwl(0 0
+ {t1} 0 {t1+5n} {q1/400n} {t1+400n} {q1/400n} {t1+405n} 0
+ {t2} 0 {t2+5n} {q2/400n} {t2+400n} {q2/400n} {t2+405n} 0
+ {t3} 0 {t3+5n} {q3/400n} {t3+400n} {q3/400n} {t3+405n} 0
+ {t4} 0 {t4+5n} {q4/400n} {t4+400n} {q4/400n} {t4+405n} 0
+ {t5} 0 {t5+5n} {q5/400n} {t5+400n} {q5/400n} {t5+405n} 0
+ {t6} 0 {t6+5n} {q6/400n} {t6+400n} {q6/400n} {t6+405n} 0)
cdet xin 0 {cd}
ileak xin 0 10p

* TESTER PIN AND CONTROLLER PINS
xinj inj inj_rest
xpins vddd ctl_clk ctl_rst_n channel_pins
vstart start_src 0 pwl(0 0
+ {s1} 0 {s1+2n} {vddd} {s1+102n} {vddd} {s1+104n} 0
+ {s2} 0 {s2+2n} {vddd} {s2+102n} {vddd} {s2+104n} 0
+ {s3} 0 {s3+2n} {vddd} {s3+102n} {vddd} {s3+104n} 0
+ {s4} 0 {s4+2n} {vddd} {s4+102n} {vddd} {s4+104n} 0
+ {s5} 0 {s5+2n} {vddd} {s5+102n} {vddd} {s5+104n} 0
+ {s6} 0 {s6+2n} {vddd} {s6+102n} {vddd} {s6+104n} 0
+ {s7} 0 {s7+2n} {vddd} {s7+102n} {vddd} {s7+104n} 0)
rstart start_src ctl_start 50
vpd pd_src 0 0
rpd pd_src pd 50
vtest test_src 0 0
rtest test_src test 50

* CHANNEL
xch vdda vddd xin vref ibias inj pd test ctl_start ctl_clk ctl_rst_n code ready_level overflow_level channel

.save v(code) v(ready_level) v(overflow_level) v(xch.xafe.holdc) v(xch.xafe.z) v(vref)
* KLU takes about a seventh off a channel window against Sparse, with the same codes.
.options klu
.tran 5n {tend}

* FIGURES
.meas tran charge_1 param='q1*1e12'
.meas tran charge_2 param='q2*1e12'
.meas tran charge_3 param='q3*1e12'
.meas tran charge_4 param='q4*1e12'
.meas tran charge_5 param='q5*1e12'
.meas tran charge_6 param='q6*1e12'
.meas tran code_1 find v(code) at={s2-50n}
.meas tran code_2 find v(code) at={s3-50n}
.meas tran code_3 find v(code) at={s4-50n}
.meas tran code_4 find v(code) at={s5-50n}
.meas tran code_5 find v(code) at={s6-50n}
.meas tran code_6 find v(code) at={s7-50n}
.meas tran code_zero find v(code) at={tend-50n}
.meas tran ready_1 find v(ready_level) at={s2-50n}
.meas tran ready_2 find v(ready_level) at={s3-50n}
.meas tran ready_3 find v(ready_level) at={s4-50n}
.meas tran ready_4 find v(ready_level) at={s5-50n}
.meas tran ready_5 find v(ready_level) at={s6-50n}
.meas tran ready_6 find v(ready_level) at={s7-50n}
.meas tran overflow_1 find v(overflow_level) at={s2-50n}
.meas tran overflow_2 find v(overflow_level) at={s3-50n}
.meas tran overflow_3 find v(overflow_level) at={s4-50n}
.meas tran overflow_4 find v(overflow_level) at={s5-50n}
.meas tran overflow_5 find v(overflow_level) at={s6-50n}
.meas tran overflow_6 find v(overflow_level) at={s7-50n}
.meas tran held_6 find par('v(xch.xafe.holdc)-v(vref)') at={t6+1.3u}
.meas tran ready_edge when v(ready_level)=0.5 rise=1
.meas tran first_ready_us param='(ready_edge-first)*1e6'
.end
