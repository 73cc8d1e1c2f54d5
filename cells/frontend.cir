.subckt frontend VDDA VSS VREF X XFB Y Z INJ VBN VBNC VBP VBPC PD_H PD_HB TEST_H TEST_HB XCLAMP_H XCLAMP_HB ZRESET_H ZRESET_HB RFOPEN_H RFOPEN_HB TRIM TRIMFB
* LOCAL BIAS
XMPFEED PBIAS VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; one NMOS unit into the local PMOS diode
XMPDIODE PBIAS PBIAS VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 ; PMOS unit diode, drives the tail and the small sources
XMPOFF PBIAS PD_HB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; PD: PBIAS to VDDA
XMNFEED NBIAS VBP VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 ; one PMOS unit into the local NMOS diode
XMNDIODE NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; NMOS unit diode, drives the X and Z sinks
XMNOFF NBIAS PD_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; PD: NBIAS to VSS
XMCFEED PCASC NBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; 10 uA into the output cascode diode
XMCDIODE PCASC PCASC VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 ; keeps about 0.3 V on the output devices
XMKFEED PAIRCASC PBIAS VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 ; 10 uA into the pair cascode diode
XMKDIODE PAIRCASC PAIRCASC VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; pair cascode gate near 0.8 V
XMKOFF PAIRCASC PD_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; PD: PAIRCASC to VSS
XMCOFF PCASC PD_HB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; PD: output cascodes off

* INPUT PAIR
XMTAIL TAIL PBIAS VDDA VDDA sg13_hv_pmos w=112u l=2u ng=28 ; 14 units, 140 uA
XMTOFF TAIL PD_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; PD: pair sources to VSS, so the pair stays off with Y at VREF
XMINY DY Y TAIL TAIL sg13_hv_pmos w=320u l=0.5u ng=32 ; moderate inversion, gm near 1.2 mS
XMINFB DFB XFB TAIL TAIL sg13_hv_pmos w=320u l=0.5u ng=32 ; same as XMINY
XMCASY MIRROR PAIRCASC DY DY sg13_hv_pmos w=10u l=0.5u ng=2 ; keeps the pair drain off the mirror
XMCASFB GAIN PAIRCASC DFB DFB sg13_hv_pmos w=10u l=0.5u ng=2 ; keeps the pair drain off the gain node
XMLOADD MIRROR MIRROR VSS VSS sg13_hv_nmos w=32u l=4u ng=4 ; long mirror for low flicker noise
XMLOADA GAIN MIRROR VSS VSS sg13_hv_nmos w=32u l=4u ng=4 ; same as XMLOADD
XMMOFF MIRROR PD_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; PD: MIRROR to VSS
XCT1 TAIL VSS cap_cmim w=25.77u l=25.77u ; holds the tail above about 40 MHz, where the slow mirror drops out; ten 1 pF units
XCT2 TAIL VSS cap_cmim w=25.77u l=25.77u ; tail capacitor unit
XCT3 TAIL VSS cap_cmim w=25.77u l=25.77u ; tail capacitor unit
XCT4 TAIL VSS cap_cmim w=25.77u l=25.77u ; tail capacitor unit
XCT5 TAIL VSS cap_cmim w=25.77u l=25.77u ; tail capacitor unit
XCT6 TAIL VSS cap_cmim w=25.77u l=25.77u ; tail capacitor unit
XCT7 TAIL VSS cap_cmim w=25.77u l=25.77u ; tail capacitor unit
XCT8 TAIL VSS cap_cmim w=25.77u l=25.77u ; tail capacitor unit
XCT9 TAIL VSS cap_cmim w=25.77u l=25.77u ; tail capacitor unit
XCT10 TAIL VSS cap_cmim w=25.77u l=25.77u ; tail capacitor unit

* GAIN NODE
XMABIAS GAIN PBIAS VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 ; one finger of a unit, 5 uA
XMADIODE GAIN GAIN VSS VSS sg13_hv_nmos w=1.25u l=0.45u ng=1 ; current-mode node, 1/gm near 16 kohm
XMAOFF GAIN PD_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; PD: driver off
XMDRIVE GATE GAIN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=8 ; eight fingers of XMADIODE, 40 uA, for a gate pole above 150 MHz

