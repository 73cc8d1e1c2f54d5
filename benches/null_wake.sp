Z null in the first window after PD release
.include rig.inc

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xvref vref_pin vref_src
vrefmeter vref_pin vref 0
xvrefpk vref_pk vref_src
xib ibias ibias_src
vlow low 0 0
vhigh high 0 {vdd}
vpd pd 0 pwl(0 0 {sleep} 0 {sleep+edge} {vdd} {trel} {vdd} {trel+edge} 0)
vpdb pdb 0 pwl(0 {vdd} {sleep} {vdd} {sleep+edge} 0 {trel} 0 {trel+edge} {vdd})
rpd pd pd_h 1k
rpdb pdb pd_hb 1k
xbias vdda 0 ibias pd_h pd_hb vbn vbnc vbp vbpc bias

* WINDOW
* IDLE, then PD from sleep to trel, which pulls TRIM to VSS, and then the controller's first window,
* whose CLAMP starts three clock cycles after the release. The run starts awake because at -20 C
* a sleeping channel has too little leakage for an operating point to converge. Lines are bench
* sources with 2 ns edges through 1 kohm.
.param sleep=0.1u trel=1u edge=2n t0={trel+60n}
.param txcl={t0+0.5u} tzrs={t0+1.3u} ttrack={t0+1.8u} thold={t0+3.2u} tend={t0+3.3u}
vxcl xcl 0 pwl(0 {vdd} {txcl} {vdd} {txcl+edge} 0)
vxclb xclb 0 pwl(0 0 {txcl} 0 {txcl+edge} {vdd})
vzrs zrs 0 pwl(0 {vdd} {tzrs} {vdd} {tzrs+edge} 0)
vzrsb zrsb 0 pwl(0 0 {tzrs} 0 {tzrs+edge} {vdd})
rtest low test_h 1k
rtestb high test_hb 1k
rxcl xcl xclamp_h 1k
rxclb xclb xclamp_hb 1k
rzrs zrs zreset_h 1k
rzrsb zrsb zreset_hb 1k
rrfo low rfopen_h 1k
rrfob high rfopen_hb 1k
vinj inj_src 0 {vdd/2+0.5}
rinj inj_src inj 50

* DUT
xfe vdda 0 vref xin xin vref z inj vbn vbnc vbp vbpc pd_h pd_hb test_h test_hb
+ xclamp_h xclamp_hb zreset_h zreset_hb rfopen_h rfopen_hb trim trim frontend

* DETECTOR AT REST
cdet xin 0 40p
ileak xin 0 10p

* Z LOAD
* The peak detector armed, so that HOLDC has a DC level, on a reference of its own so that
* VREFMETER sees the Z current only.
rarm high arm_h 1k
rarmb low arm_hb 1k
rhold low hold_h 1k
rholdb high hold_hb 1k
rhrs low hreset_h 1k
rhrsb high hreset_hb 1k
xpk vdda 0 vref_pk z holdc vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb peakhold

.save v(z) v(vref) v(trim) i(vrefmeter) v(xfe.zout)
.tran 1n {tend}

* FIGURES
* The Z current reaches VREF through Rf and Cf, so VREFMETER reads the residual Z current.
.meas tran i_track find i(vrefmeter) at={ttrack}
.meas tran i_hold find i(vrefmeter) at={thold}
.meas tran z_wake_residual_na param='max(abs(i_track), abs(i_hold))*1e9'
.meas tran trim_release find v(trim) at={tzrs+50n}
.meas tran zout_null_mv find par('(v(xfe.zout)-v(vref))*1e3') at={tzrs-10n}
.end
