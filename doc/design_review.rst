Design review findings
======================

The channel plan was reviewed before any circuit existed. The reviewers had only the
requirements and the plan, and each finding below comes with the case that fails. The
plan was changed for every one of them, and no limit was eased. A second reading of the
plan added three cases (S1 to S3), which were then run against the first-cut circuits.

The last column names the bench or row that covers the finding and the run that showed
it. Rows that are still unmet stand in ``signoff/pending`` with their best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Test injection of 2 pC decays on Rf during every lag before the hold, losing 4 to 8 %
       against the 3 % limit; peak detector offset and pedestal add more.
     - fails a row
     - TEST opens Rf at its VREF end, so Z holds Q/Cf. The figure is the held level minus
       that of an identical TEST window without the step. The Z reset and Rf open at ARM and
       close again at HOLD.
     - inject bench, both Cd, every corner; 10 mismatch samples (row inject_error_mismatch)
   * - R2
     - An ideal 10 uA IBIAS source keeps forcing current into a junction once PD cuts the
       diode, or cancels against VDDA in a signed sum.
     - fails or falsely passes a row
     - The bench feeds IBIAS from a kit PMOS mirror on its own supply, which stops at its
       rail. The figure sums the magnitudes of the VDDA, VDDD and IBIAS currents.
     - power bench at ff_hot (row pd_current)
   * - R3
     - The controller's clock and leakage in power-down are invisible to ngspice, because
       d_cosim draws no supply current.
     - row blind
     - CLK is held low in PD, PD enters SLEEP asynchronously, and the controller share is
       0.5 uA. The synthesised controller on kit cells is simulated in power-down with CLK low.
     - controller_leakage bench (rows controller_pd_leakage, controller_pd_leakage_every_corner),
       `signoff sim` on 1e46e2e: 1.39 uA at ff_hot, 28 nA at tt, 1.8 nA at ss_cold, so the case
       held. The ctrlpower cell now cuts the controller's supply in PD and clamps its outputs
       low, as the architecture planned. The same bench on 0b48ea5 reads 17.5 nA at ff_hot,
       0.55 nA at tt and 0.042 nA at ss_cold. The power bench adds the kit-cell controller,
       held in power-down behind ctrlpower in a run of its own, to pd_current. In the CI run of afc67ec
       it reads 0.033 uA at ff_hot, 3.0 nA of it the controller's. The controller_supply
       bench holds the switch's wake and droop at every corner.
   * - R4
     - 18 pC at ss_cold with every offset at its sub-budget reaches 255 and overflows.
     - fails a row
     - One offset table: pedestal 3 LSB, Z rest level, peak detector offset and comparator
       residual within 1 LSB each, comparator delay at most 40 ns, fixed latency taken off
       in the controller, rundown current within 1 %.
     - channel and cdshift benches at ss_cold; the channel bench prints the zero-charge code
   * - R5
     - An uncascoded X output against a cascoded Z copy gives a current gain near 0.94.
     - fails a row
     - The X output and the Z copy are cascoded alike.
     - channel bench at tt (row conversion_gain_typical); ac bench
   * - R6
     - Rounding of six integer codes alone leaves up to 0.82 LSB of INL.
     - fails a row
     - The analog INL budget is 0.65 LSB.
     - channel bench, every corner, both Cd (row inl)
   * - R7
     - The X follower at 7.6 mS with Cd = 2 pF and no fixed capacitance needs a 1 GHz gate
       pole and about 570 uA.
     - fails a row
     - Cx of about 10 pF at X narrows the load to 12 to 50 pF.
     - loop_ccii at both Cd, every corner; power bench
   * - R8
     - 30 nV/rtHz of follower noise at Cd = 40 pF changes the output noise by 16 to 18 %.
     - fails a row
     - Follower input noise at most 10 nV/rtHz from 10 to 100 kHz, with Cx counted.
     - noise bench, every corner
   * - R9
     - HOLDC floats in PD, drifts to a rail, and ARM then dumps charge into Z.
     - specification's intent
     - HOLDC is reset to VREF in SLEEP and in every CLAMP phase. The wake bench starts with
       HOLDC at VDDA and at VSS.
     - wake bench, both starting levels, every corner
   * - R10
     - lvlup at sf, -20 C, VDDD 1.08 V and VDDA 3.6 V may not flip.
     - risk
     - lvlup sized there with a pull-down margin of 2.
     - shifters bench at the three corners, and one plain ngspice run outside CI at sf, -20 C,
       VDDD 1.08 V and VDDA 3.6 V: margin 2.54, delay 1.97 ns
   * - R11
     - The bias settled too late for the clamp timing of the wake timeline.
     - risk
     - Bias within 1 % by 0.4 us, X clamp opens at 0.5 us, Z and HOLDC resets at 0.8 us.
     - wake bench, every corner
   * - R12
     - HOLDC and pulse slope ranges at ff_hot exceed the ranges given, and CMP in PD, START
       at PD release and the INJ rest level were undefined.
     - risk
     - Ranges are given from VREF, slopes up to 3 mV/ns, INJ rests at VREF + 0.5 V, CMP is
       low in PD and START is ignored while PD is high.
     - channel at ff_hot; inject bench
   * - R13
     - The planned runs take about 100 CPU minutes a landing.
     - risk
     - CPU time is measured at the first landing.
     - bench times in the README
   * - S1
     - The Z rest current (copy less sink) cannot be matched to 80 nA by area, so untrimmed
       parts carry offsets of several LSB, and in TEST windows Z drifts on Cf while Rf is open.
     - fails mismatch rows
     - Measured on the first cut: 1.2 uA sigma over 16 samples at tt (40 mV at Z). The Z
       output is now parted from Z while ZRESET is high, and a null amplifier sets a held
       trim sink until no current is left (see the review of the Z null below).
     - null_hold and null_wake benches (rows null_residual, null_residual_corners,
       null_held_window, null_wake_residual); inject bench over 10 mismatch samples (row
       inject_error_mismatch); channel_range over 8 mismatch samples
   * - S2
     - A fast INJ edge makes the peak detector overshoot, and the overshoot is held.
     - fails a row on a tester
     - 50 kohm of rppd in series with Cinj, so the tester edge reaches Z at about 1 mV/ns.
     - inject bench with a 1 ns INJ edge, both Cd, every corner (rows inject_error and
       inject_fast_edge)
   * - S3
     - One CLAMP line cannot drive the X clamp, the Z reset and the HOLDC reset as the
       sequence needs, and erases the held test peak.
     - fails the sequence
     - Separate XCLAMP, ZRESET, HRESET and RFOPEN lines with a level in every state, the
       clamps active low so that a controller in reset closes them all.
     - controller_cosim bench, TEST window (row test_window_sequence); controller testbench
       in Icarus (make rtl-test); inject bench

