peak detector lag, offset and hold droop
.include ../rig.inc

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
xvref vref vref_src
xib ibias ibias_src
vlow low 0 0
vhigh high 0 {vdd}
rpd low pd_h 1k
rpdb high pd_hb 1k
xbias vdda 0 ibias pd_h pd_hb vbn vbnc vbp vbpc bias

* CONTROL LINES
* One window: HOLDC reset until 1.3 us, ARM to 1.8 us, TRACK to 3.2 us, then HOLD for the length of a rundown.
vhreset hreset_h 0 pwl(0 {vdd} 1.3u {vdd} 1.302u 0)
vhresetb hreset_hb 0 pwl(0 0 1.3u 0 1.302u {vdd})
varm arm_h 0 pwl(0 0 1.3u 0 1.302u {vdd} 1.8u {vdd} 1.802u 0)
varmb arm_hb 0 pwl(0 {vdd} 1.3u {vdd} 1.302u 0 1.8u 0 1.802u {vdd})
vhold hold_h 0 pwl(0 0 3.2u 0 3.202u {vdd})
vholdb hold_hb 0 pwl(0 {vdd} 3.2u {vdd} 3.202u 0)

* Z SOURCE
* The front end drives its output current into Rf || Cf, so the pulse reaches IN through the same impedance.
.subckt zsource z vref params: charge=1p
ipulse 0 z pwl(0 0 2u 0 2.005u {charge/400n} 2.4u {charge/400n} 2.405u 0)
xrf z vref 0 rppd w=1u l=127.4u b=0
xcf1 z vref cap_cmim w=36.5u l=36.5u
xcf2 z vref cap_cmim w=36.5u l=36.5u
xcf3 z vref cap_cmim w=36.5u l=36.5u
xcf4 z vref cap_cmim w=36.5u l=36.5u
xcf5 z vref cap_cmim w=36.5u l=36.5u
xcf6 z vref cap_cmim w=36.5u l=36.5u
xcf7 z vref cap_cmim w=36.5u l=36.5u
xcf8 z vref cap_cmim w=36.5u l=36.5u
xcf9 z vref cap_cmim w=36.5u l=36.5u
xcf10 z vref cap_cmim w=36.5u l=36.5u
.ends zsource

* RAMP SOURCE
* 3 mV/ns from VREF to VREF + 0.85 V through 1 kohm.
vramp ramp_src 0 pwl(0 {vdd/2} 2u {vdd/2} 2.2833u {vdd/2+0.85})
rramp ramp_src zramp 1k

* PEAK DETECTOR WITH ITS LOADS
* HOLDC carries the rundown (steered to VREF) and the comparator, as in the channel.
.subckt detector vdda vdd_pk vref in holdc vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb
xpk vdd_pk 0 vref in holdc vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb peakhold
xrd vdda 0 vref holdc vbn vbnc vbp vbpc pd_h pd_hb 0 vdda rundown
xcmp vdda 0 vref holdc cmp vbn vbnc vbp vbpc pd_h pd_hb comparator
xwire holdc 0 cparasitic C=40f
.ends detector

* CASES
xz0 z0 vref zsource charge=0
xz1 z1 vref zsource charge=1.0p
xz4 z4 vref zsource charge=4.4p
xz18 z18 vref zsource charge=18p
vmeter vdda vdda_meter 0
xd0 vdda vdda_meter vref z0 h0 vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb detector
xd1 vdda vdda vref z1 h1 vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb detector
xd4 vdda vdda vref z4 h4 vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb detector
xd18 vdda vdda vref z18 h18 vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb detector
xdr vdda vdda vref zramp hr vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb detector

.save v(vref) v(z0) v(z1) v(z4) v(z18) v(zramp) v(h0) v(h1) v(h4) v(h18) v(hr) i(vmeter)
.tran 0.5n 8.5u

.control
run

* PEAK DEFICITS
* The deficit is the input peak less the held level, and the slope is taken just before the falling edge.
let s1 = v(z1)-v(vref)
let s4 = v(z4)-v(vref)
let s18 = v(z18)-v(vref)
meas tran peak_1 max s1
meas tran peak_4 max s4
meas tran peak_18 max s18
meas tran held_1 find v(h1) at=3.4u
meas tran held_4 find v(h4) at=3.4u
meas tran held_18 find v(h18) at=3.4u
meas tran ref_held find v(vref) at=3.4u
meas tran top_1 find s1 at=2.3975u
meas tran top_4 find s4 at=2.3975u
meas tran top_18 find s18 at=2.3975u
meas tran early_1 find s1 at=2.3775u
meas tran early_4 find s4 at=2.3775u
meas tran early_18 find s18 at=2.3775u
let deficit_1 = peak_1-(held_1-ref_held)
let deficit_4 = peak_4-(held_4-ref_held)
let deficit_18 = peak_18-(held_18-ref_held)
let slope_1 = (top_1-early_1)/20
let slope_4 = (top_4-early_4)/20
let slope_18 = (top_18-early_18)/20

* LAG
* Lag is the change of deficit per change of slope, between 1.0 and 4.4 pC and between 4.4 and 18 pC,
* so a constant offset drops out.
let lag_small_ns = (deficit_4-deficit_1)/(slope_4-slope_1)
let lag_large_ns = (deficit_18-deficit_4)/(slope_18-slope_4)
let lag_spread_ns = abs(lag_large_ns-lag_small_ns)
let slope_large_mv_ns = slope_18*1000
let deficit_large_mv = deficit_18*1000
let in_ramp = v(zramp)-v(vref)
let held_ramp = v(hr)-v(vref)
meas tran ramp_in_at when in_ramp=0.4 rise=1
meas tran ramp_held_at when held_ramp=0.4 rise=1
let lag_ramp_ns = (ramp_held_at-ramp_in_at)*1e9

* OFFSET AND DROOP
* The offset is the held level of the empty window against IN. The droop runs over the 5 us of a
* full rundown, and the leak is read from it on the 7.27 pF of HOLDC (chold_pf of the model bench at tt).
meas tran zero_in find v(z0) at=3.4u
meas tran zero_held find v(h0) at=3.4u
let offset_mv = (zero_held-zero_in)*1000
meas tran droop_start find v(h18) at=3.4u
meas tran droop_end find v(h18) at=8.4u
let droop_mv = (droop_start-droop_end)*1000
let leak_na = droop_mv*1e-3*7.27e-12/5e-6*1e9

* SUPPLY
meas tran supply_track avg i(vmeter) from=2.6u to=3.1u
meas tran supply_hold avg i(vmeter) from=4u to=8u
let supply_track_ua = supply_track*1e6
let supply_hold_ua = supply_hold*1e6

print lag_small_ns lag_large_ns lag_spread_ns lag_ramp_ns offset_mv droop_mv leak_na
print slope_large_mv_ns deficit_large_mv supply_track_ua supply_hold_ua
.endc
.end
