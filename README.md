# Iceslope

Iceslope is a charge-to-digital channel for a battery-powered radiation monitor, built on IHP
SG13G2 with sg13_hv devices on a 3.0 to 3.6 V supply (-20 to 85 C). It converts up to 20 pC from
one detector pulse into an 8-bit code. A current-conveyor charge amplifier holds the detector node
at the reference, so the conversion gain and the output noise stay flat for detector capacitance
from 2 pF to 40 pF. A peak detector, a cascoded rundown current source and a continuous-time
comparator form a Wilkinson converter, which a SystemVerilog controller runs at 50 MHz. The channel
sleeps between windows, and a TEST pin injects a known charge through an on-chip capacitor for the
production tester.

```
              VREF                    Rf 32.8k (RFOPEN) || Cf 20p, to VREF
detector --XIN--X[ frontend ]Z----+----[ peakhold ]--HOLDC--+--(+)[ comparator ]--lvldn--CMP--+
(I, Cd)         | Cx               |      Chold 6.8p         |   (-) VREF - 9 mV              |
INJ --Cinj--TEST+                  |                         +--[ rundown ] 1 uA              |
IBIAS --[ bias ]-- VBN VBNC VBP VBPC to every block                                           |
PD TEST XCLAMP_N ZRESET_N HRESET_N RFOPEN ARM HOLD RUNDOWN <--lvlup-- [ iceslope_ctrl ] <-----+
                                                                       --> CODE[7:0] READY OVERFLOW
```

## Results

The figures below come from `signoff run signoff/iceslope.toml`, run by `.ci/run` on a clean
clone of this landing. Every figure is from the transistor schematics with estimated wire loads
(no layout is drawn yet), at the three corners of the specification: tt (3.3 V, 27 C), ss_cold
(3.0 V, -20 C, wcs passives) and ff_hot (3.6 V, 85 C, bcs passives). Open items stand in
`signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Transimpedance at 1 kHz (dBohm) | 88.3 to 92.3 | 90.34 | 91.10 | 89.53 | met |
| Transimpedance, 16 mismatch samples (dBohm) | 88.3 to 92.3 | 89.84 to 90.63 | | | met |
| Output noise change, Cd 2 to 40 pF (%) | at most 10 (stretch 5) | 0.018 | 0.017 | 0.018 | met |
| X follower phase margin, Cd 2 / 40 pF (deg) | at least 45 | 67.2 / 66.1 | 73.7 / 70.1 | 60.3 / 62.4 | met |
| LSB from six conversions, Cd 2 / 40 pF (fC) | 74.2 to 82.0 at tt | 80.24 / 80.51 | 76.87 | 85.0 | met |
| Conversions ending in range and rising | 6 | 6 | 6 | 6 | met |
| INL over six charges (LSB) | at most 1.5 | 0.45 | 0.45 | 0.00 | met |
| Full-scale code shift, Cd 2 to 40 pF (LSB) | at most 2 | 0 | 0 | 0 | met |
| Peak detector phase margin (deg) | at least 45 | 52.0 | 52.3 | 53.2 | met |
| Test injection error, Cd 2 and 40 pF (%) | at most 3 | 3.00 | 2.78 | 2.90 | met |
| Test injection error, 10 mismatch samples (%) | at most 3 | 0.18 to 39.8 | | | missed, pending |
| Wake code error (LSB) | at most 1 | 0 | 0 | 0 | met |
| Wake ready time (us) | at most 10 | 8.09 | 8.29 | 7.81 | met |
| Power-down current (uA) | at most 1 at ff_hot | 0.0018 | 0.0001 | 0.055 | met |
| Active VDDA current (mA) | at most 0.6 at tt | 0.385 | 0.380 | 0.389 | met |
| Model agreement, controller bench, reset test, flow | | | | | not built yet, pending |

Codes at tt for 1.0, 4.4, 7.8, 11.2, 14.6 and 18.0 pC are 17, 59, 102, 144, 186 and 228 (Cd 40 pF),
and the empty window reads 4 (the 3 LSB pedestal and offsets). At ss_cold 18 pC reads 239, below the
255 where OVERFLOW begins.

## Bench run times

One ngspice run is one thread. The times are ngspice's analysis times at tt from a whole
`signoff run` on this machine with six runs sharing eight cores, so an idle machine is faster.

| Bench | Runs in a sign-off | Time of one run at tt |
|---|---|---|
| ac, noise, loop_ccii, loop_peak | 6, 3, 6, 3 (ac: and 16 mismatch samples) | under 1 s |
| channel | 6 | 373 s |
| cdshift | 3 | 142 s |
| inject | 6, and 10 mismatch samples | 114 s |
| wake | 3 | 275 s |
| power | 3 | 71 s |
| controller_cosim | 1 | 38 s |

The whole sign-off took 24 minutes of wall time in that run.

## Use

```
make test        # netlists the schematics, draws the front end, builds the controller, runs the tests
make demo        # runs the channel bench at the typical corner and prints its codes
make crossings   # the short benches, the channel and the inject bench at six crossings (doc/crossings.md)
make layout-png  # renders doc/frontend_layout.png from the drawn front end
```

The sign-off tool `signoff` is needed as well: CI runs `signoff run` on signoff/frontend.toml and
signoff/iceslope.toml after `make test`, and only a run whose last line reads SIGNOFF PASS is
signed off. A run that ends SIGNOFF OPEN has failed only on the items listed in
`signoff/pending`. The build needs ngspice 45 with d_cosim and Icarus (ivlng), xschem, Magic,
KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog, Python 3 with pytest, and the IHP
SG13G2 PDK under `PDK_ROOT`.

## Repository

| Path | Contents |
|---|---|
| `cells/` | device list of each leaf cell, one device a line with the reason for its size |
| `xschem/` | the leaf cells as xschem schematics, typed out from `cells/` by `tools/sch_from_cir.py` |
| `layout/frontend.tcl` | the front end drawn with the kit's Magic generators and routed by hand; `layout/extblock.py` adds EXTBlock over the rppd bodies |
| `spice/iceslope_afe.spice` | the analog front end above the leaf cells, hand-written |
| `rtl/iceslope_ctrl.sv` | the conversion controller |
| `benches/` | ngspice benches of the specification's rows, and block benches in `benches/blocks/` |
| `tools/codes.py` | LSB, INL and conversion count from the codes of the channel bench |
| `tools/rules.py` | LU.b and the wide-metal spacing rules measured on the drawn front end |
| `tools/crossings.py`, `tools/crossings_report.py` | the crossing configuration and the report written from its logs |
| `tools/layout_png.py` | renders the drawn front end to a PNG |
| `tests/` | unit tests, GDS and deck cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | block ports and sequence, design review, design failures, crossings, layout picture |
