rundown current against the OUT level
.include ../rig.inc

* FIXTURE
* The rundown source's own configuration simulates the bias cell from its schematic, whose netlist
* is written as a top level, so it is wrapped here. The channel's configuration takes the cell.
.subckt bias VDDA VSS IBIAS PD_H PD_HB VBN VBNC VBP VBPC
.include ../../build/netlist/bias.spice
.ends bias

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
xvref vref vref_src
xib ibias_pin ibias_src
vibias ibias_pin ibias 0
vlow low 0 0
vhigh high 0 {vdd}
rpd low pd_h 1k
rpdb high pd_hb 1k
xbias vdda 0 ibias pd_h pd_hb vbn vbnc vbp vbpc bias

* CONTROL LINES
* RUN rises at 1 us and stays high.
vrun run_h 0 pwl(0 0 1u 0 1.002u {vdd})
vrunb run_hb 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)

* OUT
* Held at VREF - 0.05 V, VREF + 0.4 V and VREF + 0.85 V in turn, through 1 kohm, with a hold-sized capacitor.
vout out_src 0 pwl(0 {vdd/2-0.05} 3u {vdd/2-0.05} 3.01u {vdd/2+0.4} 5u {vdd/2+0.4} 5.01u {vdd/2+0.85})
vmeter out_src out_meter 0
rout out_meter out 1k
xcout out 0 cap_cmim w=67.4u l=67.4u

* DUT
vsupply vdda vdda_rd 0
xrd vdda_rd 0 vref out vbn vbnc vbp vbpc pd_h pd_hb run_h run_hb rundown

.tran 2n 7u

.control
run
meas tran sink_idle avg i(vmeter) from=0.5u to=0.9u
meas tran sink_low avg i(vmeter) from=2.5u to=2.9u
meas tran sink_mid avg i(vmeter) from=4.5u to=4.9u
meas tran sink_high avg i(vmeter) from=6.5u to=6.9u
meas tran bias_low avg i(vibias) from=2.5u to=2.9u
meas tran bias_in avg i(vibias) from=4.5u to=4.9u
meas tran bias_high avg i(vibias) from=6.5u to=6.9u
meas tran out_low find v(out) at=2.9u
meas tran out_high find v(out) at=6.9u
meas tran ref_level find v(vref) at=4.9u

* FIGURES
* The sink currents come out of OUT, so the source that holds OUT delivers them.
let i_low_ua = sink_low*1e6
let i_mid_ua = sink_mid*1e6
let i_high_ua = sink_high*1e6
let i_idle_na = sink_idle*1e9
let change_pct = 100*(max(sink_low, max(sink_mid, sink_high))-min(sink_low, min(sink_mid, sink_high)))/sink_mid
let ratio_error_pct = 100*(sink_mid/(bias_in/10)-1)
let ratio_error_low_pct = 100*(sink_low/(bias_low/10)-1)
let ratio_error_high_pct = 100*(sink_high/(bias_high/10)-1)

* worst signed error over the three levels
let ratio_error_worst_pct = ratio_error_low_pct
if abs(ratio_error_pct) > abs(ratio_error_worst_pct)
  let ratio_error_worst_pct = ratio_error_pct
end
if abs(ratio_error_high_pct) > abs(ratio_error_worst_pct)
  let ratio_error_worst_pct = ratio_error_high_pct
end
let out_low_v = out_low-ref_level
let out_high_v = out_high-ref_level
print i_low_ua i_mid_ua i_high_ua change_pct ratio_error_pct i_idle_na out_low_v out_high_v
print ratio_error_low_pct ratio_error_high_pct ratio_error_worst_pct
.endc
.end