Review of the first cut
-----------------------

The first cut was read after its landing: the cell netlists, the benches, the controller, the
waveforms of the channel bench at tt, a clean-clone CI run, and the short benches with the
channel and inject benches at five crossings. Seven cases needed work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Both loop benches took the phase at crossover without wrapping it, and loop_ccii
       printed 408.5 degrees at ff, 3.6 V, -20 C, so a loop with no margin could pass.
     - The phase is wrapped before the margin in both loop benches (benches/phase_margin.inc).
     - tests/test_phase_margin.py: a two-pole loop of 65.6 degrees reads the same from a phase
       that starts at 0 and one shifted by 360 degrees; loop benches at every corner and
       crossing (doc/crossings.md)
   * - C2
     - inject_error read 2.998 % at tt and 3.15 % at a crossing, all of it systematic.
     - Centred by design against the drawn Cinj (V8).
     - inject bench against the drawn Cinj, every corner and 10 mismatch samples (V8)
   * - C3
     - The Z rest current (S1) moved the empty-window code by 13 LSB sigma, so 1 pC could read
       zero and 18 pC overflow at ss_cold.
     - The Z null (S1). The channel_range bench holds the empty, 1.0 pC and 18.0 pC windows.
     - channel_range over 8 mismatch samples at tt (rows range_zero_code, range_low_charge,
       range_full_scale, range_windows_ready): CI run of c8ba391: empty window 3 to 5, 1 pC 11 to 13 LSB above it, no OVERFLOW at 18 pC
   * - C4
     - The rundown current spreads by 1.9 % sigma, mostly from the bias diode, which brings
       18 pC at ss_cold near OVERFLOW at -3 sigma.
     - The range was checked with the spread in place. 18 pC stays below OVERFLOW over the
       8 samples at tt and at ss_cold, so the reference was not widened.
     - channel_range over 8 samples at tt in CI, and once at ss_cold outside CI (empty window 4 to 6, 1 pC 17 to 19, 18 pC 230 to 243 and no OVERFLOW over 8 samples at ss_cold, from signoff sim channel_range on the extracted front end of commit d149655, before the null amplifier shut-off was added)
   * - C5
     - Magic's cap_cmim generator draws at most 30 um a side, so the 36.5 um units would have
       been drawn a third low.
     - Every cmim unit of the front end is 25.77 um (1 pF); Cf and Cinj come from one unit.
     - LVS of the drawn front end in signoff/frontend.toml
   * - C6
     - The output noise from 1 to 100 kHz is 216 uV rms, set by the Z current sources, and
       a user will ask for it.
     - The figure goes into the datasheet with its contributors (next step).
     - noise bench; the datasheet is pending
   * - C7
     - CI took 27.5 minutes, close to its 30-minute aim before layout, model and flow.
     - New benches are short; the crossings and the ss_cold mismatch run are make targets
       or hand runs whose results are recorded.
     - the CI run of this landing (36 minutes for the clean-clone CI run of c8ba391)

