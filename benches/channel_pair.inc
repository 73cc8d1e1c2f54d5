* Two channels sharing one d_cosim controller instance, as Icarus runs once a process. Each has
* its own VREF pin and PD, which a bench may tie together.

.subckt channel_pair vdda vddd vref_a vref_b pd_a pd_b test ctl_start ctl_clk ctl_rst_n
+ xin_a ibias_a inj_a code_a ready_a ovf_a xin_b ibias_b inj_b code_b ready_b ovf_b
xafe_a vdda vddd 0 xin_a vref_a ibias_a inj_a pd_a test xclamp_n_a zreset_n_a hreset_n_a rfopen_a arm_a hold_a rundown_a cmp_a iceslope_afe
xafe_b vdda vddd 0 xin_b vref_b ibias_b inj_b pd_b test xclamp_n_b zreset_n_b hreset_n_b rfopen_b arm_b hold_b rundown_b cmp_b iceslope_afe

* SUPPLY SWITCHES AND ISOLATION
* Each controller runs on its own switched supply behind its own ctrlpower, as in benches/controller.inc.
xpwr_a vddd 0 pd_a vddc_a pdc_a xclamp_n_a zreset_n_a hreset_n_a rfopen_a arm_a hold_a rundown_a
+ code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a ready_a_pin overflow_a_pin ctrlpower
xpwr_b vddd 0 pd_b vddc_b pdc_b xclamp_n_b zreset_n_b hreset_n_b rfopen_b arm_b hold_b rundown_b
+ code7_b code6_b code5_b code4_b code3_b code2_b code1_b code0_b ready_b_pin overflow_b_pin ctrlpower

* CONTROLLERS
.model pair_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iceslope_ctrl_pair.vvp"]
.model pair_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
.model pair_dac dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
apairin [pdc_a pdc_b test ctl_start ctl_clk ctl_rst_n cmp_a cmp_b] [d_pd_a d_pd_b d_test d_start d_clk d_rst_n d_cmp_a d_cmp_b] pair_adc
apair [d_pd_a d_pd_b d_test d_start d_clk d_rst_n d_cmp_a d_cmp_b]
+ [d_xclamp_n_a d_zreset_n_a d_hreset_n_a d_rfopen_a d_arm_a d_hold_a d_rundown_a d_code7_a d_code6_a d_code5_a d_code4_a d_code3_a d_code2_a d_code1_a d_code0_a d_ready_a d_overflow_a d_xclamp_n_b d_zreset_n_b d_hreset_n_b d_rfopen_b d_arm_b d_hold_b d_rundown_b d_code7_b d_code6_b d_code5_b d_code4_b d_code3_b d_code2_b d_code1_b d_code0_b d_ready_b d_overflow_b]
+ pair_cosim
apairout
+ [d_xclamp_n_a d_zreset_n_a d_hreset_n_a d_rfopen_a d_arm_a d_hold_a d_rundown_a d_code7_a d_code6_a d_code5_a d_code4_a d_code3_a d_code2_a d_code1_a d_code0_a d_ready_a d_overflow_a d_xclamp_n_b d_zreset_n_b d_hreset_n_b d_rfopen_b d_arm_b d_hold_b d_rundown_b d_code7_b d_code6_b d_code5_b d_code4_b d_code3_b d_code2_b d_code1_b d_code0_b d_ready_b d_overflow_b]
+ [a_xclamp_n_a a_zreset_n_a a_hreset_n_a a_rfopen_a a_arm_a a_hold_a a_rundown_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a ready_a_pin overflow_a_pin a_xclamp_n_b a_zreset_n_b a_hreset_n_b a_rfopen_b a_arm_b a_hold_b a_rundown_b code7_b code6_b code5_b code4_b code3_b code2_b code1_b code0_b ready_b_pin overflow_b_pin]
+ pair_dac

* OUTPUT BUFFERS
* Only the lines into the analog go through kit buffers, on the switched supplies.
xbuf_xclamp_n_a xclamp_n_a a_xclamp_n_a vddc_a 0 sg13g2_buf_1
xbuf_zreset_n_a zreset_n_a a_zreset_n_a vddc_a 0 sg13g2_buf_1
xbuf_hreset_n_a hreset_n_a a_hreset_n_a vddc_a 0 sg13g2_buf_1
xbuf_rfopen_a rfopen_a a_rfopen_a vddc_a 0 sg13g2_buf_1
xbuf_arm_a arm_a a_arm_a vddc_a 0 sg13g2_buf_1
xbuf_hold_a hold_a a_hold_a vddc_a 0 sg13g2_buf_1
xbuf_rundown_a rundown_a a_rundown_a vddc_a 0 sg13g2_buf_1
xbuf_xclamp_n_b xclamp_n_b a_xclamp_n_b vddc_b 0 sg13g2_buf_1
xbuf_zreset_n_b zreset_n_b a_zreset_n_b vddc_b 0 sg13g2_buf_1
xbuf_hreset_n_b hreset_n_b a_hreset_n_b vddc_b 0 sg13g2_buf_1
xbuf_rfopen_b rfopen_b a_rfopen_b vddc_b 0 sg13g2_buf_1
xbuf_arm_b arm_b a_arm_b vddc_b 0 sg13g2_buf_1
xbuf_hold_b hold_b a_hold_b vddc_b 0 sg13g2_buf_1
xbuf_rundown_b rundown_b a_rundown_b vddc_b 0 sg13g2_buf_1

* CODE READOUT
bcode_a code_a 0 v= (v(code0_a)>{vddd/2}?1:0) + (v(code1_a)>{vddd/2}?2:0) + (v(code2_a)>{vddd/2}?4:0)
+ + (v(code3_a)>{vddd/2}?8:0) + (v(code4_a)>{vddd/2}?16:0) + (v(code5_a)>{vddd/2}?32:0) +
+ (v(code6_a)>{vddd/2}?64:0) + (v(code7_a)>{vddd/2}?128:0)
bready_a ready_a 0 v=v(ready_a_pin)/{vddd}
bovf_a ovf_a 0 v=v(overflow_a_pin)/{vddd}
bcode_b code_b 0 v= (v(code0_b)>{vddd/2}?1:0) + (v(code1_b)>{vddd/2}?2:0) + (v(code2_b)>{vddd/2}?4:0)
+ + (v(code3_b)>{vddd/2}?8:0) + (v(code4_b)>{vddd/2}?16:0) + (v(code5_b)>{vddd/2}?32:0) +
+ (v(code6_b)>{vddd/2}?64:0) + (v(code7_b)>{vddd/2}?128:0)
bready_b ready_b 0 v=v(ready_b_pin)/{vddd}
bovf_b ovf_b 0 v=v(overflow_b_pin)/{vddd}
.ends channel_pair
