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
| ARM | 65 to 89 | 0 | 0 | 0 | 0 (TEST: 1) | 1 | 0 | 0 |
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

## Drawn blocks

The front end, the peak detector, the rundown source and the comparator are drawn in Magic Tcl,
one script a block in `layout/`, from the kit's device generators. Each block has its own
configuration in `signoff/` (DRC, LVS, the rule script and one row on the block alone), and the
channel's benches simulate their extracted netlists with wiring capacitance. Bias, the level
shifters and ctrlpower are still schematics, and the routes between blocks keep the wire loads
of `spice/iceslope_afe.spice` until the channel is drawn as one macro.

The converter blocks are routed locally: devices that share a net stand side by side on one
multi-finger generator device or join by short straps, with no channel of tracks. The front end
still has its spine and channel tracks, which is why its nodes carry ten to fifty times more.

| Block | Size (um) | Area (um2) | Wiring capacitance of the sensitive nodes (fF) |
|---|---|---|---|
| frontend | 816 x 516 | 420,840 | GAIN 198.9, GATE 241.1, MIRROR 240.0, TAIL 352.6, ZOUT 279.0, Z 456.2, RFLOW 290.7, X 343.0 |
| peakhold | 151.0 x 198.6 | 29,984 | HOLDC 91.5, GATE 9.0, DIN 11.4, DFB 11.5, MIRROR 25.3 |
| rundown | 34.2 x 5.8 | 198 | STEER 1.0, OUT 0.5, S10 0.2 |
| comparator | 48.2 x 25.4 | 1,226 | IN 18.6, THRESH 18.1, LOAD 13.8, STAGE1 5.2, STAGE2 4.3 |

The capacitances are printed by `make node-caps` (tools/node_caps.py), which sums every wiring
capacitor of the extraction on each net, to VSS, the supplies and other nets alike. The areas are
the block's area_um2 from its sign-off run. Both come from the build of commit ffcc396 (the
other two blocks read the same as at 4778236).

Some notes on these figures:

- Most of HOLDC's 91.5 fF lies to VSS over the hold array and adds to Chold, which the centring
  unit XCHC takes into account.
- RFLOW follows Z through Rf once the Rf switch opens in a TEST window, so its 291 fF adds to the
  Z capacitance there, with ZOUT's through the link. The Z copy's two extra fingers supply the
  charge that this capacitance takes (doc/failures.md, Test injection).
- The kit's Magic extraction rules give every poly shape, transistor gates included, an area
  capacitance to the substrate (87 aF/um2), so the large gates of the pairs add about 11 fF each
  to IN and THRESH that the transistor model carries as well.
- The pedestal resistor's body and the front end's four rppd bodies are extracted as nets of their
  own that only capacitance joins to the others.

### Matching

| Block | Devices | Arrangement |
|---|---|---|
| peakhold | input pair XMIN, XMFB | one 18-finger device, drains DIN DFB DFB DIN DIN DFB DFB DIN on a common TAIL, a dummy finger at each end |
| peakhold | mirror XMMD, XMMO | one 18-finger device, drains MIRROR MIRROR GATE GATE GATE GATE MIRROR MIRROR, dummies on VDDA |
| peakhold | hold capacitor | six 1 pF units (25.77 um) and the centring unit XCHC (14.5 um) in a 5 x 5 array with shorted dummies all round |
| rundown | ten series units and the cascode | one 11-finger device, every stack node a shared diffusion strip; the steering pair one 2-finger device beside the cascode drain |
| comparator | input pair XMIN, XMREF | one 10-finger device, fingers T A A B B B B A A T on a common TAIL |
| comparator | mirror XMLOAD, XMMIRROR | one 6-finger device, fingers D A A B B D, each side two fingers either side of its drain strip, dummies wholly on VDDA |
| comparator | pedestal | rppd on its side under a 10-finger series device that ends at THRESH below the pair |

Every MOS device has its own guard ring, so LU.b holds without further ties.
