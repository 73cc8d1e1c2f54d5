Z null loop gain
.include rig.inc
.include phase_margin.inc

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xvref vref vref_src
xib ibias ibias_src
vlow low 0 0
vhigh high 0 {vdd}
rpd low pd_h 1k
rpdb high pd_hb 1k
xbias vdda 0 ibias pd_h pd_hb vbn vbnc vbp vbpc bias

* CONTROL LINES IN THE NULL PHASE
* CLAMP after the X clamp opens: Z held at VREF, the Z output parted from it, the null closed.
rtest low test_h 1k
rtestb high test_hb 1k
rxcl low xclamp_h 1k
rxclb high xclamp_hb 1k
rzrs high zreset_h 1k
rzrsb low zreset_hb 1k
rrfo low rfopen_h 1k
rrfob high rfopen_hb 1k
vinj inj_src 0 {vdd/2+0.5}
rinj inj_src inj 50

* DUT
* TRIMFB is the trim device's gate, so the loop is broken there: 1 kH keeps the DC path and
* 1 uF carries the AC probe. Both are ideal elements of the probe only. With 1 F the ac solution
* of the extracted front end was noisy at tt.
xfe vdda 0 vref xin xin vref z inj vbn vbnc vbp vbpc pd_h pd_hb test_h test_hb
+ xclamp_h xclamp_hb zreset_h zreset_hb rfopen_h rfopen_hb trim trimfb frontend
lbreak trim trimfb 1k
cbreak trimfb probe 1u
* KLU finds no operating point that the ac sweep can cross at tt and ss_cold (the loop gain never
* reaches 0 dB), so this deck selects Sparse 1.3, as the ac and noise decks do.
.options sparse
vprobe probe 0 dc 0 ac 1

* DETECTOR
cdet xin 0 40p
ileak xin 0 10p

.control
ac dec 50 10k 3g
let loop = -v(trim)/v(trimfb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_deg when loop_db=0
let pm_deg = margin_deg(phase_at_ugf)
let ugf_mhz = ugf/1e6
meas ac loop_100k_db find loop_db at=100k
print pm_deg ugf_mhz loop_100k_db
.endc
.end
