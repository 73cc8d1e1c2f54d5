frontend operating point, gain, lag, Z null and power-down
.include ../rig.inc
* Sparse 1.3, because KLU, the solver of the other benches, breaks .noise
.options sparse

* Two channels take the detector pulse in a normal window and differ only in Cd, a third sits
* in power-down, two run TEST windows with and without the INJ step, and one wakes from power-down.
.subckt channel vdda xin z vref_pin pd_h pd_hb clamp_h clamp_hb zrst_h zrst_hb rfo_h rfo_hb test_h test_hb inj trim
xib ibias ibias_src
xbias vdda_bias 0 ibias pd_h pd_hb vbn vbnc vbp vbpc bias
vbiasmeter vdda vdda_bias 0
vfemeter vdda vdda_fe 0
vrefmeter vref_pin vref 0
rtest test_h test_h_in 1k
rtestb test_hb test_hb_in 1k
rxcl clamp_h xclamp_h 1k
rxclb clamp_hb xclamp_hb 1k
rzrs zrst_h zreset_h 1k
rzrsb zrst_hb zreset_hb 1k
rrfo rfo_h rfopen_h 1k
rrfob rfo_hb rfopen_hb 1k
rinj inj inj_pin 50
xfe vdda_fe 0 vref xin xin vref z inj_pin vbn vbnc vbp vbpc pd_h pd_hb test_h_in test_hb_in
+ xclamp_h xclamp_hb zreset_h zreset_hb rfopen_h rfopen_hb trim trim frontend
* Stands in for the peak detector input until cells/peakhold.cir exists.
xcload z 0 cap_cmim w=11.5u l=11.5u
ileak xin 0 10p
.ends channel

* SUPPLIES
vdda vdda 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xvrefa vrefa vref_src
xvrefb vrefb vref_src
xvrefp vrefp vref_src
xvreft vreft vref_src
xvrefd vrefd vref_src
xvrefw vrefw vref_src
vinj inj 0 {vdd/2+0.5}

* WINDOW TIMING
* Every window starts at t0. The normal and TEST windows start from DONE, the wake window
* from power-down, so its PD release is the start.
.param t0=0.2u
.param txcl={t0+0.5u} tzrs={t0+1.3u} thold={t0+3.2u} tq={t0+2u}
.param edge=2n

* NORMAL WINDOW
vxcl xcl 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {txcl} {vdd} {txcl+edge} 0)
vxclb xclb 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0 {txcl} 0 {txcl+edge} {vdd})
vzrs zrs 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {tzrs} {vdd} {tzrs+edge} 0)
vzrsb zrsb 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0 {tzrs} 0 {tzrs+edge} {vdd})

* TEST WINDOW
* ZRESET falls and Rf opens at ARM, and both return at HOLD.
vtzrs tzrs 0 pwl(0 {vdd} {tzrs} {vdd} {tzrs+edge} 0 {thold} 0 {thold+edge} {vdd})
vtzrsb tzrsb 0 pwl(0 0 {tzrs} 0 {tzrs+edge} {vdd} {thold} {vdd} {thold+edge} 0)
vtrfo trfo 0 pwl(0 0 {tzrs} 0 {tzrs+edge} {vdd} {thold} {vdd} {thold+edge} 0)
vtrfob trfob 0 pwl(0 {vdd} {tzrs} {vdd} {tzrs+edge} 0 {thold} 0 {thold+edge} {vdd})
vstep step 0 pwl(0 {vdd/2+0.5} {tq} {vdd/2+0.5} {tq+5n} {vdd/2-0.5})

* WAKE WINDOW
vpdw pdw 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0)
vpdwb pdwb 0 pwl(0 0 {t0} 0 {t0+edge} {vdd})
vxclw xclw 0 pwl(0 {vdd} {txcl} {vdd} {txcl+edge} 0)
vxclwb xclwb 0 pwl(0 0 {txcl} 0 {txcl+edge} {vdd})
vzrsw zrsw 0 pwl(0 {vdd} {tzrs} {vdd} {tzrs+edge} 0)
vzrswb zrswb 0 pwl(0 0 {tzrs} 0 {tzrs+edge} {vdd})

* CHANNELS
xa vdda xa za vrefa low high xcl xclb zrs zrsb low high low high inj trima channel
xb vdda xb zb vrefb low high xcl xclb zrs zrsb low high low high inj trimb channel
xp vdda xp zp vrefp high low high low high low low high low high inj trimp channel
xt vdda xt zt vreft low high xcl xclb tzrs tzrsb trfo trfob high low step trimt channel
xd vdda xd zd vrefd low high xcl xclb tzrs tzrsb trfo trfob high low inj trimd channel
xw vdda xw zw vrefw pdw pdwb xclw xclwb zrsw zrswb low high low high inj trimw channel
xtrima trima za vrefa trim_hold
xtrimb trimb zb vrefb trim_hold

* DC TRANSFER CHANNEL
* The servo would null a DC input current, so this channel's TRIM is held at the level that the
* servo finds for channel a at the operating point.
xg vdda xg zg vrefg low high xcl xclb zrs zrsb low high low high inj trimg channel
xvrefg vrefg vref_src
vtrimg trimg 0 1
cdg xg 0 2p
idcg xg 0 dc 0

