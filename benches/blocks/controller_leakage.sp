controller leakage in power-down with CLK low
.include ../../build/ctrl/iceslope_ctrl.spice

* SUPPLY AND PINS
* PD high, CLK and every other input low, RST_N high: the state of the controller while the
* channel sleeps.
vddd vddd 0 {vddd}
vpd pd 0 {vddd}
vrst rst_n 0 {vddd}
xctl pd 0 0 0 rst_n 0
+ xclamp_n zreset_n hreset_n rfopen arm hold rundown
+ code7 code6 code5 code4 code3 code2 code1 code0 ready overflow vddd 0 iceslope_ctrl

* OUTPUT LOADS
* The kit buffers into the level shifters, as in the channel
xbxclamp_n xclamp_b xclamp_n vddd 0 sg13g2_buf_1
xbzreset_n zreset_b zreset_n vddd 0 sg13g2_buf_1
xbhreset_n hreset_b hreset_n vddd 0 sg13g2_buf_1
xbrfopen rfopen_b rfopen vddd 0 sg13g2_buf_1
xbarm arm_b arm vddd 0 sg13g2_buf_1
xbhold hold_b hold vddd 0 sg13g2_buf_1
xbrundown rundown_b rundown vddd 0 sg13g2_buf_1

.control
op
let pd_controller_na = -i(vddd)*1e9
print pd_controller_na
.endc
.end
