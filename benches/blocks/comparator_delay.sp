comparator delay on the rundown ramp
.include ../rig.inc

* The drawn pedestal resistor's body is extracted as a net that only capacitance joins to the
* others. That left the operating point singular at ff, 3.6 V, -20 C, so every node gets a
* 1e12 ohm shunt, which draws at most 4 pA.
.options rshunt=1e12

* FIXTURES
* The comparator's own configuration simulates the bias cell and the lvldn shifter from their
* schematics, whose netlists are written as top levels, so they are wrapped here. The channel's
* configuration takes both cells as it has them.
.subckt bias VDDA VSS IBIAS PD_H PD_HB VBN VBNC VBP VBPC
.include ../../build/netlist/bias.spice
.ends bias
.subckt lvldn VDDA VDDD VSS IN OUT
.include ../../build/netlist/lvldn.spice
.ends lvldn

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xvref vref vref_src
xib ibias ibias_src
* PD is high for the first 0.5 us.
vpd pd_h 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vpdb pd_hb 0 pwl(0 0 0.5u 0 0.502u {vdd})
xbias vdda 0 ibias pd_h pd_hb vbn vbnc vbp vbpc bias

* RAMP ON A HOLD NODE
* IN rests at the start level, then falls at 146 mV/us from 2 us, through 1 kohm onto a hold-sized capacitor.
.subckt ramp in params: start=0.85
vramp src 0 pwl(0 {vdd/2+start} 2u {vdd/2+start} {2u+(start+0.05)/0.146e6} {vdd/2-0.05})
rsrc src in 1k
xchold in 0 cap_cmim w=67.4u l=67.4u
.ends ramp

* COMPARATOR AND ITS LOAD
.subckt stage vdda vdd_cmp vddd vref in vbn vbnc vbp vbpc pd_h pd_hb
xcmp vdd_cmp 0 vref in out vbn vbnc vbp vbpc pd_h pd_hb comparator
xldn vdda vddd 0 out cmp lvldn
.ends stage

* START LEVELS
xrhigh inhigh ramp start=0.85
xrmid inmid ramp start=0.4
xrlow inlow ramp start=0
vmeter vdda vdda_meter 0
xhigh vdda vdda_meter vddd vref inhigh vbn vbnc vbp vbpc pd_h pd_hb stage
xmid vdda vdda vddd vref inmid vbn vbnc vbp vbpc pd_h pd_hb stage
xlow vdda vdda vddd vref inlow vbn vbnc vbp vbpc pd_h pd_hb stage

.save v(vref) v(vdda) v(inhigh) v(inmid) v(inlow) v(xhigh.out) v(xmid.out) v(xlow.out)
+ v(xhigh.xcmp.thresh) v(xmid.xcmp.thresh) v(xlow.xcmp.thresh) i(vmeter)
.tran 1n 9u

.control
run

* CROSSINGS
* The delay runs from IN crossing the threshold node inside the cell to OUT falling through VDDA/2.
let half = v(vdda)/2
let over_high = v(inhigh)-v(xhigh.xcmp.thresh)
let over_mid = v(inmid)-v(xmid.xcmp.thresh)
let over_low = v(inlow)-v(xlow.xcmp.thresh)
let out_high = v(xhigh.out)-half
let out_mid = v(xmid.out)-half
let out_low = v(xlow.out)-half
meas tran cross_high when over_high=0 fall=1 td=2u
meas tran cross_mid when over_mid=0 fall=1 td=2u
meas tran cross_low when over_low=0 fall=1 td=2u
meas tran trip_high when out_high=0 fall=1 td=2u
meas tran trip_mid when out_mid=0 fall=1 td=2u
meas tran trip_low when out_low=0 fall=1 td=2u

* LEVELS
let pedestal = v(vref)-v(xhigh.xcmp.thresh)
meas tran pedestal_v find pedestal at=1.9u
meas tran out_pd_v find v(xhigh.out) at=0.4u
meas tran out_rest_v find v(xlow.out) at=1.9u
meas tran supply avg i(vmeter) from=1.5u to=1.9u

* FIGURES
let delay_high_ns = (trip_high-cross_high)*1e9
let delay_mid_ns = (trip_mid-cross_mid)*1e9
let delay_low_ns = (trip_low-cross_low)*1e9
let delay_worst_ns = max(delay_high_ns, max(delay_mid_ns, delay_low_ns))
let delay_spread_ns = delay_worst_ns-min(delay_high_ns, min(delay_mid_ns, delay_low_ns))
let pedestal_mv = pedestal_v*1000
let supply_ua = supply*1e6
print delay_high_ns delay_mid_ns delay_low_ns delay_worst_ns delay_spread_ns pedestal_mv out_pd_v out_rest_v supply_ua
.endc
.end
