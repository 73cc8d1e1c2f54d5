peak detector held level and droop after a 0.4 V step
.include ../rig.inc

* FIXTURES
* The bias cell, the rundown source and the comparator are simulated from their schematics.
* Their netlists are written as top levels, so they are wrapped here.
.subckt bias VDDA VSS IBIAS PD_H PD_HB VBN VBNC VBP VBPC
.include ../../build/netlist/bias.spice
.ends bias
.subckt rundown VDDA VSS VREF OUT VBN VBNC VBP VBPC PD_H PD_HB RUN_H RUN_HB
.include ../../build/netlist/rundown.spice
.ends rundown
.subckt comparator VDDA VSS VREF IN OUT VBN VBNC VBP VBPC PD_H PD_HB
.include ../../build/netlist/comparator.spice
.ends comparator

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
* HOLDC reset until 1.3 us, ARM to 1.8 us, TRACK to 3.2 us, then HOLD for the length of a rundown.
vhreset hreset_src 0 pwl(0 {vdd} 1.3u {vdd} 1.302u 0)
vhresetb hresetb_src 0 pwl(0 0 1.3u 0 1.302u {vdd})
varm arm_src 0 pwl(0 0 1.3u 0 1.302u {vdd} 1.8u {vdd} 1.802u 0)
varmb armb_src 0 pwl(0 {vdd} 1.3u {vdd} 1.302u 0 1.8u 0 1.802u {vdd})
vhold hold_src 0 pwl(0 0 3.2u 0 3.202u {vdd})
vholdb holdb_src 0 pwl(0 {vdd} 3.2u {vdd} 3.202u 0)
rhreset hreset_src hreset_h 1k
rhresetb hresetb_src hreset_hb 1k
rarm arm_src arm_h 1k
rarmb armb_src arm_hb 1k
rhold hold_src hold_h 1k
rholdb holdb_src hold_hb 1k

* INPUT
* VREF level, then 0.4 V above it from 2 us, through 1 kohm.
vin in_src 0 pwl(0 {vdd/2} 2u {vdd/2} 2.01u {vdd/2+0.4})
rin in_src in 1k

* DUT AND ITS LOADS
* HOLDC carries the rundown (RUN low, steered to VREF), the comparator and the wire between blocks.
xdut vdda 0 vref in holdc vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb peakhold
xrd vdda 0 vref holdc vbn vbnc vbp vbpc pd_h pd_hb low high rundown
xcmp vdda 0 vref holdc cmp vbn vbnc vbp vbpc pd_h pd_hb comparator
xwire holdc 0 cparasitic C=40f

.save v(in) v(holdc) v(vref) v(xdut.gate)
.tran 1n 8.5u

.control
run

* HELD LEVEL
* Read 0.2 us into HOLD, after the hold edge, against IN at the same time.
meas tran held find v(holdc) at=3.4u
meas tran input find v(in) at=3.4u
let held_offset_mv = (held-input)*1000

* DROOP
* Over the 5 us of a full rundown; a fall is negative.
meas tran held_end find v(holdc) at=8.4u
let droop_mv = (held_end-held)*1000

print held_offset_mv droop_mv
.endc
.end
