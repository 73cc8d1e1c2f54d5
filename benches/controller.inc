* CONTROLLER
* Icarus runs the compiled controller inside d_cosim. If Icarus cannot load the file, or its ports
* differ in number, ngspice only warns and every output stays low, so a deck must measure a READY
* edge that other lines use.
* Every output is also low at the operating point, and reaches its reset level about 2 ns in.
.model ctl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iceslope_ctrl.vvp"]
actl [ctl_d_pd ctl_d_test ctl_d_start ctl_d_clk ctl_d_rst_n ctl_d_cmp]
+ [ctl_d_xclamp_n ctl_d_zreset_n ctl_d_hreset_n ctl_d_rfopen ctl_d_arm ctl_d_hold ctl_d_rundown
+ ctl_d_code7 ctl_d_code6 ctl_d_code5 ctl_d_code4 ctl_d_code3 ctl_d_code2 ctl_d_code1 ctl_d_code0
+ ctl_d_ready ctl_d_overflow] ctl_cosim

* SUPPLY SWITCH AND ISOLATION
* The controller runs on vddc, which ctrlpower cuts in PD. Its PD input is pdc, which ctrlpower
* holds high until vddc is up, and ctrlpower holds every output low while pdc is high.
xctlpwr vddd 0 pd vddc pdc xclamp_n zreset_n hreset_n rfopen arm hold rundown
+ code7 code6 code5 code4 code3 code2 code1 code0 ready overflow ctrlpower

* INPUT BRIDGES
.model ctl_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
actlin [pdc test ctl_start ctl_clk ctl_rst_n cmp]
+ [ctl_d_pd ctl_d_test ctl_d_start ctl_d_clk ctl_d_rst_n ctl_d_cmp] ctl_adc

* OUTPUT BRIDGES
.model ctl_dac dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
actlout [ctl_d_xclamp_n ctl_d_zreset_n ctl_d_hreset_n ctl_d_rfopen ctl_d_arm ctl_d_hold ctl_d_rundown
+ ctl_d_code7 ctl_d_code6 ctl_d_code5 ctl_d_code4 ctl_d_code3 ctl_d_code2 ctl_d_code1 ctl_d_code0
+ ctl_d_ready ctl_d_overflow]
+ [ctl_a_xclamp_n ctl_a_zreset_n ctl_a_hreset_n ctl_a_rfopen ctl_a_arm ctl_a_hold ctl_a_rundown
+ code7 code6 code5 code4 code3 code2 code1 code0
+ ready overflow] ctl_dac

* OUTPUT BUFFERS
* Only the lines into the analog go through kit buffers, on the switched supply. CODE, READY and
* OVERFLOW are read straight from the bridges, because buffers toggling with the count would
* double the run time; d_cosim drives them low in PD, as the clamps of ctrlpower do.
xctlxclamp_n xclamp_n ctl_a_xclamp_n vddc 0 sg13g2_buf_1
xctlzreset_n zreset_n ctl_a_zreset_n vddc 0 sg13g2_buf_1
xctlhreset_n hreset_n ctl_a_hreset_n vddc 0 sg13g2_buf_1
xctlrfopen rfopen ctl_a_rfopen vddc 0 sg13g2_buf_1
xctlarm arm ctl_a_arm vddc 0 sg13g2_buf_1
xctlhold hold ctl_a_hold vddc 0 sg13g2_buf_1
xctlrundown rundown ctl_a_rundown vddc 0 sg13g2_buf_1

* READING CODE
* CODE at a time T is one find measure a bit, weighed in a param with (bit > vddd/2), as in
* benches/blocks/controller_cosim.sp.
