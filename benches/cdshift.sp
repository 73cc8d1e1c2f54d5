Iceslope full-scale code at Cd 2 pF and 40 pF, two channels side by side
.include ../spice/iceslope_afe.spice
.include rig.inc
.include channel_rig.inc
.include channel_pair.inc

* A full 255 has READY before 8.7 us after START.
.param q=18p first=1u
.param tq={first+2u} tread={first+8.8u}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xvref vref vref_src
xibias_small ibias_small ibias_src
xibias_large ibias_large ibias_src

* DETECTORS
idet_small xin_small 0 pwl(0 0 {tq} 0 {tq+5n} {q/400n} {tq+400n} {q/400n} {tq+405n} 0)
cdet_small xin_small 0 2p
ileak_small xin_small 0 10p
idet_large xin_large 0 pwl(0 0 {tq} 0 {tq+5n} {q/400n} {tq+400n} {q/400n} {tq+405n} 0)
cdet_large xin_large 0 40p
ileak_large xin_large 0 10p

* TESTER PINS AND CONTROLLER PINS
xinj_small inj_small inj_rest
xinj_large inj_large inj_rest
xpins vddd ctl_clk ctl_rst_n channel_pins
vstart start_src 0 pulse(0 {vddd} {first} 2n 2n 100n 1)
rstart start_src ctl_start 50
vpd pd_src 0 0
rpd pd_src pd 50
vtest test_src 0 0
rtest test_src test 50

* CHANNELS
xpair vdda vddd vref vref pd pd test ctl_start ctl_clk ctl_rst_n
+ xin_small ibias_small inj_small code_small ready_small ovf_small
+ xin_large ibias_large inj_large code_large ready_large ovf_large channel_pair

.save v(code_small) v(code_large) v(ready_small) v(ready_large) v(xpair.xafe_a.holdc) v(xpair.xafe_b.holdc) v(vref)
* KLU takes about a seventh off a channel window against Sparse, with the same codes.
.options klu
.tran 5n {tread+50n}

* FIGURES
.meas tran code_small find v(code_small) at={tread}
.meas tran code_large find v(code_large) at={tread}
.meas tran ready_small find v(ready_small) at={tread}
.meas tran ready_large find v(ready_large) at={tread}
.meas tran held_small find par('v(xpair.xafe_a.holdc)-v(vref)') at={first+3.3u}
.meas tran held_large find par('v(xpair.xafe_b.holdc)-v(vref)') at={first+3.3u}
.meas tran held_shift_lsb param='abs(held_large-held_small)/2.93m'
.meas tran ready_edge when v(ready_small)=0.5 rise=1
.meas tran ready_us param='(ready_edge-first)*1e6'
.meas tran fs_shift_lsb param='abs(code_large-code_small)'
.end
