Iceslope wake: a charge 2 us after PD release, against a channel that stayed awake
.include ../spice/iceslope_afe.spice
.include rig.inc
.include channel_rig.inc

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
* The awake channel stands for the settled one. Its null has run since the operating point, and
* its controller takes START a clock before the waking one, as a settled window would. The two are
* copies, so the bench must run without mismatch.
xafe_wake vdda vddd 0 xin_wake vref_wake ibias_wake inj_wake pd_wake test xclamp_n_wake zreset_n_wake
+ hreset_n_wake rfopen_wake arm_wake hold_wake rundown_wake cmp_wake iceslope_afe
xafe_awake vdda vddd 0 xin_awake vref_awake ibias_awake inj_awake pd_awake test xclamp_n_awake
+ zreset_n_awake hreset_n_awake rfopen_awake arm_awake hold_awake rundown_awake cmp_awake iceslope_afe
* VREF is set as well, since the closed HOLDC reset would otherwise drag the 100 nF decoupling
* off its level at the operating point.
.ic v(xafe_wake.holdc)={vdd} v(vref_wake)={vdd/2} v(vref_awake)={vdd/2}

* SUPPLY SWITCHES
xpwr_wake vddd 0 pd_wake vddc_wake pdc_wake xclamp_n_wake zreset_n_wake hreset_n_wake rfopen_wake
+ arm_wake hold_wake rundown_wake c7_wake c6_wake c5_wake c4_wake c3_wake c2_wake c1_wake c0_wake
+ ready_pin_wake ovf_pin_wake ctrlpower
xpwr_awake vddd 0 pd_awake vddc_awake pdc_awake xclamp_n_awake zreset_n_awake hreset_n_awake
+ rfopen_awake arm_awake hold_awake rundown_awake c7_awake c6_awake c5_awake c4_awake c3_awake
+ c2_awake c1_awake c0_awake ready_pin_awake ovf_pin_awake ctrlpower

* CONTROLLERS
* Icarus runs once in an ngspice process, so both controllers are in one d_cosim instance.
.model pair_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iceslope_ctrl_pair.vvp"]
.model pair_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
.model pair_dac dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
apairin [pdc_wake pdc_awake test ctl_start ctl_clk ctl_rst_n cmp_wake cmp_awake]
+ [d_pd_wake d_pd_awake d_test d_start d_clk d_rst_n d_cmp_wake d_cmp_awake] pair_adc
apair [d_pd_wake d_pd_awake d_test d_start d_clk d_rst_n d_cmp_wake d_cmp_awake]
+ [d_xclamp_n_wake d_zreset_n_wake d_hreset_n_wake d_rfopen_wake d_arm_wake d_hold_wake d_rundown_wake
+ d_c7_wake d_c6_wake d_c5_wake d_c4_wake d_c3_wake d_c2_wake d_c1_wake d_c0_wake d_ready_wake d_ovf_wake
+ d_xclamp_n_awake d_zreset_n_awake d_hreset_n_awake d_rfopen_awake d_arm_awake d_hold_awake d_rundown_awake
+ d_c7_awake d_c6_awake d_c5_awake d_c4_awake d_c3_awake d_c2_awake d_c1_awake d_c0_awake d_ready_awake d_ovf_awake]
+ pair_cosim
apairout
+ [d_xclamp_n_wake d_zreset_n_wake d_hreset_n_wake d_rfopen_wake d_arm_wake d_hold_wake d_rundown_wake
+ d_c7_wake d_c6_wake d_c5_wake d_c4_wake d_c3_wake d_c2_wake d_c1_wake d_c0_wake d_ready_wake d_ovf_wake
+ d_xclamp_n_awake d_zreset_n_awake d_hreset_n_awake d_rfopen_awake d_arm_awake d_hold_awake d_rundown_awake
+ d_c7_awake d_c6_awake d_c5_awake d_c4_awake d_c3_awake d_c2_awake d_c1_awake d_c0_awake d_ready_awake d_ovf_awake]
+ [a_xclamp_n_wake a_zreset_n_wake a_hreset_n_wake a_rfopen_wake a_arm_wake a_hold_wake a_rundown_wake
+ c7_wake c6_wake c5_wake c4_wake c3_wake c2_wake c1_wake c0_wake ready_pin_wake ovf_pin_wake
+ a_xclamp_n_awake a_zreset_n_awake a_hreset_n_awake a_rfopen_awake a_arm_awake a_hold_awake a_rundown_awake
+ c7_awake c6_awake c5_awake c4_awake c3_awake c2_awake c1_awake c0_awake ready_pin_awake ovf_pin_awake]
+ pair_dac

