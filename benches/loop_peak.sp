peak detector loop gain while tracking
.include rig.inc
.include phase_margin.inc

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
xvref vref vref_src
xib ibias ibias_src
vlow low 0 0
vhigh high 0 {vdd}
rpd low pd_h 1k
rpdb high pd_hb 1k
xbias vdda 0 ibias pd_h pd_hb vbn vbnc vbp vbpc bias

* CONTROL LINES AT TRACK LEVELS
rarm low arm_h 1k
rarmb high arm_hb 1k
rhold low hold_h 1k
rholdb high hold_hb 1k
rhreset low hreset_h 1k
rhresetb high hreset_hb 1k

* TRACKING DETECTOR
* The front-end output current sets Z at VREF + 0.4 V through Rf || Cf and carries the AC probe.
* The sink on HOLDC stands for Chold dV/dt, so the charging device conducts as on a rising input.
.subckt tracking vdda vref vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb
+ params: charge_current=1u
iz 0 z dc 12.2u ac 1u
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
xpk vdda 0 vref z holdc vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb peakhold
xrd vdda 0 vref holdc vbn vbnc vbp vbpc pd_h pd_hb 0 vdda rundown
xcmp vdda 0 vref holdc cmp vbn vbnc vbp vbpc pd_h pd_hb comparator
xwire holdc 0 cparasitic C=40f
isink holdc 0 {charge_current}
* START
* Without a start the operating point fails at tt and ss_cold and falls back to a transient one,
* which leaves VREF short of its 10 us RC. Each value below is near where the node settles: Z at
* 12.2 uA on Rf, the pair tails a gate-source drop below it, the cascoded drains and the mirror a
* PMOS drop below VDDA, the comparator railed by its 0.4 V input, the rundown idling into VREF.
.nodeset v(z)={vdd/2+0.4} v(holdc)={vdd/2+0.4} v(xpk.sense)={vdd}
.nodeset v(xpk.tail)={vdd/2-0.55} v(xpk.din)={vdd-1.13} v(xpk.dfb)={vdd-1.13} v(xpk.mirror)={vdd-0.75}
.nodeset v(xcmp.thresh)={vdd/2} v(xcmp.tail)={vdd/2-0.65} v(xcmp.load)={vdd-1.63} v(xcmp.stage1)={vdd}
.nodeset v(xcmp.stage2)=0 v(cmp)={vdd} v(xrd.s10)=0.7 v(xrd.steer)={vdd/2}
.ends tracking

* CASES
* 0.5, 1.7 and 20 uA charge 7.3 pF at 0.07 mV/ns (the top of a 1 pC pulse), 0.23 mV/ns and 2.7 mV/ns.
xslow vdda vref vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb tracking charge_current=0.5u
xmid vdda vref vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb tracking charge_current=1.7u
xfast vdda vref vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb tracking charge_current=20u

* The charging gate sits a PMOS drop below VDDA that grows with the current, and the bias lines at
* their diode levels for 10 uA.
.nodeset v(xslow.xpk.gate)={vdd-0.7} v(xmid.xpk.gate)={vdd-0.75} v(xfast.xpk.gate)={vdd-1.05}
.nodeset v(vbn)=1.05 v(vbp)={vdd-1.1}

.control
ac dec 50 10k 3g

* LOOP GAIN
* The loop closes inside the cell at HOLDC, the gate of the feedback input. For this unity-gain
* follower the loop gain is the closed-loop response H = HOLDC/Z taken as H/(1-H).
let h_slow = v(xslow.holdc)/v(xslow.z)
let h_mid = v(xmid.holdc)/v(xmid.z)
let h_fast = v(xfast.holdc)/v(xfast.z)
let loop_slow = h_slow/(1-h_slow)
let loop_mid = h_mid/(1-h_mid)
let loop_fast = h_fast/(1-h_fast)
let db_slow = db(loop_slow)
let db_mid = db(loop_mid)
let db_fast = db(loop_fast)
let deg_slow = 180/pi*cph(loop_slow)
let deg_mid = 180/pi*cph(loop_mid)
let deg_fast = 180/pi*cph(loop_fast)
meas ac ugf_slow when db_slow=0 fall=1
meas ac ugf_mid when db_mid=0 fall=1
meas ac ugf_fast when db_fast=0 fall=1
meas ac phase_slow find deg_slow when db_slow=0 fall=1
meas ac phase_mid find deg_mid when db_mid=0 fall=1
meas ac phase_fast find deg_fast when db_fast=0 fall=1

* FIGURES
let pm_slow_deg = margin_deg(phase_slow)
let pm_mid_deg = margin_deg(phase_mid)
let pm_fast_deg = margin_deg(phase_fast)
let pm_deg = min(pm_slow_deg, min(pm_mid_deg, pm_fast_deg))
let ugf_slow_mhz = ugf_slow/1e6
let ugf_fast_mhz = ugf_fast/1e6
print pm_deg pm_slow_deg pm_mid_deg pm_fast_deg ugf_slow_mhz ugf_fast_mhz
.endc
.end
