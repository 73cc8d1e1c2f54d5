.subckt peakhold VDDA VSS VREF IN HOLDC VBN VBNC VBP VBPC PD_H PD_HB ARM_H ARM_HB HOLD_H HOLD_HB HRESET_H HRESET_HB
* INPUT PAIR
XMTAIL TAIL VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 ; four units, 40 uA
XMIN DIN IN TAIL VSS sg13_hv_nmos w=64u l=2u ng=8 ; near weak inversion, 128 um2 so the pair offset stays near 1 mV
XMFB DFB HOLDC TAIL VSS sg13_hv_nmos w=64u l=2u ng=8 ; same as XMIN, gate on the hold node
XMCIN GATE HOLD_HB DIN VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; cascode, and cut in HOLD so the input side cannot pull GATE down during rundown
XMCFB MIRROR PD_HB DFB VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; cascode, keeps both pair drains at one level against DIBL offset

* CURRENT SUBTRACTION
XMMD MIRROR MIRROR VDDA VDDA sg13_hv_pmos w=40u l=0.7u ng=8 ; moderate inversion, so GATE can rise close to VDDA, and long for matching
XMMO GATE MIRROR VDDA VDDA sg13_hv_pmos w=40u l=0.7u ng=8 ; feedback current back to GATE, which is left with I(IN side) - I(HOLDC side)

* CHARGING PATH
XMDIODE GATE GATE VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; carries that difference only while IN leads HOLDC
XMCHARGE HOLDC GATE VDDA VDDA sg13_hv_pmos w=3.2u l=0.45u ng=1 ; 3.2 times the diode current into Chold, a lag near 8 ns at 3 mV/ns
XMHOLD GATE HOLD_HB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 ; HOLD: charging device off
XMPD GATE PD_HB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 ; PD: charging device off

* OFF CLAMP
XMSENSE SENSE GATE VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 ; twice the diode current
XMSENSEN SENSE VBN VSS VSS sg13_hv_nmos w=0.5u l=80u ng=1 ; 50 nA, so SENSE falls once the charging current is below about 80 nA
XMCLAMP GATE SENSE VDDA VDDA sg13_hv_pmos w=0.5u l=10u ng=1 ; about 1.3 uA pulls GATE to VDDA, so the charging device does not leak at 85 C while tracking is idle

* ARM AND RESET
XMARM HOLDC VBN ARMSW VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; 1.3 uA down, so HOLDC follows IN both ways; small, since its channel charge lands on HOLDC
XMARMSW ARMSW ARM_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; ARM switch, below the sink to keep its junction off HOLDC
XMRESET HOLDC HRESET_H VREF VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; HOLDC to VREF within 0.15 us from either rail

* HOLD CAPACITOR
XCH1 HOLDC VSS cap_cmim w=25.77u l=25.77u ; six 1 pF units and XCHC, near 6.7 pF on HOLDC with the gates, junctions and wire
XCH2 HOLDC VSS cap_cmim w=25.77u l=25.77u ; Chold unit
XCH3 HOLDC VSS cap_cmim w=25.77u l=25.77u ; Chold unit
XCH4 HOLDC VSS cap_cmim w=25.77u l=25.77u ; Chold unit
XCH5 HOLDC VSS cap_cmim w=25.77u l=25.77u ; Chold unit
XCH6 HOLDC VSS cap_cmim w=25.77u l=25.77u ; Chold unit
XCHC HOLDC VSS cap_cmim w=14.5u l=14.5u ; centring unit, about 0.32 pF, sized to centre the LSB; layout/peakhold.tcl sets the same side at its top
.ends
