# Iceslope blocks and ports

Every analog block is one xschem leaf cell on VDDA (sg13_hv devices). The device list of each cell is
kept in `cells/NAME.cir`, one device a line with the reason for its size after a `;`, and
`tools/sch_from_cir.py` types it out as `xschem/NAME.sch`. The build netlists the schematics with the
kit's xschemrc into `build/netlist/NAME.spice`, which is what the benches simulate.

## Bias distribution

The bias cell turns the 10 uA IBIAS current into four gate lines. Every block builds its currents
from unit devices on these lines, with the same L, so the ratios hold over the corners.

| Line | Unit device | Current | In PD |
|---|---|---|---|
| VBN | sg13_hv_nmos w=2u l=2u ng=1 | 10 uA a unit | pulled to VSS |
| VBNC | NMOS cascode gate above a VBN unit | | pulled to VSS |
| VBP | sg13_hv_pmos w=8u l=2u ng=2 | 10 uA a unit | pulled to VDDA |
| VBPC | PMOS cascode gate below a VBP unit | | pulled to VDDA |

N units are one device with w and ng both N times the unit's. The lines are slow, high-impedance
nodes, so a block that needs a large mirror takes one unit from them into a local diode and mirrors
from that.

## Control lines

The controller runs on VDDD and every control line crosses an lvlup shifter, which gives both the
line (`_H`, high at VDDA) and its complement (`_HB`). CMP crosses an lvldn shifter the other way.

| Line | Drives | Asserted (high) |
|---|---|---|
| PD | every block | power-down: bias lines to the rails, every branch cut |
| TEST | frontend | INJ capacitor switched onto X |
| XCLAMP | frontend | X shorted to VREF |
| ZRESET | frontend | Z shorted to VREF, the Z output parted from Z and nulled onto the held TRIM |
| RFOPEN | frontend | Rf disconnected at its VREF end |
| HRESET | peakhold | HOLDC shorted to VREF |
| ARM | peakhold | HOLDC follows Z both ways |
| HOLD | peakhold | charging device off, HOLDC held |
| RUNDOWN | rundown | 1 uA drawn from HOLDC instead of the dummy node |
| CMP (out) | controller | HOLDC above VREF less the pedestal; low in PD |

The controller drives XCLAMP, ZRESET and HRESET active low (XCLAMP_N, ZRESET_N, HRESET_N at the
iceslope_afe pins), so every clamp is closed while the controller is in reset or unpowered and no
analog node floats. The table gives the asserted level (1 = clamp closed).

The Z null runs whenever ZRESET is high, so through IDLE and CLAMP, and TRIM holds its level
through the window. TRIM and TRIMFB (the trim device's gate) are separate frontend ports, tied in
iceslope_afe, so that a bench can break the null loop there.

## Line levels through a window

Cycles of the 50 MHz clock from the synchronised START. A TEST window differs only where shown.

| State | Cycles | XCLAMP | ZRESET | HRESET | RFOPEN | ARM | HOLD | RUNDOWN |
|---|---|---|---|---|---|---|---|---|
| SLEEP (PD high) | | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| IDLE (awake, no window yet) | | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| CLAMP | 0 to 24 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| CLAMP | 25 to 64 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| ARM | 65 to 89 | 0 | 0 (TEST: 1) | 0 | 0 | 1 | 0 | 0 |
| TRACK | 90 to 159 | 0 | 0 | 0 | 0 (TEST: 1) | 0 | 0 | 0 |
| HOLD | 160 to 169 | 0 | 0 (TEST: 1) | 0 | 0 | 0 | 1 | 0 |
| RUNDOWN | 170 to at most 426 | 0 | 0 (TEST: 1) | 0 | 0 | 0 | 1 | 1 |
| DONE | | 0 | 0 (TEST: 1) | 0 | 0 | 1 | 0 | 0 |

## Ports

| Cell | Ports, in order |
|---|---|
| bias | VDDA VSS IBIAS PD_H PD_HB VBN VBNC VBP VBPC |
| frontend | VDDA VSS VREF X XFB Y Z INJ VBN VBNC VBP VBPC PD_H PD_HB TEST_H TEST_HB XCLAMP_H XCLAMP_HB ZRESET_H ZRESET_HB RFOPEN_H RFOPEN_HB TRIM TRIMFB |
| peakhold | VDDA VSS VREF IN HOLDC VBN VBNC VBP VBPC PD_H PD_HB ARM_H ARM_HB HOLD_H HOLD_HB HRESET_H HRESET_HB |
| rundown | VDDA VSS VREF OUT VBN VBNC VBP VBPC PD_H PD_HB RUN_H RUN_HB |
| comparator | VDDA VSS VREF IN OUT VBN VBNC VBP VBPC PD_H PD_HB |
| lvlup | VDDA VDDD VSS IN OUT OUTB |
| lvldn | VDDA VDDD VSS IN OUT |
| iceslope_afe | VDDA VDDD VSS XIN VREF IBIAS INJ PD TEST XCLAMP_N ZRESET_N HRESET_N RFOPEN ARM HOLD RUNDOWN CMP |
