rundown current against a tenth of IBIAS over the HOLDC range
.include ../rig.inc

* FIXTURE
* The bias cell is simulated from its schematic. Its netlist is written as a top level, so it is
* wrapped here.
.subckt bias VDDA VSS IBIAS PD_H PD_HB VBN VBNC VBP VBPC
.include ../../build/netlist/bias.spice
.ends bias

* SUPPLY AND BIAS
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
rrun high run_h 1k
rrunb low run_hb 1k

* OUT
* VREF - 0.05 V, VREF + 0.4 V and VREF + 0.85 V in turn, through 1 kohm onto a hold-sized MIM
vout out_src 0 pwl(0 {vdd/2-0.05} 3u {vdd/2-0.05} 3.01u {vdd/2+0.4} 5u {vdd/2+0.4} 5.01u {vdd/2+0.85})
vmeter out_src out_meter 0
rout out_meter out 1k
xhold out 0 cap_cmim w=67.4u l=67.4u

* DUT
xdut vdda 0 vref out vbn vbnc vbp vbpc pd_h pd_hb run_h run_hb rundown

.tran 2n 7u

.control
run
meas tran sink_low avg i(vmeter) from=2.5u to=2.9u
meas tran sink_mid avg i(vmeter) from=4.5u to=4.9u
meas tran sink_high avg i(vmeter) from=6.5u to=6.9u
meas tran bias_low avg i(vibias) from=2.5u to=2.9u
meas tran bias_mid avg i(vibias) from=4.5u to=4.9u
meas tran bias_high avg i(vibias) from=6.5u to=6.9u

* FIGURES
* The sink current leaves the cell's OUT pin, so the source that holds OUT delivers it.
let i_low_ua = sink_low*1e6
let i_mid_ua = sink_mid*1e6
let i_high_ua = sink_high*1e6
let ibias_ua = bias_mid*1e6
let ratio_error_low_pct = 100*(sink_low/(bias_low/10)-1)
let ratio_error_mid_pct = 100*(sink_mid/(bias_mid/10)-1)
let ratio_error_high_pct = 100*(sink_high/(bias_high/10)-1)

* worst signed error
let ratio_error_worst_pct = ratio_error_low_pct
if abs(ratio_error_mid_pct) > abs(ratio_error_worst_pct)
  let ratio_error_worst_pct = ratio_error_mid_pct
end
if abs(ratio_error_high_pct) > abs(ratio_error_worst_pct)
  let ratio_error_worst_pct = ratio_error_high_pct
end
print i_low_ua i_mid_ua i_high_ua ibias_ua
print ratio_error_low_pct ratio_error_mid_pct ratio_error_high_pct ratio_error_worst_pct
.endc
.end
