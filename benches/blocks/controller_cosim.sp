controller in d_cosim with a bench comparator
.include ../controller.inc

.param period=20n
.param trip=100

* The third clock edge after START (150.5 ns) starts the window, and RUNDOWN follows 170 clocks later.
.param t_rundown=3550.5n
.param t_trip={t_rundown + (trip + 0.5) * period}

* SUPPLY AND PINS
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 10n 1n 1n 9n {period})
rclk clk_src ctl_clk 50
vrst rst_src 0 pwl(0 0 40n 0 41n {vddd})
rrst rst_src ctl_rst_n 100
vpd pd_src 0 pwl(0 {vddd} 60n {vddd} 61n 0)
rpd pd_src pd 100
* TEST rises before the third window, which checks the line levels of a TEST window.
vtest test_src 0 pwl(0 0 16.8u 0 16.801u {vddd})
rtest test_src test 100
vstart start_src 0 pwl(0 0 101n 0 102n {vddd} 301n {vddd} 302n 0 7001n 0 7002n {vddd} 7201n {vddd} 7202n 0
+ 17001n 0 17002n {vddd} 17201n {vddd} 17202n 0)
rstart start_src ctl_start 100

* CMP rises while the window tracks and falls 'trip' clocks into RUNDOWN. In the second window it
* never falls, so the count overflows.
vcmp cmp_src 0 pwl(0 0 2u 0 2.001u {vddd} {t_trip} {vddd} {t_trip + 1n} 0 9u 0 9.001u {vddd}
+ 21.5u {vddd} 21.501u 0)
rcmp cmp_src cmp 100

* WIRE LOADS
xwclk ctl_clk 0 cparasitic C=20f
xwrst ctl_rst_n 0 cparasitic C=20f
xwpd pd 0 cparasitic C=20f
xwtest test 0 cparasitic C=20f
xwstart ctl_start 0 cparasitic C=20f
xwcmp cmp 0 cparasitic C=20f
xwxclamp_n xclamp_n 0 cparasitic C=20f
xwzreset_n zreset_n 0 cparasitic C=20f
xwhreset_n hreset_n 0 cparasitic C=20f
xwrfopen rfopen 0 cparasitic C=20f
xwarm arm 0 cparasitic C=20f
xwhold hold 0 cparasitic C=20f
xwrundown rundown 0 cparasitic C=20f
xwready ready 0 cparasitic C=20f
xwoverflow overflow 0 cparasitic C=20f
xwcode0 code0 0 cparasitic C=20f
xwcode1 code1 0 cparasitic C=20f
xwcode2 code2 0 cparasitic C=20f
xwcode3 code3 0 cparasitic C=20f
xwcode4 code4 0 cparasitic C=20f
xwcode5 code5 0 cparasitic C=20f
xwcode6 code6 0 cparasitic C=20f
xwcode7 code7 0 cparasitic C=20f

.tran 1n 22.5u

* SEQUENCE
.meas tran rundown_rise when v(rundown)={vddd/2} rise=1
.meas tran ready_rise when v(ready)={vddd/2} rise=1
.meas tran rundown_start_ns param='(rundown_rise - t_rundown) * 1e9'
.meas tran trip_to_ready_ns param='(ready_rise - t_trip) * 1e9'

* FIRST WINDOW
.meas tran w1_b0 find v(code0) at=6u
.meas tran w1_b1 find v(code1) at=6u
.meas tran w1_b2 find v(code2) at=6u
.meas tran w1_b3 find v(code3) at=6u
.meas tran w1_b4 find v(code4) at=6u
.meas tran w1_b5 find v(code5) at=6u
.meas tran w1_b6 find v(code6) at=6u
.meas tran w1_b7 find v(code7) at=6u
.meas tran w1_ready find v(ready) at=6u
.meas tran w1_overflow find v(overflow) at=6u
.meas tran code_1 param='(w1_b0 > vddd/2) + 2*(w1_b1 > vddd/2) + 4*(w1_b2 > vddd/2) + 8*(w1_b3 > vddd/2) + 16*(w1_b4 > vddd/2) + 32*(w1_b5 > vddd/2) + 64*(w1_b6 > vddd/2) + 128*(w1_b7 > vddd/2)'
.meas tran code_expected_1 param='trip'
.meas tran code_error_1 param='code_1 - trip'
.meas tran ready_1 param='w1_ready > vddd/2'
.meas tran overflow_1 param='w1_overflow > vddd/2'

* SECOND WINDOW
.meas tran w2_b0 find v(code0) at=16.2u
.meas tran w2_b1 find v(code1) at=16.2u
.meas tran w2_b2 find v(code2) at=16.2u
.meas tran w2_b3 find v(code3) at=16.2u
.meas tran w2_b4 find v(code4) at=16.2u
.meas tran w2_b5 find v(code5) at=16.2u
.meas tran w2_b6 find v(code6) at=16.2u
.meas tran w2_b7 find v(code7) at=16.2u
.meas tran w2_ready find v(ready) at=16.2u
.meas tran w2_overflow find v(overflow) at=16.2u
.meas tran code_2 param='(w2_b0 > vddd/2) + 2*(w2_b1 > vddd/2) + 4*(w2_b2 > vddd/2) + 8*(w2_b3 > vddd/2) + 16*(w2_b4 > vddd/2) + 32*(w2_b5 > vddd/2) + 64*(w2_b6 > vddd/2) + 128*(w2_b7 > vddd/2)'
.meas tran ready_2 param='w2_ready > vddd/2'
.meas tran overflow_2 param='w2_overflow > vddd/2'

* TEST WINDOW
* Sampled in the middle of cycles 75 (ARM), 120 (TRACK), 165 (HOLD) and 200 (RUNDOWN) of the
* third window, which starts at 17.050 us. The Z reset must be open and Rf open in ARM and TRACK,
* both closed in HOLD and RUNDOWN, and the HOLDC reset open from ARM on, so the held test peak
* survives.
.param c75=18.56u c120=19.46u c165=20.36u c200=21.06u
.meas tran t75_zreset_n find v(zreset_n) at={c75}
.meas tran t75_hreset_n find v(hreset_n) at={c75}
.meas tran t75_rfopen find v(rfopen) at={c75}
.meas tran t75_arm find v(arm) at={c75}
.meas tran t120_zreset_n find v(zreset_n) at={c120}
.meas tran t120_rfopen find v(rfopen) at={c120}
.meas tran t120_arm find v(arm) at={c120}
.meas tran t165_zreset_n find v(zreset_n) at={c165}
.meas tran t165_hreset_n find v(hreset_n) at={c165}
.meas tran t165_rfopen find v(rfopen) at={c165}
.meas tran t165_hold find v(hold) at={c165}
.meas tran t200_zreset_n find v(zreset_n) at={c200}
.meas tran t200_hreset_n find v(hreset_n) at={c200}
.meas tran t200_hold find v(hold) at={c200}
.meas tran t200_rundown find v(rundown) at={c200}
.meas tran test_window_errors param='(t75_zreset_n < vddd/2) + (t75_hreset_n < vddd/2) + (t75_rfopen < vddd/2) + (t75_arm < vddd/2)
+ + (t120_zreset_n < vddd/2) + (t120_rfopen < vddd/2) + (t120_arm > vddd/2)
+ + (t165_zreset_n > vddd/2) + (t165_hreset_n < vddd/2) + (t165_rfopen > vddd/2) + (t165_hold < vddd/2)
+ + (t200_zreset_n > vddd/2) + (t200_hreset_n < vddd/2) + (t200_hold < vddd/2) + (t200_rundown < vddd/2)'
.end