* TRIM has no DC path in a channel, so the operating point gets a start for it.
.nodeset v(trima)=1 v(trimb)=1 v(trimp)=1 v(trimt)=1 v(trimd)=1 v(trimw)=1 v(trimg)=1
cda xa 0 2p
cdb xb 0 40p
cdp xp 0 40p
cdt xt 0 40p
cdd xd 0 40p
cdw xw 0 40p

* DETECTOR
* 18 pC as 45 uA for 400 ns at half amplitude, with 5 ns edges, 0.2 us into TRACK
ipulsea xa 0 dc 0 pulse(0 45u {tq} 5n 5n 395n 20u)
ipulseb xb 0 dc 0 pulse(0 45u {tq} 5n 5n 395n 20u)
idca xa 0 dc 0 ac 1

.control
* REST
* Channels a and b sit in DONE here, with TRIM from the bench servo. The nulled level is taken in
* the windows below.
op
let idd_ua = i(v.xa.vfemeter)*1e6
let x_offset_mv = (v(xa) - v(vrefa))*1e3
let pd_current_na = i(v.xp.vfemeter)*1e9
print idd_ua x_offset_mv pd_current_na

* DC TRANSFER
let trim_rest = v(trima)
alter vtrimg dc = trim_rest
dc idcg 0 30u 0.5u
let iz = -i(v.xg.vrefmeter)
let gain_dc = (iz[20] - iz[0])/10u
let slope = deriv(iz)
let z_rel = v(zg) - v(vrefg)
meas dc gain_085 find slope when z_rel=0.85
let rf_switch_ohm = (v(xg.xfe.rflow)[40] - v(vrefg)[40])/iz[40]
print gain_dc gain_085 rf_switch_ohm

* FOLLOWER TRANSCONDUCTANCE IN THE LOOP BAND
ac lin 1 5meg 5meg
let gf_5mhz_ms = -real(1/v(xa))*1e3
print gf_5mhz_ms

* INPUT VOLTAGE NOISE AT X
noise v(xa) idca dec 10 1k 1meg
setplot previous
let en_10k_nv = onoise_spectrum[10]*1e9
let en_100k_nv = onoise_spectrum[20]*1e9
print en_10k_nv en_100k_nv

* WINDOWS
* A 5 ns step reads every window figure within 1 % of a 0.5 ns step at tt (lag 4.165 against
* 4.161 ns, held peak 644.86 against 644.92 mV) in a third of the time.
tran 5n 10u

* Z at the start of TRACK, after the null
let za_rel = v(za) - v(vrefa)
let zb_rel = v(zb) - v(vrefb)
meas tran za_track find za_rel at=2u
meas tran ia_track find i(v.xa.vrefmeter) at=2u
let z_offset_track_mv = za_track*1e3
let z_rest_na = -ia_track*1e9
print z_offset_track_mv z_rest_na

* PULSE
meas tran peak_a max za_rel from=2u to=3.4u
meas tran peak_b max zb_rel from=2u to=3.4u
meas tran t50_a when za_rel=peak_a/2 rise=1
meas tran t50_b when zb_rel=peak_b/2 rise=1
let lag_diff_ns = (t50_b - t50_a)*1e9
let peak_diff_lsb = (peak_a - peak_b)/2.93m
meas tran qa integ i(v.xa.vrefmeter) from=2u to=10u
meas tran qb integ i(v.xb.vrefmeter) from=2u to=10u
let charge_gain_a = -qa/18p
let charge_gain_b = -qb/18p
let peak_a_mv = peak_a*1e3
print lag_diff_ns peak_diff_lsb peak_a_mv charge_gain_a charge_gain_b

* TEST WINDOW
* The Rf switch kicks Z when it opens, so the drift is taken from 50 ns after that.
let zd_rel = v(zd) - v(vrefd)
let zt_rel = v(zt) - v(vreft)
meas tran zd_before find zd_rel at=1.49u
meas tran zd_start find zd_rel at=1.55u
meas tran zd_end find zd_rel at=3.39u
let z_drift_test_mv = (zd_end - zd_start)*1e3
let test_edge_mv = (zd_start - zd_before)*1e3
meas tran zt_start find zt_rel at=2.05u
meas tran zt_end find zt_rel at=3.39u
let inject_step_mv = (zt_end - zt_start)*1e3
let inject_error_pct = 100*(inject_step_mv/100 - 1)
print z_drift_test_mv test_edge_mv inject_step_mv inject_error_pct

* WAKE
let idd_w = i(v.xw.vfemeter)
meas tran idd_final find idd_w at=9.9u
meas tran idd_in_1pct when idd_w=0.99*idd_final rise=1
let wake_settle_us = (idd_in_1pct - 0.2u)*1e6
let zw_rel = v(zw) - v(vrefw)
meas tran zw_track find zw_rel at=2u
let wake_z_mv = zw_track*1e3
print wake_settle_us wake_z_mv
.endc
.end
