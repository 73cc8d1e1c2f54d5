frontend X follower loop gain
.include rig.inc
.include phase_margin.inc
.param cd=40p

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xvref vref vref_src
xib ibias ibias_src
vpd pd_in 0 0
rpd pd_in pd_h 1k
vpdb pdb_in 0 {vdd}
rpdb pdb_in pd_hb 1k
xbias vdda 0 ibias pd_h pd_hb vbn vbnc vbp vbpc bias

* CONTROL LINES AT TRACK LEVELS
vlow low 0 0
vhigh high 0 {vdd}
rtest low test_h 1k
rtestb high test_hb 1k
rxcl low xclamp_h 1k
rxclb high xclamp_hb 1k
rzrs low zreset_h 1k
rzrsb high zreset_hb 1k
rrfo low rfopen_h 1k
rrfob high rfopen_hb 1k
vinj inj_src 0 {vdd/2+0.5}
rinj inj_src inj 50

* DUT
* XFB is the gate of the pair, so the loop is broken there: 1 kH keeps the DC path and 1 uF
* carries the AC probe. Both are ideal elements of the probe only. With 1 F the ac solution of
* the extracted front end was noisy at tt.
xfe vdda 0 vref xin xfb vref z inj vbn vbnc vbp vbpc pd_h pd_hb test_h test_hb
+ xclamp_h xclamp_hb zreset_h zreset_hb rfopen_h rfopen_hb trim trim frontend
xtrim trim z vref trim_hold
* KLU finds no operating point that the ac sweep can cross at tt and ss_cold (the loop gain never
* reaches 0 dB), so this deck selects Sparse 1.3, as the ac and noise decks do.
.options sparse
lbreak xin xfb 1k
cbreak xfb probe 1u
vprobe probe 0 dc 0 ac 1

* DETECTOR
cdet xin 0 {cd}
ileak xin 0 10p

* Z LOAD
* The peak detector, armed so that HOLDC has a DC level.
rarm high arm_h 1k
rarmb low arm_hb 1k
rhold low hold_h 1k
rholdb high hold_hb 1k
rhrs low hreset_h 1k
rhrsb high hreset_hb 1k
xpk vdda 0 vref z holdc vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb peakhold

.control
ac dec 50 10k 3g
let loop = -v(xin)/v(xfb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_deg when loop_db=0
let pm_deg = margin_deg(phase_at_ugf)
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz

* GATE-NODE POLE
* Taken from the driver gate to the output gates, which sees only the diode and the gate capacitance.
let gate_gain = v(xfe.gate)/v(xfe.gain)
let gate_db = db(gate_gain)
let gate_db0 = gate_db[0]
meas ac gate_pole when gate_db=gate_db0-3
let gate_pole_mhz = gate_pole/1e6
print gate_pole_mhz
.endc
.end