* OUTPUT STAGE
XMGATE GATE GATE VDDA VDDA sg13_hv_pmos w=24u l=0.8u ng=24 ; same as XMOUTX, 40 uA
XMGOFF GATE PD_HB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; PD: output devices off
XMOUTX XSRC GATE VDDA VDDA sg13_hv_pmos w=24u l=0.8u ng=24 ; X output device, 40 uA at rest, 0.8 um long for a Z copy within 0.7 % sigma
XMOUTZ ZSRC GATE VDDA VDDA sg13_hv_pmos w=26u l=0.8u ng=26 ; Z copy, two fingers of XMOUTX more, for the 1.4 pF that Z carries beside Cf in a TEST window
XMCASX X PCASC XSRC VDDA sg13_hv_pmos w=64u l=0.8u ng=8 ; X cascode
XMCASZ ZOUT PCASC ZSRC VDDA sg13_hv_pmos w=69.32u l=0.8u ng=8 ; Z cascode, 13/12 of XMCASX as the copy
XMSINKX XSINK NBIAS VSS VSS sg13_hv_nmos w=8u l=2u ng=4 ; four units, 40 uA
XMSINKZ ZSINK NBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=3 ; three units, XMSINKZHALF and XMTRIM make the fourth
XMSINKZHALF ZSINK NBIAS VSS VSS sg13_hv_nmos w=1.65u l=2u ng=1 ; half unit and the copy's two extra fingers
XMTRIM ZSINK TRIMFB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; half unit on the held gate, 5 uA at NBIAS
XMSCASX X VBNC XSINK VSS sg13_hv_nmos w=8u l=2u ng=4 ; sink cascode
XMSCASZ ZOUT VBNC ZSINK VSS sg13_hv_nmos w=8u l=2u ng=4 ; same as XMSCASX

* X CAPACITOR
XRX X XCAP VSS rppd w=10u l=4u b=0 ; 110 ohm, the zero with Cx lifts the phase near the X loop crossover
XCX1 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx, 72 units of 1 pF, since the drawn gain and gate nodes put poles near 40 and 100 MHz
XCX2 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX3 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX4 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX5 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX6 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX7 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX8 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX9 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX10 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX11 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX12 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX13 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX14 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX15 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX16 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX17 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX18 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX19 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX20 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX21 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX22 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX23 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX24 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX25 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX26 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX27 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX28 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX29 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX30 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX31 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX32 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX33 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX34 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX35 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX36 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX37 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX38 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX39 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX40 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX41 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX42 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX43 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX44 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX45 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX46 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX47 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX48 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX49 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX50 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX51 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX52 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX53 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX54 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX55 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX56 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX57 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX58 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX59 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX60 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX61 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX62 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX63 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX64 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX65 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX66 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX67 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX68 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX69 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX70 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX71 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit
XCX72 XCAP VSS cap_cmim w=25.77u l=25.77u ; Cx unit

* FEEDBACK NETWORK
XRF Z RFLOW VSS rppd w=1u l=127.4u b=0 ; Rf, 32.8 kohm
XMRFN RFLOW RFOPEN_HB VREF VSS sg13_hv_nmos w=80u l=0.45u ng=8 ; Rf switch at the VREF end, 40 ohm
XMRFP RFLOW RFOPEN_H VREF VDDA sg13_hv_pmos w=80u l=0.4u ng=8 ; Rf switch, PMOS half
XCF1 Z VREF cap_cmim w=25.77u l=25.77u ; Cf, twenty 1 pF units of 25.77 um, the largest square under the 30 um generator limit that gives a round value; bottom plate on VREF
XCF2 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF3 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF4 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF5 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF6 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF7 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF8 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF9 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF10 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF11 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF12 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF13 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF14 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF15 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF16 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF17 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF18 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF19 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit
XCF20 Z VREF cap_cmim w=25.77u l=25.77u ; Cf unit

* TEST INJECTION
XCINJ1 INJMID INJ cap_cmim w=25.77u l=25.77u ; Cinj, two Cf units, bottom plate on the pin
XCINJ2 INJMID INJ cap_cmim w=25.77u l=25.77u ; Cinj unit
XRINJ INJMID INJTOP VSS rppd w=1u l=194.4u b=0 ; 50 kohm, slows a tester edge to about 1 mV/ns at Z
XMTESTN INJTOP TEST_H X VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; TEST switch
XMTESTP INJTOP TEST_HB X VDDA sg13_hv_pmos w=2u l=0.4u ng=1 ; TEST switch, PMOS half
XMHOLDN INJTOP TEST_HB VREF VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; holds INJTOP at VREF while TEST is low
XMHOLDP INJTOP TEST_H VREF VDDA sg13_hv_pmos w=2u l=0.4u ng=1 ; hold switch, PMOS half

* CLAMPS
XMXCLN X XCLAMP_H VREF VSS sg13_hv_nmos w=0.5u l=8u ng=1 ; X clamp near 100 kohm, since the conveyor holds X itself and a stiff clamp draws its offset current, which the Z null would take up
XMXCLP X XCLAMP_HB VREF VDDA sg13_hv_pmos w=0.5u l=8u ng=1 ; X clamp, PMOS half
XMZRSN Z ZRESET_H VREF VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; Z reset
XMZRSP Z ZRESET_HB VREF VDDA sg13_hv_pmos w=4u l=0.4u ng=1 ; Z reset, PMOS half