Review of the Z null
--------------------

Before the null was designed in full, one reviewer read the specification, the plan and a
description of the null, and reported only what it could show with a case. Z1 to Z4 are its
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - Z1
     - The 23 Mohm leak that gave the held trim gate a DC level drew it towards the replica in
       a window. With the mismatch gap across it the residual reached 358 nA by the end of
       RUNDOWN at ss_cold (+3.6 uA case).
     - The leak is gone. TRIM has no DC path, the null runs through IDLE as well, and decks
       that sit at TRACK levels from their operating point set TRIM with a DC servo.
     - null_hold over 8 mismatch samples at tt and at every corner (rows null_residual,
       null_residual_corners, null_held_window): CI run of c8ba391: 1.5, 12.2 and 2.7 nA at tt, ss_cold and ff_hot, 2.5 nA at the end of the latest RUNDOWN at ff_hot, and 0.75 to 53.2 nA over 8 samples (four over 30 nA, pending)
   * - Z2
     - The wake bench failed at ss_cold (operating point) and ff_hot (timestep too small near
       2.39 us), and frontend_op aborted in its wake channel.
     - ZOUT is joined to Z only in PD, the null slews from VSS with a preset to a replica
       while XCLAMP is high, and the wake bench converges at every corner.
     - wake bench at every corner (CI run of c8ba391: 0, 2 and 0 LSB at tt, ss_cold and ff_hot; 2 LSB is pending); null_wake (row null_wake_residual: 4.2, 55.7 and 2.7 nA, pending at ss_cold)
   * - Z3
     - The null loop margin moved from 48.7 to 56.5 degrees with the trimmed current.
     - A loop bench of its own breaks the loop at the trim gate (TRIM and TRIMFB are separate
       ports, tied above the front end); it runs at every corner and over 8 mismatch samples.
     - loop_null (rows null_phase_margin, null_phase_margin_mismatch): CI run of c8ba391: 56.1 to 56.5 degrees at the corners, 55.3 to 56.8 over 8 samples
   * - Z4
     - The PMOS half of the Z link dropped 23 mV near the top of the Z range, where the NMOS
       half is off, for a gain of 0.9898.
     - The PMOS half is 24 um in two fingers.
     - the channel's INL row; frontend_op was not run on the drawn front end (CI run of c8ba391: INL at most 0.48 LSB)

