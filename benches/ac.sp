frontend transimpedance at 1 kHz
.include rig.inc
.param cd=40p

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xvref vref_pin vref_src
vrefmeter vref_pin vref 0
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
xfe vdda 0 vref xin xin vref z inj vbn vbnc vbp vbpc pd_h pd_hb test_h test_hb
+ xclamp_h xclamp_hb zreset_h zreset_hb rfopen_h rfopen_hb trim trim frontend
xtrim trim z vref trim_hold
* Without a start for TRIM the operating point fails at sf, 3.6 V, -20 C (Cd 2 pF) or settles
* with Z 0.55 V low. The null in the channel holds TRIM at 1.05 V there. With the null amplifier
* parked on VREF, ss_cold settles with Z 0.57 V low unless Z starts at VREF as well.
.nodeset v(trim)=1.0 v(z)={vdd/2}
* KLU finds the same wrong point at every crossing even from this start (Z 0.46 to 0.65 V low),
* so this deck selects Sparse 1.3.
.options sparse

* DETECTOR
cdet xin 0 {cd}
ileak xin 0 10p
idet xin 0 dc 0 ac 1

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
* SERVO AT THE OPERATING POINT
* Z must sit at VREF, or the servo found no trim and the figures below are void.
op
let z_op_mv = (v(z)-v(vref))*1e3
print z_op_mv

* TRANSIMPEDANCE
ac dec 20 100 10meg
meas ac tz_1k_dbohm find vdb(z) at=1k
meas ac f3db when vdb(z)=tz_1k_dbohm-3
let f3db_khz = f3db/1e3
print f3db_khz

* CURVE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
let tz_dbohm = vdb(z)
wrdata tz_curve.dat tz_dbohm
.endc
.end
