Iceslope power-down current of the synthesised controller on kit cells, behind its supply switch
.include ../build/ctrl/iceslope_ctrl.spice

* SUPPLY AND PINS
* The state of the controller while the channel sleeps: PD high, CLK and the other inputs low,
* RST_N high. The switch and the output buffers are in the channel run beside this one, so only
* the current that the switch passes to the controller itself is read here, through vsense.
vddd vddd 0 {vddd}
vpd pd 0 {vddd}
vrst rst_n 0 {vddd}
xpwr vddd 0 pd vddc pdc xclamp_n zreset_n hreset_n rfopen arm hold rundown
+ code7 code6 code5 code4 code3 code2 code1 code0 ready overflow ctrlpower
vsense vddc vddc_ctl 0
xctl pdc 0 0 0 rst_n 0
+ xclamp_n zreset_n hreset_n rfopen arm hold rundown
+ code7 code6 code5 code4 code3 code2 code1 code0 ready overflow vddc_ctl 0 iceslope_ctrl

.control
op
let pd_controller_na = i(vsense)*1e9
let vddc_pd_v = v(vddc)
print pd_controller_na vddc_pd_v
.endc
.end