Cases of the model and controller step
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - M1
     - One peak detector offset cannot stand for both modes: an empty window holds 1.2 mV
       above Z (the charging device balances the ARM sink), while a tracked pulse stops 1.1 mV
       short of its peak. A model with one offset misplaces either the empty code or the slope.
     - The model has an ARM offset and a peak offset, both taken from the converter block run.
     - model bench at tt (row model_agreement): `signoff sim` on the model branch, model and
       transistor codes within 1 LSB over the six charges
   * - M2
     - The controller bench judged codes against a line whose lag correction was a rule of
       thumb, and read 1.6 LSB at 18 pC against its 1.5 LSB tolerance with the tt parameters.
     - The line steps the bench's pulse through the model's own front-end and peak detector
       equations.
     - logic bench (row controller_bench): `make logic` on 5f0c288, 0 failures of 91 checks;
       the planted full-scale fault gives 2 failures


Review of the controller supply switch
--------------------------------------

The ctrlpower cell, which cuts the controller's supply in PD as the architecture planned, was
read by one reviewer with the specification, the architecture and the first version of the
cell. The reviewer ran controller_leakage at ff_hot and ss_cold, controller_supply at ss_cold and
power at ff_hot, and small decks of its own. It did not run the wake, cdshift or channel benches
with the switch, PD in mid-window, or the routed controller netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - P1
     - VDDC carried 1.7 pF behind the 280 ohm switch, and fell 164 mV below VDDD at ss_cold
       at the clock edges (controller_supply bench on the first cell).
     - The switch is 300 um and VDDC has about 13 pF of MOS decoupling.
     - controller_supply (row controller_supply_droop), `signoff sim` on 0b48ea5: 28 mV at tt,
       23 mV at ss_cold, 41 mV at ff_hot
   * - P2
     - The rail sense trips at 47 to 58 % of VDDD, so the controller's clear was released by
       gate delay alone. At ss_cold it reached the flops 0.12 ns before the first CLK edge,
       and the low state bit missed that edge.
     - A slow stage after the sense holds PDC until VDDC has finished its ramp. An edge close
       to the release still only delays IDLE by one clock, because every other flop already
       holds its reset value in SLEEP, as the RTL notes at its reset.
     - controller_supply (rows controller_wake_supply and controller_wake_time), `signoff sim`
       on 0b48ea5: PDC falls at 97 % of VDDD after 7.2 ns at tt, at 93 % after 10.3 ns at
       ss_cold and at 98 % after 6.2 ns at ff_hot
   * - P3
     - No row read the controller_supply bench, so neither the wake nor the droop was judged.
     - Three rows on its figures at every corner, with the bench cut to 20 clocks.
     - controller_supply rows in the CI run
   * - P4
     - The power bench with a kit-cell copy of the controller took 15 minutes at ff_hot
       against its 10-minute limit, and did not finish in 30 minutes at ss_cold.
     - The kit-cell controller is held in power-down in a run of its own beside the channel's
       window, and the power bench adds its current to pd_current.
     - power bench at every corner, about 3 minutes a corner in the CI run of afc67ec
   * - P5
     - A START held high across the PD release now starts a window, while the datasheet said
       START is ignored while PD is high.
     - The datasheet states the wake behaviour. The testbench keeps the old case as a listed
       miss beside a check of the new behaviour.
     - `make rtl-test`: 67 passed, 0 failed, 1 listed miss

Review of the built channel
---------------------------

