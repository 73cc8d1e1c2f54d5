frontend output noise against detector capacitance
.include rig.inc
.param cd=40p
* Sparse 1.3, because KLU, the solver of the other benches, breaks .noise
.options sparse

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
xfe vdda 0 vref xin xin vref z inj vbn vbnc vbp vbpc pd_h pd_hb test_h test_hb
+ xclamp_h xclamp_hb zreset_h zreset_hb rfopen_h rfopen_hb trim trim frontend
xtrim trim z vref trim_hold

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

* LONE RPPD
* Same geometry as Rf. Its open-circuit noise is compared with 4kTR at the run temperature.
xrlone rtop 0 0 rppd w=1u l=127.4u b=0
irlone 0 rtop dc 0 ac 1
btemp celsius 0 v=temper

.control
set wr_singlescale
set wr_vecnames
* OUTPUT NOISE AT BOTH CD
* Z must sit at VREF at each operating point, or the servo found no trim.
alterparam cd=2p
reset
op
let z_op = v(z)-v(vref)
set z_op2 = "$&z_op"
noise v(z) idet dec 20 1k 100k
let total = onoise_total
set n2 = "$&total"
setplot previous
let density_cd2 = onoise_spectrum
wrdata density_cd2.dat density_cd2
alterparam cd=40p
reset
noise v(z) idet dec 20 1k 100k 1
let total = onoise_total
set n40 = "$&total"
* Contributions of every device, summed over the band, for the datasheet
set filetype=ascii
write contributions_cd40.raw
setplot previous
let density_cd40 = onoise_spectrum
wrdata density_cd40.dat density_cd40

* LONE RPPD AGAINST 4KTR
noise v(rtop) irlone dec 10 10k 100k
setplot previous
let density = onoise_spectrum[0]
set density = "$&density"
op
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"
ac lin 1 10k 10k
let resistance = mag(v(rtop))
set resistance = "$&resistance"

setplot const
let z_op_mv = 1e3*abs($z_op2)
let n2_uv = $n2*1e6
let n40_uv = $n40*1e6
let noise_change_pct = 100*abs(n40_uv - n2_uv)/n2_uv
let rppd_4ktr_ratio = $density^2/(4*1.380649e-23*$kelvin*$resistance)
let rlone_kohm = $resistance/1e3
print z_op_mv n2_uv n40_uv noise_change_pct rppd_4ktr_ratio rlone_kohm
.endc
.end
