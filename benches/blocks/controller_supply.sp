controller supply switch: wake of the synthesised controller on kit cells from power-down, and its supply under clocking
.include ../../build/ctrl/iceslope_ctrl.spice

* The run starts in power-down, so that the operating point has VDDC cut and the flops unpowered, and
* wakes at 'release'. CLK starts 5 ns after the release, as in the channel benches, and START rises
* 100 ns later; the run ends 20 clocks after the release, inside the wake window, with the timer counting.
.param period=20n release=0.1u
.param tstart={release+100n}
.param tend={release+5n+20*period}

* SUPPLY AND PINS
vddd vddd 0 {vddd}
vpd pd_src 0 pwl(0 {vddd} {release} {vddd} {release+2n} 0)
rpd pd_src pd 50
vclk clk_src 0 pulse(0 {vddd} {release+5n} 1n 1n 9n {period})
rclk clk_src clk 50
vrst rst_n 0 {vddd}
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vddd})
rstart start_src start 50
vcmp cmp_src 0 {vddd}
rcmp cmp_src cmp 50

* SWITCH AND CONTROLLER
xpwr vddd 0 pd vddc pdc xclamp_n zreset_n hreset_n rfopen arm hold rundown
+ code7 code6 code5 code4 code3 code2 code1 code0 ready overflow ctrlpower
xctl pdc 0 start clk rst_n cmp
+ xclamp_n zreset_n hreset_n rfopen arm hold rundown
+ code7 code6 code5 code4 code3 code2 code1 code0 ready overflow vddc 0 iceslope_ctrl

* LOADS
* The shifter inputs behind 100 fF of route, and the code pins behind 100 fF of pad route
cxclamp xclamp_n 0 100f
czreset zreset_n 0 100f
chreset hreset_n 0 100f
crfopen rfopen 0 100f
carm arm 0 100f
chold hold 0 100f
crun rundown 0 100f
cc7 code7 0 100f
cc6 code6 0 100f
cc5 code5 0 100f
cc4 code4 0 100f
cc3 code3 0 100f
cc2 code2 0 100f
cc1 code1 0 100f
cc0 code0 0 100f
cready ready 0 100f
covf overflow 0 100f

.save i(vddd) v(vddc) v(pdc) v(pd) v(clk) v(xclamp_n) v(zreset_n) v(arm)
.tran 0.1n {tend}

* FIGURES
* pd_supply_na: VDDD current in power-down, from the operating point before the release
* wake_ns: from PD falling to the controller's own PD (PDC) falling; the first CLK edge is 5.5 ns after PD falls
* vddc_at_wake_pct: VDDC when PDC falls, in percent of VDDD
* supply_drop_mv: the largest drop of VDDC below VDDD while the woken controller is clocked
* inrush_ma: peak VDDD current at the release, which charges the decoupling of VDDC
.meas tran pd_supply_na find par('abs(i(vddd))*1e9') at=1n
.meas tran vddc_sleep_mv find par('v(vddc)*1e3') at=1n
.meas tran pd_fall when v(pd)={vddd/2} fall=1
.meas tran pdc_fall when v(pdc)={vddd/2} fall=1
.meas tran wake_ns param='(pdc_fall-pd_fall)*1e9'
.meas tran vddc_at_wake find v(vddc) when v(pdc)={vddd/2} fall=1
.meas tran vddc_at_wake_pct param='vddc_at_wake/vddd*100'
.meas tran inrush_ma max par('abs(i(vddd))*1e3') from={release} to={release+50n}
.meas tran vddc_min_v min v(vddc) from={release+50n} to={tend}
.meas tran supply_drop_mv param='(vddd-vddc_min_v)*1e3'
.end