* OUTPUT BUFFERS
* Only the lines into the analog go through kit buffers, on the switched supplies.
xbuf_xclamp_n_wake xclamp_n_wake a_xclamp_n_wake vddc_wake 0 sg13g2_buf_1
xbuf_zreset_n_wake zreset_n_wake a_zreset_n_wake vddc_wake 0 sg13g2_buf_1
xbuf_hreset_n_wake hreset_n_wake a_hreset_n_wake vddc_wake 0 sg13g2_buf_1
xbuf_rfopen_wake rfopen_wake a_rfopen_wake vddc_wake 0 sg13g2_buf_1
xbuf_arm_wake arm_wake a_arm_wake vddc_wake 0 sg13g2_buf_1
xbuf_hold_wake hold_wake a_hold_wake vddc_wake 0 sg13g2_buf_1
xbuf_rundown_wake rundown_wake a_rundown_wake vddc_wake 0 sg13g2_buf_1
xbuf_xclamp_n_awake xclamp_n_awake a_xclamp_n_awake vddc_awake 0 sg13g2_buf_1
xbuf_zreset_n_awake zreset_n_awake a_zreset_n_awake vddc_awake 0 sg13g2_buf_1
xbuf_hreset_n_awake hreset_n_awake a_hreset_n_awake vddc_awake 0 sg13g2_buf_1
xbuf_rfopen_awake rfopen_awake a_rfopen_awake vddc_awake 0 sg13g2_buf_1
xbuf_arm_awake arm_awake a_arm_awake vddc_awake 0 sg13g2_buf_1
xbuf_hold_awake hold_awake a_hold_awake vddc_awake 0 sg13g2_buf_1
xbuf_rundown_awake rundown_awake a_rundown_awake vddc_awake 0 sg13g2_buf_1

* CODE READOUT
bcode_wake code_wake 0 v=(v(c0_wake)>{vddd/2}?1:0) + (v(c1_wake)>{vddd/2}?2:0) + (v(c2_wake)>{vddd/2}?4:0)
+ + (v(c3_wake)>{vddd/2}?8:0) + (v(c4_wake)>{vddd/2}?16:0) + (v(c5_wake)>{vddd/2}?32:0)
+ + (v(c6_wake)>{vddd/2}?64:0) + (v(c7_wake)>{vddd/2}?128:0)
bcode_awake code_awake 0 v=(v(c0_awake)>{vddd/2}?1:0) + (v(c1_awake)>{vddd/2}?2:0) + (v(c2_awake)>{vddd/2}?4:0)
+ + (v(c3_awake)>{vddd/2}?8:0) + (v(c4_awake)>{vddd/2}?16:0) + (v(c5_awake)>{vddd/2}?32:0)
+ + (v(c6_awake)>{vddd/2}?64:0) + (v(c7_awake)>{vddd/2}?128:0)
bready_wake ready_wake 0 v=v(ready_pin_wake)/{vddd}

.save v(code_wake) v(code_awake) v(ready_wake) v(xafe_wake.holdc) v(xafe_awake.holdc) v(vref_wake)
+ v(vref_awake) v(xafe_wake.trim) v(xafe_awake.trim) v(zreset_n_wake) v(zreset_n_awake)
+ v(rundown_wake) v(rundown_awake) v(cmp_wake) v(cmp_awake)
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
.meas tran run_wake when v(rundown_wake)='vddd/2' rise=1
.meas tran run_awake when v(rundown_awake)='vddd/2' rise=1
.meas tran run_lag_ns param='(run_wake-run_awake)*1e9'
.meas tran held_wake find par('v(xafe_wake.holdc)-v(vref_wake)') when v(rundown_wake)='vddd/2' rise=1
.meas tran held_awake find par('v(xafe_awake.holdc)-v(vref_awake)') when v(rundown_awake)='vddd/2' rise=1
.meas tran held_error_lsb param='(held_wake-held_awake)/2.93m'
.meas tran trim_wake find v(xafe_wake.trim) when v(rundown_wake)='vddd/2' rise=1
.meas tran trim_awake find v(xafe_awake.trim) when v(rundown_awake)='vddd/2' rise=1
.meas tran trim_error_mv param='(trim_wake-trim_awake)*1e3'
.meas tran trip_wake when v(cmp_wake)='vddd/2' fall=1 td={release+3u}
.meas tran trip_awake when v(cmp_awake)='vddd/2' fall=1 td={release+3u}
.meas tran trip_error_ns param='(trip_wake-run_wake-trip_awake+run_awake)*1e9'
.meas tran vref_wake_mv find par('(v(vref_wake)-v(vref_awake))*1e3') when v(rundown_wake)='vddd/2' rise=1
.end