* Z NULL
* While ZRESET is high, Z is held at VREF and the Z output is parted from it at
* ZOUT. The null amplifier sets XMTRIM until no current is left at ZOUT, and TRIM is held through
* the window. TRIMFB is XMTRIM's gate, tied to TRIM above, so the null loop can be broken in a bench.
* TRIM has no DC path of its own. A leak to a replica level drifted by up to 8 mV in a window with
* the mismatch gap across it, so the null runs through IDLE as well and TRIM starts every window
* from the last null.
XMZLINKN ZOUT ZRESET_HB Z VSS sg13_hv_nmos w=10u l=0.45u ng=1 ; joins ZOUT to Z while ZRESET is low, wide so its charge at closing offsets part of the Rf switch kick
XMZLINKP ZOUT ZRESET_H Z VDDA sg13_hv_pmos w=24u l=0.4u ng=2 ; PMOS half, alone at the top of the Z range, so wide for a drop under 10 mV
XMZJOINN ZOUT PD_H Z VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; joins ZOUT to Z in PD, since a floating ZOUT stalled gmin stepping beside active copies
* The amplifier input is parked on VREF while ZRESET is low. Sensing ZOUT through the window made
* NULLOUT follow Z with the amplifier gain, and its wiring capacitance pushed the held TRIM with it.
* The null ends with ZOUT at VREF, so the change-over moves the input by no more than the offset.
XMSENSEN NULLSENSE ZRESET_H ZOUT VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; input onto ZOUT while ZRESET is high, wide enough for a pole far above the null crossover at ss_cold
XMSENSEP NULLSENSE ZRESET_HB ZOUT VDDA sg13_hv_pmos w=4u l=0.4u ng=1 ; PMOS half, since neither half is stiff at mid-supply at 3.0 V
XMPARKN NULLSENSE ZRESET_HB VREF VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; input onto VREF while ZRESET is low, shares the NULLSENSE diffusion with XMSENSEN
XMPARKP NULLSENSE ZRESET_H VREF VDDA sg13_hv_pmos w=4u l=0.4u ng=1 ; PMOS half, shares its diffusion with XMSENSEP
XMNULLTAIL NULLTAIL PBIAS VDDA VDDA sg13_hv_pmos w=16u l=2u ng=4 ; two units, 20 uA
XMNULLTAILOFF NULLTAIL PD_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; PD: pair sources to VSS
XMNULLIN NULLDIODE NULLSENSE NULLTAIL NULLTAIL sg13_hv_pmos w=4u l=4u ng=1 ; senses ZOUT through NULLSENSE, long for a gm that puts the null crossover near 6 MHz with the drawn ZOUT
XMNULLREF NULLOUT VREF NULLTAIL NULLTAIL sg13_hv_pmos w=4u l=4u ng=1 ; same as XMNULLIN
XMNULLDIODE NULLDIODE NULLDIODE VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; mirror at the trim device's current density, so NULLOUT balances at the trim level
XMNULLMIRROR NULLOUT NULLDIODE VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; same as XMNULLDIODE
XMNULLDIODEOFF NULLDIODE PD_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; PD: mirror off
XMNULLOUTOFF NULLOUT PD_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; PD: amplifier output off
XMTRIMHOLD NULLOUT ZRESET_H TRIM VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; null amplifier onto TRIM while ZRESET is high, NMOS for a low resistance at ss_cold
XMTRIMDUMMY TRIM ZRESET_HB TRIM VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; half-size dummy, takes back the charge XMTRIMHOLD leaves on TRIM
XRZERO TRIM TRIMCAP VSS rppd w=1u l=120u b=0 ; 31.2 kohm, sets the null loop gain above its zero
XCHOLD1 TRIMCAP VSS cap_cmim w=25.77u l=25.77u ; hold capacitor, four 1 pF units, zero near 1.3 MHz
XCHOLD2 TRIMCAP VSS cap_cmim w=25.77u l=25.77u ; hold capacitor unit
XCHOLD3 TRIMCAP VSS cap_cmim w=25.77u l=25.77u ; hold capacitor unit
XCHOLD4 TRIMCAP VSS cap_cmim w=25.77u l=25.77u ; hold capacitor unit


* WAKE PRESET
* After PD, TRIM starts from VSS and the null amplifier alone slews the hold too slowly at 3.0 V.
* While XCLAMP is high, about 16 kohm pulls the hold towards a replica of XMTRIM, which the null
* overrides with a few uA, and the null finishes alone once XCLAMP falls.
XMPRESET TRIMCAP XCLAMP_H TRIMREF VSS sg13_hv_nmos w=0.5u l=2u ng=1 ; about 16 kohm while XCLAMP is high
XMREFFEED TRIMREF PBIAS VDDA VDDA sg13_hv_pmos w=16u l=2u ng=4 ; 20 uA, up within 0.2 us of wake
XMREFDIODE TRIMREF TRIMREF VSS VSS sg13_hv_nmos w=4u l=2u ng=4 ; four replicas of XMTRIM at its nominal 5 uA
XMREFOFF TRIMREF PD_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; PD: replica off
.ends
