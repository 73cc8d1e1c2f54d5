controller leakage in power-down with CLK low, behind its supply switch
.include ../../build/ctrl/iceslope_ctrl.spice

* SUPPLY AND PINS
* PD high, CLK and every other input low, RST_N high: the state of the controller while the
* channel sleeps. The operating point is the settled state, with the switched supply run down to
* where the switch's leakage meets the controller's.
vddd vddd 0 {vddd}
vpd pd 0 {vddd}
vrst rst_n 0 {vddd}
xpwr vddd 0 pd vddc pdc xclamp_n zreset_n hreset_n rfopen arm hold rundown
+ code7 code6 code5 code4 code3 code2 code1 code0 ready overflow ctrlpower
xctl pdc 0 0 0 rst_n 0
+ xclamp_b zreset_b hreset_b rfopen_b arm_b hold_b rundown_b
+ code7 code6 code5 code4 code3 code2 code1 code0 ready overflow vddc 0 iceslope_ctrl

* OUTPUT DRIVERS
* The kit buffers into the level shifters, as in the channel, on the switched supply
xbxclamp_n xclamp_b xclamp_n vddc 0 sg13g2_buf_1
xbzreset_n zreset_b zreset_n vddc 0 sg13g2_buf_1
xbhreset_n hreset_b hreset_n vddc 0 sg13g2_buf_1
xbrfopen rfopen_b rfopen vddc 0 sg13g2_buf_1
xbarm arm_b arm vddc 0 sg13g2_buf_1
xbhold hold_b hold vddc 0 sg13g2_buf_1
xbrundown rundown_b rundown vddc 0 sg13g2_buf_1

.control
op
let pd_controller_na = -i(vddd)*1e9
let vddc_pd_v = v(vddc)
print pd_controller_na vddc_pd_v
.endc
.end
