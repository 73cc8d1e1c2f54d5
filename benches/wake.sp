Iceslope wake: a charge 2 us after PD release, against a channel that stayed awake
.include ../spice/iceslope_afe.spice
.include rig.inc
.include channel_rig.inc
.include channel_pair.inc

.param q=18p cd=40p
.param sleep=0.1u release=2u
.param tq={release+2u}

* SUPPLIES AND REFERENCES
* Each channel has its own VREF pin and IBIAS, so the wake transient of one never reaches the other.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xvref_wake vref_wake vref_src
xvref_awake vref_awake vref_src
xibias_wake ibias_wake ibias_src
xibias_awake ibias_awake ibias_src

* DETECTORS
idet_wake xin_wake 0 pwl(0 0 {tq} 0 {tq+5n} {q/400n} {tq+400n} {q/400n} {tq+405n} 0)
cdet_wake xin_wake 0 {cd}
ileak_wake xin_wake 0 10p
idet_awake xin_awake 0 pwl(0 0 {tq} 0 {tq+5n} {q/400n} {tq+400n} {q/400n} {tq+405n} 0)
cdet_awake xin_awake 0 {cd}
ileak_awake xin_awake 0 10p

* TESTER PINS AND CONTROLLER PINS
* START rises with PD release and reaches both controllers. The clock runs only once PD is low.
xinj_wake inj_wake inj_rest
xinj_awake inj_awake inj_rest
vclk clk_src 0 pulse(0 {vddd} {release+5n} 1n 1n 9n 20n)
rclk clk_src ctl_clk 50
* RST_N falls after the start, because d_cosim sees no edge of a level held from time 0 and
* would leave the synchronisers unknown until the clock runs.
vrst rst_src 0 pwl(0 {vddd} 20n {vddd} 21n 0 0.3u 0 0.301u {vddd})
rrst rst_src ctl_rst_n 50
* The run starts awake and the wake channel goes to sleep at once, because at -20 C the leakage
* of a sleeping channel is too small for an operating point to converge.
vpd pd_src 0 pwl(0 0 {sleep} 0 {sleep+2n} {vddd} {release} {vddd} {release+2n} 0)
rpd pd_src pd_wake 50
vpd_awake pd_awake 0 0
vstart start_src 0 pwl(0 0 {release} 0 {release+2n} {vddd} {release+100n} {vddd} {release+102n} 0)
rstart start_src ctl_start 50
vtest test_src 0 0
rtest test_src test 50

* CHANNELS
* The awake channel (b) stands for the settled one. Its null has run since the operating point, and
* its controller takes START a clock before the waking one (a), as a settled window would. The two
* are copies, so the bench must run without mismatch.
xpair vdda vddd vref_wake vref_awake pd_wake pd_awake test ctl_start ctl_clk ctl_rst_n
+ xin_wake ibias_wake inj_wake code_wake ready_wake ovf_wake
+ xin_awake ibias_awake inj_awake code_awake ready_awake ovf_awake channel_pair
* VREF is set as well, since the closed HOLDC reset would otherwise drag the 100 nF decoupling
* off its level at the operating point.
.ic v(xpair.xafe_a.holdc)={vdd} v(vref_wake)={vdd/2} v(vref_awake)={vdd/2}

.save v(code_wake) v(code_awake) v(ready_wake) v(xpair.xafe_a.holdc) v(xpair.xafe_b.holdc) v(vref_wake)
+ v(vref_awake) v(xpair.xafe_a.trim) v(xpair.xafe_b.trim) v(xpair.zreset_n_a) v(xpair.zreset_n_b)
+ v(xpair.rundown_a) v(xpair.rundown_b) v(xpair.cmp_a) v(xpair.cmp_b)
* KLU takes about a seventh off a channel window against Sparse, with the same codes.
.options klu
.tran 5n {release+8.75u}

* FIGURES
* The window of the awake channel starts a clock earlier, so levels are read at the same point of
* each window, from its RUNDOWN edge.
.meas tran ready_at when v(ready_wake)=0.5 rise=1
.meas tran ready_us param='(ready_at-release)*1e6'
.meas tran wake_code find v(code_wake) at={release+8.7u}
.meas tran settled_code find v(code_awake) at={release+8.7u}
.meas tran wake_error_lsb param='abs(wake_code-settled_code)'
.meas tran run_wake when v(xpair.rundown_a)='vddd/2' rise=1
.meas tran run_awake when v(xpair.rundown_b)='vddd/2' rise=1
.meas tran run_lag_ns param='(run_wake-run_awake)*1e9'
.meas tran held_wake find par('v(xpair.xafe_a.holdc)-v(vref_wake)') when v(xpair.rundown_a)='vddd/2' rise=1
.meas tran held_awake find par('v(xpair.xafe_b.holdc)-v(vref_awake)') when v(xpair.rundown_b)='vddd/2' rise=1
.meas tran held_error_lsb param='(held_wake-held_awake)/2.93m'
.meas tran trim_wake find v(xpair.xafe_a.trim) when v(xpair.rundown_a)='vddd/2' rise=1
.meas tran trim_awake find v(xpair.xafe_b.trim) when v(xpair.rundown_b)='vddd/2' rise=1
.meas tran trim_error_mv param='(trim_wake-trim_awake)*1e3'
.meas tran trip_wake when v(xpair.cmp_a)='vddd/2' fall=1 td={release+3u}
.meas tran trip_awake when v(xpair.cmp_b)='vddd/2' fall=1 td={release+3u}
.meas tran trip_error_ns param='(trip_wake-run_wake-trip_awake+run_awake)*1e9'
.meas tran vref_wake_mv find par('(v(vref_wake)-v(vref_awake))*1e3') when v(xpair.rundown_a)='vddd/2' rise=1
.end