Once the specification was met with the front end drawn (d2049ad), one reviewer read the cell
netlists, the extracted front end's capacitances, the layout picture, the benches, the pending
list and a clean-clone CI run, and ran the ac bench on the schematic and the extracted netlist,
the inject deck with other solver settings and a set of other channel windows at tt. V1 to V7
are its cases; V4 and V5 were answered when the converter was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - V1
     - The null amplifier sensed ZOUT through the whole window, and 9 fF of wiring carried its
       output onto the held trim gate: the extracted transimpedance at 1 kHz was 0.8 dB under
       the schematic at tt (89.53 against 90.34 dBohm) and spread with sigma 0.31 dB over 8
       samples at ff_hot.
     - The amplifier's input is parked on VREF while ZRESET is low, and NULLOUT and its sense
       node are short straps in the null row, away from TRIM and TRIMCAP. The injection centring
       unit was set again for the charge the amplifier no longer takes (V8 removed it). The ac
       deck starts Z at VREF and selects Sparse, since KLU settles its servo 0.5 V low (Design
       failures, Channel).
     - ac at every corner (`signoff sim`, extracted): 90.337, 91.100 and 89.524 dBohm at tt,
       ss_cold and ff_hot against 90.342, 91.105 and 89.529 on the schematic; rows
       transimpedance_1k_mismatch_ff_hot and transimpedance_1k_sigma_ff_hot over 8 samples at
       ff_hot: 89.45 to 89.58 dBohm, sigma 0.041 dB; the six crossings 89.37 to 91.26 dBohm
       (doc/crossings.md, Repairs of the built channel); inject at the crossings 0.11 to 0.92 %;
       LSB at tt 80.68 fC. CI of db3e3f0: 90.3, 91.1 and 89.5 dBohm; 89.5 to 89.6 over the 8
       samples at ff_hot, sigma 0.041 dB; inject 0.09 to 0.75 % at the corners, 0.10 to
       1.59 % over 10 samples; LSB 80.7 fC at tt.
   * - V2
     - A clean-clone CI of d2049ad took 97 minutes and 692 CPU-minutes on an idle 8-core
       machine and failed on time-outs alone (channel at ss_cold, wake at ss_cold, the model).
     - Channel windows sized by their charge, START to START (4.2 to 9.0 us in place of 10 us);
       the stretch gain row on the Cd runs in place of three extra channels; the inject deck
       one window and a step (tran 8.6 us in place of 22 us); shorter range, Cd-shift and wake
       decks; KLU chosen by the channel decks alone (under it peak_lag ran over ten times
       longer and the ac and loop decks lost their operating points). `.ci/run` prints its own
       time. The model bench still runs a channel of its own beside its block runs: a command
       cannot read another run's folder.
     - Clean-clone `.ci/run` of db3e3f0 on this 8-core machine: 26 minutes 13 seconds, both
       configurations SIGNOFF PASS, 177 minutes of single-thread runs in the channel's
       sign-off, every run under half its limit (longest: the model 8.7 of 25 minutes, the
       channel 8.3 of 30; README, Sign-off time). Its CPU line read 0.0 because `times` ran
       in a pipe; with that fixed, the clean-clone run of 7e9279f printed 24 minutes 37 seconds
       and 169.6 CPU-minutes, both configurations SIGNOFF PASS.
   * - V3
     - wake_code_error read 1 LSB at ss_cold, its limit, and a wake after another sleep read 2.
     - Separating runs at ss_cold (Design failures, Null at wake, given time): TRIM forced to
       the settled level gave 0 LSB, a clock-shifted release still 1 LSB, so the null was
       still settling at ZRESET. The controller now gives the null 0.8 us alone (CLAMP 65
       cycles, ARM 25, TRACK still at 1.8 us). The wake bench compares a waking channel with
       one that stayed awake in one run.
     - wake at tt, ss_cold and ff_hot (`signoff sim`): 0 LSB each; the six crossings: 0 LSB;
       a 5 us sleep with HOLDC from VSS at ss_cold: 0 LSB (1 LSB with the old controller);
       null_wake 10.7 to 19.7 nA at the corners and crossings, so null_wake_residual left
       pending. CI of db3e3f0: wake_code_error 0 LSB at the three corners; null_wake_residual
       14.3, 12.2 and 17.4 nA; null_residual 11.2 to 15.2 nA over 8 samples, so that row left
       pending as well.
   * - V4
     - Chold is four 33.45 um cmim units, above the 30 um that Magic's generator draws.
     - Chold is six 1 pF units (25.77 um) and a centring unit XCHC in a 5 x 5 array with
       shorted dummies all round (layout/peakhold.tcl, one side variable beside the cell's).
       With the drawn converter in the channel, XCHC of 24.8 um read 77.93 fC at tt (the
       comparator still a schematic), so it was 24.5 um, and V8 resized it.
     - LVS of the drawn peak detector (signoff/peakhold.toml, SIGNOFF PASS at 4778236);
       channel at tt with the three blocks extracted (`signoff sim`, c0df07b): 77.98 fC at
       Cd 2 and 40 pF, 0.15 % under 78.1. Clean-clone CI of 48e0fed: conversion_gain_typical
       and the project row conversion_gain_centred 77.98 fC at both Cd; channel_range over 8
       samples at tt, empty windows 4 to 5 and 18 pC with no OVERFLOW; the planted
       hold_capacitor_short (a unit dropped from cell and layout alike, so LVS matches) caught
       by model_lsb; signoff/peakhold.toml SIGNOFF PASS.
   * - V5
     - The front end's routing puts 190 to 450 fF on its high-impedance nodes.
     - The converter blocks are drawn with local routing: multi-finger generator devices with
       shared strips and short straps, no tracks (doc/blocks.md, Drawn blocks). The first
       peak detector still put 20.2 fF on GATE, whose pole sets the loop at a small charging
       current: loop_peak fell to 47.9 degrees at tt and 45.1 at the crossing ss_hot_low. With
       the mirror's GATE drains together in the middle and the GATE devices right under them,
       GATE carries 9.0 fF. The front end is redrawn that way later.
     - `make node-caps` at 4778236: HOLDC 89.3, GATE 9.0, DIN 11.4, DFB 11.5, STEER 1.0, comparator
       IN 18.6, LOAD 13.8, STAGE1 5.2 fF; loop_peak (`signoff sim`) 54.2, 54.4 and 55.8 degrees at
       tt, ss_cold and ff_hot, 51.4 at ss_hot_low and 52.6 at sf_cold_high; areas 29,984,
       198 and 1,226 um2. Clean-clone CI of 48e0fed: peakhold_phase_margin 54.2, 54.4 and
       55.8 degrees; every configuration SIGNOFF PASS.
   * - V6
     - loop_peak's operating point fell back to a transient one at tt and ss_cold, from a loop
       biased 0.4 to 0.55 V low.
     - A start for every node of the peak detector, the comparator's main nodes, the rundown's
       top and the bias lines (Design failures, Peakhold).
     - loop_peak at every corner (`signoff sim`): Newton converges; 51.6, 52.0 and 52.9 degrees
       at tt, ss_cold and ff_hot; the six crossings 49.1 to 58.1 degrees (doc/crossings.md,
       loop_peak). CI of db3e3f0: 51.6, 52.0 and 52.9 degrees.
   * - V7
     - The datasheet gave no conversion gain for collection times other than 400 ns.
     - The model takes a pulse width; the datasheet's curve of conversion gain against
       collection time from 50 ns to 1 us comes from it (`make collection`), with two
       transistor windows of the collection bench beside it.
     - collection bench and row collection_model_agreement at tt: CI of db3e3f0, 73 and 123
       against the model's 72 and 122 (1 LSB); the datasheet's curve and points from the run
       on 3a42f40 (Collection time).
   * - V8
     - Held test peak 6.5 to 7.3 % low against the drawn Cinj.
     - Z reset and Rf open at ARM; Z copy 26 fingers against 24; Cinj two units.
     - CI of ffcc396: 0.37 to 0.98 %, 10 samples 0.20 to 1.12 %.
