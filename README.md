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
VDDD --[ ctrlpower ]-- VDDC of iceslope_ctrl, cut in PD, with its outputs clamped low
```

## Results

The figures below come from `.ci/run` on a clean clone of commit ffcc396 (2026-12-26, 50 minutes 7
seconds of wall time and 331.1 CPU-minutes on this 8-core machine, empty HOME, shared beside it).
The front end, the peak detector, the rundown source and the comparator are their drawn layouts
with extracted capacitance (parasitics "c"), and bias, the level shifters and ctrlpower are their
schematics, at the three corners of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs
passives) and ff_hot (3.6 V, 85 C, bcs passives). The controller rows come from the kit-cell
netlist of the synthesised controller (leakage and supply switch), from Icarus (controller bench
and reset test) and from the routed flow. Where two figures stand they are Cd 2 / 40 pF.

Every configuration ended SIGNOFF PASS: signoff/iceslope.toml (47 of 47 spec items, 3 of 3
planted faults caught), and the four drawn blocks, each with DRC, LVS, the rule script and its
own row: signoff/frontend.toml (its planted layout fault caught), signoff/peakhold.toml,
signoff/rundown.toml (its planted layout fault caught) and signoff/comparator.toml.
`signoff/pending` holds no row.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Transimpedance at 1 kHz (dBohm) | 88.3 to 92.3 | 91.0 | 91.8 | 90.2 | met |
| Transimpedance, 16 mismatch samples (dBohm) | 88.3 to 92.3 | 90.9 to 91.1 | | | met |
| Transimpedance, 8 mismatch samples at ff_hot (dBohm), and its sigma (dB) | 88.3 to 92.3; at most 0.1 | | | 90.1 to 90.3; 0.051 | met (project rows) |
| Output noise change, Cd 2 to 40 pF (%) | at most 10 (stretch 5) | 0.036 | 0.036 | 0.039 | met |
| X follower phase margin (deg) | at least 45 | 66.7 / 59.6 | 76.5 / 67.1 | 57.0 / 53.0 | met |
| LSB from six conversions (fC) | 74.2 to 82.0 at tt | 78.0 | 74.9 | 82.5 | met at tt; ff_hot is over 82 in the stretch row that reads every corner |
| LSB at tt within 1 % of 78.1 fC | 77.32 to 78.88 | 78.0 | | | met (project row) |
| Conversions ending in range and rising | 6 | 6 | 6 | 6 | met |
| Codes of 1.0 to 18.0 pC, and of an empty window | | 17 to 235, 4 | 18 to 245, 5 | 16 to 222, 4 | printed |
| INL over six charges (LSB) | at most 1.5 | 0.47 | 0.69 | 0.45 | met |
| Full-scale code shift, Cd 2 to 40 pF (LSB) | at most 2 | 0 | 0 | 0 | met |
| Peak detector phase margin (deg) | at least 45 | 52.3 | 52.5 | 53.9 | met |
| Test injection error against the drawn Cinj (%) | at most 3 | 0.37 / 0.41 | 0.94 / 0.98 | 0.68 / 0.65 | met |
| Test injection error, 10 mismatch samples (%) | at most 3 | 0.20 to 1.12 | | | met |
| Wake code error (LSB) | at most 1 | 0 | 0 | 0 | met |
| Wake ready time (us) | at most 10 | 8.21 | 8.43 | 7.95 | met |
| Power-down current (uA) | at most 1 at ff_hot | 0.0042 | 0.0031 | 0.035 | met, the controller included |
| Active VDDA current (mA) | at most 0.6 at tt | 0.467 | 0.456 | 0.475 | met |
| Rundown current against a tenth of IBIAS (%) | -3 to 3 | 0.34 | 0.64 | 0.33 | met |
| Z null phase margin (deg) | at least 45 | 59.9 | 60.6 | 59.3 | met |
| Z null phase margin, 8 mismatch samples (deg) | at least 45 | 59.5 to 60.2 | | | met |
| Z residual at TRACK and HOLD (nA) | at most 30 | 14.7 | 11.9 | 17.7 | met |
| Z residual, 8 mismatch samples (nA) | at most 30 | 13.0 to 17.1 | | | met |
| Z residual, first window after wake (nA) | at most 30 | 14.7 | 13.4 | 17.7 | met |
| Z residual 7.8 us after the hold (nA) | at most 30 at ff_hot | | | 17.7 | met |
| Channel range, 8 mismatch samples: empty / 1 pC / 18 pC | 0 to 6 / above 0 / no OVERFLOW | 3 to 5 / 12 to 14 LSB above / none | | | met |
| Model against transistors, six charges (LSB) | at most 2 at tt | 2 | | | met, at the limit |
| Model LSB (fC) and empty code (LSB) | 74.2 to 82.0, 0 to 6 | 78.1, 4 | | | met |
| Model against transistors, 7.8 pC in 50 ns and in 1 us (LSB) | at most 2 at tt | 1 | | | met (project row) |
| Controller bench failures, reset unknowns | 0, 0 | 0, 0 | | | met (Icarus) |
| Controller setup and hold slack (ns), route violations | at least 0, 0 | 12.65, 0.130, 0 | | | met (slow and fast kit corners) |
| Controller leakage behind its switch, PD, CLK low (nA) | at most 500 | 0.55 | 0.042 | 17.5 | met |
| Controller supply droop at 50 MHz (mV) | at most 50 | 25.7 | 21.1 | 39.0 | met |
| Controller supply at its release (% of VDDD) | at least 90 | 97.0 | 92.5 | 98.3 | met |
| Controller release after PD falls (ns) | at most 20 | 7.2 | 10.3 | 6.2 | met |

The drawn blocks' own rows, on each block alone with its extracted layout:

| Block row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Front end transimpedance at 1 kHz (dBohm) | 88.3 to 92.3 | 91.0 | 91.8 | 90.2 |
| Peak detector, held level against a 0.4 V step (mV) | -3 to 3 | -0.85 | -0.80 | -0.21 |
| Peak detector, droop over 5 us of hold (mV) | -1 to 1 | -0.004 | -0.002 | 0.015 |
| Rundown current against IBIAS/10, worst of VREF - 0.05 to + 0.85 V (%) | -1 to 1 | 0.35 | 0.65 | 0.34 |
| Comparator delay on the 146 mV/us ramp (ns) | at most 40 | 27.3 | 26.6 | 28.0 |

The model agreement row reads 2 LSB, its limit: the transistor codes stand 1 to 2 LSB above the
model's from 1 pC up while the empty window agrees (4 and 4). Its cause has not been separated.
With the LSB centred on 78.1 fC, 255 counts end at 19.5 pC at tt and 18.7 pC at ss_cold (model
sweep, doc/datasheet.md, run before the Z copy was widened and not run again), so 20 pC
overflows there.

### Sign-off time

The clean-clone run of ffcc396 printed "CI time: 50 min 7 s, 331.1 CPU-minutes": under the
60-minute budget and over the 250 CPU-minutes. It spent 322 minutes of single-thread ngspice runs
in the sign-off of signoff/iceslope.toml (the span of each run folder's file times, `python3
tools/run_times.py`), and every run finished inside its bench's limit, but the channel (15.9 of
30 minutes) and the model (18.1 of 25) ran over half of it. Most of the rise from the 187
CPU-minutes of the run of ac0b226 is this machine: the inject deck of the design before the Z
copy was widened took 169 s here beside the new one's 190 s (two runs side by side on the idle
machine), against about 84 s a run in that CI run. The new copy adds 50 one-micron fingers to the
front end (425 MOS devices in the extracted channel against 363), which costs about 12 % of a
front-end run. The planted faults took 307 s, and the four block configurations about a minute
and a half together.

| Bench | Runs | Longest run (min) | Sum (min) | Limit (min) |
|---|---|---|---|---|
| channel | 6 | 15.9 | 92.7 | 30 |
| channel_range | 8 | 7.0 | 52.6 | 15 |
| inject | 16 | 3.4 | 42.4 | 15 |
| wake | 3 | 10.3 | 28.3 | 30 |
| cdshift | 3 | 7.9 | 20.9 | 25 |
| controller_supply | 3 | 6.2 | 18.3 | 15 |
| model | 1 | 18.1 | 18.1 | 25 |
| power | 3 | 5.2 | 15.1 | 20 |
| null_hold | 11 | 1.2 | 10.8 | 30 |
| ac | 33 | 0.3 | 6.3 | 30 |
| collection, model_parameters, flow, controller_cosim | 1 each | 3.6, 4.1, 3.0, 1.6 | 12.3 | 15, 10, 15, 30 |
| the other eight benches | 33 | 0.6 | 4.7 | 30 |

The controller testbench (`make rtl-test`) prints 67 passed, 0 failed and 1 listed miss: the case
"START held across PD release is ignored" fails since PD clears the START synchroniser, and it
stays listed beside the check that such a START starts the wake window.

## Use

```
make test        # netlists the schematics, draws the analog blocks, builds the controller, runs the tests
make demo        # runs the channel bench at the typical corner and prints its codes
make crossings   # the short benches, the channel and the inject bench at six crossings (doc/crossings.md)
make layout      # draws every block of layout/ in Magic into build/layout/NAME.gds
make layout-png  # renders doc/NAME_layout.png from each drawn block
make node-caps   # wiring capacitance of each drawn block's sensitive nodes (doc/blocks.md)
make logic       # the controller bench around the channel model, and the reset test, in Icarus
make sweep       # the model over 2,001 charges at tt, ss_cold and ff_hot: DNL, INL, missing codes
make plots       # the datasheet's plots in doc/plots, from bench output (needs matplotlib)
make collection  # conversion gain against collection time from the model (doc/plots/collection.png)
```

The datasheet is doc/datasheet.md. Its electrical table is written by `tools/datasheet_table.py`
from the spec/values.csv files of a sign-off run.

The sign-off tool `signoff` is needed as well: CI runs `signoff run` on every configuration in
signoff/ after `make test` (the four drawn blocks, each on its own, and the channel in
signoff/iceslope.toml), and only a run whose last line reads SIGNOFF PASS is
signed off. A run that ends SIGNOFF OPEN has failed only on the items listed in
`signoff/pending`. The build needs ngspice 45 with d_cosim and Icarus (ivlng), xschem, Magic,
KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog, Python 3 with pytest and PyYAML,
OpenROAD-flow-scripts under `FLOW_HOME` with its OpenROAD and Yosys (read_slang), and the IHP
SG13G2 PDK under `PDK_ROOT`. `make plots` also needs matplotlib.

## Repository

| Path | Contents |
|---|---|
| `cells/` | device list of each leaf cell, one device a line with the reason for its size |
| `xschem/` | the leaf cells as xschem schematics, typed out from `cells/` by `tools/sch_from_cir.py` |
| `layout/` | one Magic Tcl script a drawn block (frontend, peakhold, rundown, comparator) placing the kit's generators and routed by hand, with `draw.tcl` for the drawing primitives; `layout/extblock.py` adds EXTBlock over the rppd bodies |
| `spice/iceslope_afe.spice` | the analog front end above the leaf cells, hand-written |
| `rtl/iceslope_ctrl.sv` | the conversion controller |
| `model/iceslope_channel.sv` | the real-number model of the analog channel, with parameters from block runs |
| `flow/` | the controller through the kit's stock OpenROAD flow (`flow/run.sh`) |
| `benches/` | ngspice benches of the specification's rows, block benches in `benches/blocks/`, the model's block decks and Icarus bench in `benches/model/`, the controller bench in `benches/logic/` |
| `tools/codes.py` | LSB, INL and conversion count from the codes of the channel bench |
| `tools/rules.py` | LU.b and the wide-metal spacing rules measured on each drawn block |
| `tools/node_caps.py` | the wiring capacitance of named nets in an extracted netlist |
| `tools/crossings.py`, `tools/crossings_report.py` | the crossing configuration and the report written from its logs |
| `tools/layout_png.py` | renders a drawn block to a PNG |
| `tools/model_bench.py`, `tools/sweep.py` | the model bench (block runs, model, transistor channel) and the linearity sweep |
| `tools/plots.py`, `tools/datasheet_table.py` | the datasheet's plots and electrical table |
| `tools/collection.py` | the model's conversion gain against collection time, its plot, and the collection bench's check |
| `tools/power_bench.py` | the power bench: the channel's window and the kit-cell controller held in power-down |
| `tools/run_times.py` | the wall time of each run of a sign-off, from its run folders, against the bench's limit |
| `tests/` | unit tests, GDS and deck cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | datasheet and its plots, block ports and sequence, design review, design failures, crossings, layout picture |
