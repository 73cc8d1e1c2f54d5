# Design failures

## Controller and level shifters

**d_cosim file name.** A sim_args entry without the .vvp extension leaves Icarus with no file to
open. ngspice then only warns about mismatched port counts and runs on with every controller output
low. The include names the exact file, and each cosim deck measures a READY edge that other lines
use, so such a run is void.

**Shifter leakage.** The thin-oxide PMOS of the lvlup input inverter and the lvldn output inverter
at 0.13 um leaked about 4.4 nA per shifter at ff_hot, over 40 nA for the ten shifters of the
channel. At 0.26 um each shifter draws 1.1 nA.

**Code measure.** The .meas param of ngspice has no round(), so a code built from
round(v(codeN)/vddd) failed to measure. The bits are weighed with comparisons against vddd/2,
which a param evaluates to 0 or 1.

**State encoding.** Yosys recoded the eight states one-hot, which made 38 flops instead of 33.
The state register carries fsm_encoding "none" and keeps three flops, because every flop adds
leakage to the power-down current.

**Model line of the controller bench.** The controller bench judges each code against a line
built from the model's parameters. Its first line took the lags of the conveyor and the peak
detector off by a rule of thumb (1 LSB at 18 pC for 5 ns), and with the tt parameters of the
block runs (13.6 ns and 2.9 ns) it read 1.6 LSB above the model at 18 pC, against a tolerance of
1.5 LSB. The line now steps the bench's pulse through the model's front-end and peak detector
equations, and the codes sit 0.1 to 1.0 LSB below it, which is the truncation of the count.

**Controller leakage.** The synthesised controller (229 kit cells, 1.2 V thin-oxide devices)
drew 1.39 uA from VDDD at ff_hot in power-down with CLK low, against its 0.5 uA share of the
1 uA power-down budget (28 nA at tt, 1.8 nA at ss_cold, controller_leakage bench on 1e46e2e).
The flip-flops (33 dfrbpq_1, about 20 nA each) leaked half of it. A power bench with the kit-cell
controller clocked beside the channel stopped with 'timestep too small', and with CLK low it did
not finish in 10 minutes at ff_hot. The fix is the one the architecture plans: the ctrlpower cell
cuts the controller's supply (VDDC) from VDDD in PD with a thick-oxide PMOS switch and holds every
controller output low with an NMOS clamp, so the level shifter inputs never float. The controller
then leaks 17.5 nA at ff_hot behind the switch (controller_leakage bench, `signoff sim` on
0b48ea5). A kit-cell copy of the controller beside the d_cosim controller in the power bench
made the transient take 15 minutes at ff_hot and more than 30 minutes at ss_cold, because it
multiplies the device count by four while nothing in it moves. The power bench is now a command
that runs the channel's window with the d_cosim controller and, beside it, the kit-cell
controller held in power-down behind ctrlpower (an operating point), and adds the current that
the switch passes to the controller to pd_current.

**Flow time-out.** With the synchronisers cleared by PD, the flow took 5.6 minutes alone, most
of it in the detailed router, against the flow bench's 5 minutes. In the CI run of 2dd0ed6,
beside eight ngspice runs, the router had not finished after 15 minutes (the time-out with
sign-off's patience). The bench's limit is now 15 minutes.

**Controller supply droop.** The first switch (100 um) had about 180 ohm at tt and nothing but
100 fF of route on VDDC. Clocked at 50 MHz, each CLK edge drew 0.65 mA and pulled VDDC down by
120 mV at tt (190 mV over a wake window), below the kit's 1.08 V slow corner that the flow times.
The switch went to 300 um and VDDC got about 13 pF of MOS decoupling, which leaves a droop near
30 mV. The decoupling charges at wake, so the switch gate now falls over a few ns to keep the
inrush near 3 mA, and a trial with that soft start let PDC fall when VDDC was only at 60 % of
VDDD at tt, because the rail sense trips a PMOS threshold below VDDD. A slow stage after the sense
now holds PDC high until the ramp has finished (controller_supply bench).

## Frontend

**Gain node tied to the cascode gates.** The first cut returned the gain resistor to the same
replica diode that biased the pair cascodes. The signal current in that diode moved both cascode
gates, so the pair drain stayed high-impedance up to about 30 MHz and the X loop had 16 degrees of
phase margin at Cd 2 pF. The cascodes got their own diode, and the resistor later went away.

**Transconductance at ff_hot.** With a resistor setting the gain node, the follower transconductance
fell from 8.9 mS at tt to 6.9 mS at ff_hot (rppd at bcs, weak-inversion gm at 85 C), below 7.6 mS.
The gain node is now a diode mirrored four times into the driver, so the loop gain is a ratio of
currents and stays within 5% over the corners.

**Phase margin at Cd 2 pF.** The gain node, the gate node and the pair drain cost about 60 degrees at
100 MHz, which left 16 to 30 degrees with Cx at 10 pF. Cx went to 18 pF behind 110 ohm of rppd, whose
zero lifts the phase at the crossover, and 10 pF on the pair tail lets the slow mirror drop out
above 40 MHz. The margin is now 58 degrees or more from Cd 2 to 40 pF at every corner.

**Mirror flicker noise.** The 4 um by 0.5 um NMOS mirror under the pair gave 75 nV/rtHz at 10 kHz at X.
A 32 um by 4 um mirror brought it to 22 nV/rtHz at 10 kHz and 8.7 nV/rtHz at 100 kHz. The
10 nV/rtHz goal at 10 kHz is still missed, because the pair and the fast gain-node devices are
thick-oxide and flicker-limited there.

**Operating point in power-down.** The tail, the mirror and the pair cascode gate floated in PD, and
the operating point of a deck holding a powered-down copy failed gmin and source stepping. Each of
those nodes now has a PD switch to a rail.

**Z linearity at ss_cold.** With 0.5 um output cascodes the Z copy lost current to DIBL near the top
of the swing, and the incremental current gain at VREF + 0.85 V was 0.982. At 0.8 um it is 0.991.

**Z rest current under mismatch.** The copy less the sink current is 0.1 to 0.2 nA without mismatch,
but 16 mismatch samples of the ac bench at tt spread it from -2.9 to +0.9 uA (sigma 1.2 uA, 40 mV at
Z), mostly from the 24 um by 0.4 um output PMOS pair and the sinks. The 80 nA budget cannot be held
by device area at this speed, so the Z output is now nulled in every window while ZRESET is high.

The Z null went through four designs. The notes below are in the order they were met, and the
last ones describe the null as it now stands. Their figures come from `signoff sim` runs of the
null_hold, null_wake, loop_null, loop_ccii, ac and inject benches at the corners named, on the
schematic until the front end was drawn and on the extracted front end after that.

**Held trim gate without a DC path.** The trim gate floats while ZRESET is low, which is the
state of the ac, noise and loop benches. Their operating points failed gmin and source stepping
at ss_cold and fell back to a transient operating point, with VREF still charging its 100 nF. A
0.3 um by 800 um PMOS of about 140 Mohm first tied the gate to a replica of the trim device.

**Leak device on NBIAS.** The leak device first returned to NBIAS. Its long channel carried the
trim gate's swing onto the sink bias and, through the X loop, back to ZOUT, so the null loop held a
3 MHz limit cycle in TEST windows. The leak device was moved to its own 5 uA replica diode.

**ZOUT in power-down.** With ZOUT floating in PD, or pulled to VREF, dynamic gmin stepping failed
in decks that hold a powered-down copy beside active ones. ZOUT is now joined to Z (held at VREF)
by a small NMOS while PD is high.

**Amplifier swing on the held gate.** With one transmission gate from the null amplifier to the
trim gate, the amplifier output swung by 1.5 V whenever Z moved, and the gate's off capacitance put
0.5 mV on the held gate. The inject bench at tt went from 3.0 % to 3.55 %.

**Hold switch behind the shifter.** A transmission gate for the hold switch, sized so its channel
charges cancelled with ideal edges, moved the held gate by 1.4 mV behind the kit shifter, which
moves ZRESET_HB before ZRESET_H at release. A single NMOS hold switch with a half-size dummy on
ZRESET_HB now leaves 0.1 to 0.8 mV at hold.

**Leak droop under mismatch.** The design review found that the 23 Mohm leak to the replica
drew the held level towards the replica during a window. Mismatch puts the nulled level 55 mV
(sigma) away from the replica, so the residual grew to 358 nA by the end of RUNDOWN at ss_cold.
A second held node beside the trim gate (a bootstrap) reduced the leak's voltage, but the leak's
own 0.24 pF of channel shared charge after every null, and the per-window preset to the replica
left 20 to 89 nA over 8 mismatch samples at tt. The leak and the bootstrap were removed.

**No leak at all.** TRIM now has no DC path. The null runs through IDLE as well, so TRIM starts
every window from the last null and only junction leakage moves it (under 0.03 mV in a window).
The decks that sit at TRACK levels from their operating point (ac, noise, loop_ccii, frontend_ac
and two channels of frontend_op) set TRIM with a DC servo through a 1 GH choke, as the null would
leave it. Over 8 mismatch samples at tt the residual fell to 1.6 to 12.9 nA (schematic).

**Z copy gain under mismatch.** With the 0.4 um output pair the Z copy's current gain spread by
1.76 % sigma over 10 samples, and inject_error_mismatch read 0.21 to 4.10 % with one sample over
3 %. At 0.8 um the spread is 0.63 % and the samples read 0.004 to 1.67 %. The longer pair moved the
gate pole from 320 to 120 MHz, so the gate diode now matches an output device and carries 40 uA
from an eight-finger driver, which puts the pole near 200 MHz and keeps 54.6 degrees or more in
the X loop.

**Null at wake, stiff join.** A 0.5 um join from ZOUT to Z while XCLAMP was high let ZOUT move by
only 50 mV with the trim device off, so after PD the null amplifier was barely steered and TRIM
climbed at 0.5 V/us. The first window after wake read 104 to 488 nA (schematic). A 20 um long join
brought it to 2 to 17 nA on the schematic.

**Drawn ZOUT capacitance.** The drawn front end puts 236 fF of wiring on ZOUT, and the null loop
crossover fell from 26 to 33 MHz to 5 to 6 MHz, with 43.6 degrees at ff_hot. A wider pair at 20 uA
crossed at 14 MHz with 14 to 31 degrees, because Rz and the 140 fF on the trim nodes add a pole
near 37 MHz. The null now has a 4 pF hold (zero near 1.3 MHz) and a 4 um by 4 um pair at 20 uA,
which cross near 6 MHz.

**XCLAMP edge into the gain node.** On the drawn front end the null was still moving by 7 mV at
the end of CLAMP, because the XCLAMP edge kicked ZOUT to the rail. The clamp, reset and Rf lines
ran beside the gain, mirror and gate nodes in the routing channels, and a 20 um long join dumped
its channel charge onto ZOUT. The switching lines now run together at the top of each channel,
the join closes only in PD, and the X clamp is a 0.5 um by 8 um pair, so its offset current
(2.6 uA with a stiff clamp) no longer loads the null in IDLE.

**Null at wake, drawn.** Without the join after wake, the null amplifier alone slewed the 4 pF
hold at 1.6 V/us at ss_cold, because its tail had 55 mV left at 3.0 V, and the first window read
2.9 uA. A preset from the hold to a replica of the trim device while XCLAMP is high was tried at
three strengths on the extracted front end: 75 kohm gave 204 nA at ss_cold, 40 kohm 123 nA and
16 kohm 36.6 nA. With the larger Cx and the long null mirror below, the 16 kohm preset leaves
51.9 nA at ss_cold (1.0 nA at tt, 4.6 nA at ff_hot), so null_wake_residual stays open. The replica
sits 16 mV above the nulled level at ss_cold, and the hold capacitor, which the null reaches only
through Rz, is still 3.5 mV short when ZRESET falls, so the held gate follows it down after the
hold. The wake bench on the extracted front end reads 239 against a settled 237 at ss_cold
(wake_code_error 2 LSB, open) and 0 LSB at tt and ff_hot. Two more tries, on null_wake only,
made it worse: the X clamp opened 0.2 us earlier (242 nA, less preset time) and a replica at
4 uA a unit (84 nA). After the controller's supply switch was built, the wake bench reads 238
against 237 at ss_cold (wake_code_error 1 LSB, met with no margin, the CI run of afc67ec). The switch
releases the controller about 10 ns after PD there, which can move the window by one clock; no
run has separated that from other causes. null_wake_residual still reads 55.7 nA at ss_cold in
that run.

**Null at wake, given time.** The design review (V3) asked for the cause of the 1 LSB at ss_cold to
be separated. The wake bench now runs a waking channel beside one that stayed awake, each with
its own VREF pin, IBIAS and controller under one START and clock, and compares the two codes of
one run (the old bench ran two windows of a channel pair, 22.7 us). Runs with `signoff sim` at
ss_cold on copies of that deck, with the controller of the time (the null ran 15 cycles, 0.3 us,
alone after the X clamp opened): as built, 239 against 238, with the waking channel's TRIM 4.88 mV
below the awake one's and its held level 1.09 LSB high; with that TRIM forced to the awake
channel's through a switch from the end of its null to the end of HOLD, 238 against 238 and the
held level within 0.01 LSB; with the clock started 20 ns later, so both windows start on the same
edge, still 239 against 238 (TRIM 4.87 mV low). After a 5 us sleep with HOLDC starting at VSS, the
same controller read 239 against 238 (TRIM 4.56 mV low). So the null, not the release edge, is
the cause: after a wake it is still settling when ZRESET falls. The controller now holds ZRESET
for 65 cycles (1.3 us), so the null runs 0.8 us alone, and ARM takes 25 cycles (0.5 us) in place
of 50, which keeps TRACK at 1.8 us. The wake bench then reads 0 LSB at tt, ss_cold and ff_hot and
at the six crossings, with TRIM within 0.27 mV of the awake channel, and 0 LSB in the 5 us sleep
case. null_wake now reads 12.2 nA at ss_cold and 10.7 to 19.7 nA over the other corners and the
crossings, so its pending row is closed.

**X loop on the drawn front end.** The first extracted run read 23.3 to 44.3 degrees in
loop_ccii. The wiring adds about 200 fF to each of the gain, gate, mirror and pair drain nodes,
and the gain node alone then sits near 40 MHz. A larger Rx zero raised the crossover and lost
margin (33 degrees at 220 ohm). Cx is now 72 pF in 1 pF units, which gives 54.3 to 78.3 degrees.

**Second path round the null loop.** With Cx at 54 pF the null loop read -3.6 to 31 degrees on
the extracted netlist. ZOUT ran beside VBN, and 54 fF between them closed a path through the
sinks and the X loop. Removing only that capacitance in the extracted netlist restored 51.9
degrees, so ZOUT now runs beside VREF and PD_HB.

**Null residual over mismatch, drawn.** Once the null settled, the residual followed the null
amplifier offset through the Z output conductance (about 1.7 uS), and a 34 mV offset in one
sample left 56 nA. A 2 um by 8 um mirror gave 2.7 to 23.8 nA but only 44.3 degrees at ss_cold; a
6 pF hold with that mirror settled too slowly in CLAMP (up to 61.4 nA); a 3 um by 6 um mirror gave
47.7 to 51.3 degrees and 2.1 to 41.0 nA but loaded Z in the window (next note). The 2 um by 2 um
mirror stays, with 56 degrees and 5.5 to 56.2 nA over 8 samples (CI of 60e5356), so null_residual
stays open. The CI run of c8ba391, with the 224 fF centring unit, read 0.75 to 53.2 nA, four
samples over 30 nA.
With the null amplifier parked in the window (Amplifier parked in the window), null_hold read
0.41 to 23.2 nA over the 8 samples at tt, and with the null's longer time alone after a wake (Null
at wake, given time) 11.2 to 15.2 nA (sigma 1.3 nA against 7.3): the spread was partly a null
that had not finished. What is left is a systematic 14 nA at tt, the same in every sample, so
null_residual is closed.

**Amplifier swing in the window.** With ZRESET low the null amplifier still sees ZOUT (joined to
Z), so its output follows every Z excursion, and 10 fF of wiring from NULLOUT onto TRIM and the
hold pushes the held level with it. With a 3 um by 6 um mirror this loaded Z enough that the ac
bench read 87.8 dB at tt against 88.3 dB. Stopping the amplifier while ZRESET is low (its tail
pulled to VSS through an inverter of ZRESET_H, so after the hold switch opens) restored 89.5 to
91.1 dB, but the amplifier output stepped as it stopped and moved the held TRIM by about 2 mV,
and inject_error rose to 2.3 % at tt, 4.1 % at ff_hot and 3.5 % in one mismatch sample, since
a TEST window integrates that current on Cf with Rf open. The shut-off was removed and the mirror
is 2 um by 2 um again, which reads 88.9 to 90.1 dB. Separating NULLOUT from TRIM in the layout is
the open fix.

**Amplifier parked in the window.** The null amplifier's input now moves from ZOUT to VREF while
ZRESET is low, and NULLOUT and the new sense node are Metal5 straps in the null row, away from the
tracks beside TRIM and TRIMCAP. Because the null ends with ZOUT at VREF, the change-over moves the
input by no more than the amplifier offset. Before the change the extracted front end read 89.53 dB
at tt against 90.34 dB on the schematic, and 8 mismatch samples at ff_hot spread by 0.31 dB sigma.
After it, the ac bench reads 90.337 against 90.342 dB at tt, 91.100 against 91.105 dB at ss_cold
and 89.524 against 89.529 dB at ff_hot, and 8 samples at ff_hot read 89.45 to 89.58 dB (sigma
0.041 dB, extracted).

**Loop probes on the extracted netlist.** With the 1 F probe capacitor of the loop benches, the ac
solution of the extracted front end was noisy at tt (a loop gain that jumped by 10 dB between
points). The probe capacitor is now 1 uF in both loop benches.

**Servo operating point at the crossings.** At tt and -20 C, and at several crossings, the ac
bench's operating point with the trim servo failed gmin and source stepping, and ngspice ran the
ac analysis from the unconverged point: the extracted front end read 82.2 dB at tt and -20 C
against 90.1 dB with TRIM held by a source. The three corners of the specification converge. The
crossing figures of the ac bench are void, and doc/crossings.md says so.

**Servo resonance.** The 1 GH choke of the bench's trim servo resonated with the 4 pF hold near
2.5 kHz, and the ac bench read its -3 dB point at 152 Hz. The choke is now 1e15 H.

**Z capacitance of the link.** The Z link and the null amplifier input add about 50 fF to Z, which
cost 0.3 % in the inject bench at tt. The NMOS half of the link is 10 um wide, so its charge at
closing offsets part of the Rf switch kick at TRACK.

**Injected charge off centre.** inject_error read 2.998 % at tt and 3.15 % at a crossing, all of it
systematic (Z node loading and the conveyor's current gain). A 66 fF unit beside the two Cinj units
centred it on the schematic, but the drawn Z node (428 fF of wiring) took the extracted front end
to 4.3 to 5.4 %. A 166 fF unit read 0.02 to 0.60 %, until the 72 pF Cx and the rerouted tracks
took 3 % of the injected charge again (2.2 to 3.6 % in the CI run of commit 60e5356, 3.79 % in one
mismatch sample). The unit went to 224 fF, and the inject bench read 0.29 to 0.96 % at the
corners and 0.20 to 1.09 % over the 10 samples. Part of that charge was lost to the null
amplifier's swing on the held trim gate, and once the amplifier was parked in the window the same
unit read 3.27 % at tt with Cd 2 pF and 3.44 % with 40 pF. The unit is now 153 fF (10.05 um), which
reads 0.08 to 0.74 % at the three corners (extracted, both Cd values).

**cmim units too large to draw.** Magic's cap_cmim generator draws at most 30 um a side and only
warns when asked for more, so the 36.5 um units of the first cut would have come out a third low.
Cf, Cinj, Cx, the tail capacitor and the hold are now 25.77 um units of 1 pF.

**Null loop in the extracted netlist.** The loop benches of the first Z null passed on the
schematic only. Every null bench is now run on the extracted front end.

## Peakhold

**Pair drains at two levels.** In the first cut the input-side drain sat on the rectifying diode near
VDDA - 0.4 V and the feedback side on its mirror diode near VDDA - 0.9 V. DIBL in the 1 um pair then
left HOLDC 5 to 7 mV above IN at tt. NMOS cascodes now hold both drains at one level, and the
offset at the pair is below 1 mV.

**Charging device leaking while idle.** Once tracking stops, GATE rises only until the mirror output
leaves saturation, a few hundred millivolts below VDDA. At ff_hot the charging device still passed
about 10 nA, and HOLDC crept up 3 mV during an empty TRACK phase. A weak-inversion mirror lets GATE
rise further, and an off clamp pulls GATE to VDDA once the charging current falls below about
80 nA. The creep is below 0.5 mV at ff_hot.

**ARM release.** A 10 uA ARM sink left HOLDC 4.7 mV above IN after ARM opened, because the loop
overshoots while it turns off the charging current that the sink drew. A 2 um by 40 um sink at a
lower current dumped its channel charge onto HOLDC instead, 4.5 mV down. The sink is now 0.5 um by
4 um at 1.3 uA, and the zero-charge offset is 1.0 to 2.3 mV.

**Phase margin at small charging current.** The GATE pole falls with the charging current. With a
mirror ratio of 4 and a 60 um by 1 um mirror output on GATE, the margin at 0.5 uA was 36 degrees.
A ratio of 3.2 with a wider input pair keeps the lag, and the mirror in eight fingers of 5 um by
0.7 um puts less capacitance on GATE. The margin is now 51 degrees or more.

**Offset at the pair over mismatch.** The channel mismatch run showed a held offset spread of
3.2 mV sigma, most of it from the peak detector pair. The pair is now 64 um by 2 um in eight
fingers. A longer mirror as well cut the loop margin to 42 to 45.8 degrees, so the mirror went back
to eight fingers of 5 um by 0.7 um, which leaves 52.9 degrees or more.

**loop_peak operating point.** The loop bench's operating point failed Newton, gmin and source
stepping at tt, ss_cold and sf_cold_shift and fell back to a transient one. That one runs 10 us,
which leaves VREF at 63 % of its level behind the 100 nF decoupling (0.95 V at ss_cold), so the
margins of the CI run of afc67ec (54.4 degrees at tt, 56.7 at ss_cold) came from a loop biased
0.4 to 0.55 V low. A start on z and holdc alone still failed at ss_cold, as did one missing the bias lines
or the per-case charging gate. The deck now starts every node of the peak detector, the comparator's
main nodes, the rundown's top and the bias lines near their levels, and converges by Newton alone
at the three corners and the six crossings. The margin is 51.6 degrees at tt and 52.0 at ss_cold.
The start has little room at the cold corners: with every value moved by 50 mV, four of the 36
shifted runs (Sparse and KLU, at the corners and crossings) fell back again, so a change to these blocks
needs the start checked in the logs.

## Comparator

**Offset over mismatch.** The comparator offset spread by about 1.4 LSB sigma over the channel
mismatch samples. A 40 um by 2 um pair brought the offset down, but its capacitance slowed the
decision to 95 ns, then to 58 and 47 ns as the tail and the gain stage grew. The tail is now
40 uA in four units, the gain device 3 um by 1 um and the sink two units, and the delay is 27 ns at
tt (26.6 ns at ss_cold, 28.2 ns at ff_hot) against 24 ns before the change.

## Channel

**Margin read past 360 degrees.** Both loop benches took the phase at crossover as ngspice gave it,
and at one crossing loop_ccii printed 408.5 degrees. The phase is now wrapped before the margin,
and a two-pole test deck with its phase shifted by 360 degrees must read the same margin.

**Floating HOLDC at the operating point.** The first channel run stopped in the operating point
with gmin and source stepping both failing. d_cosim holds every controller output low at the
operating point, so ARM and HRESET were both off and HOLDC had no DC path. The clamp and reset
lines are now active low (XCLAMP_N, ZRESET_N, HRESET_N), so a controller in reset or unpowered
closes every clamp and no analog node floats.

**Lost wake window.** In the wake bench the window started at PD release never ran. RST_N was
low from time 0, and d_cosim delivers no edge for a level held from the start, so the START
synchroniser stayed unknown until the clock had shifted real values through it. With the clock
stopped in PD, a START that rose before the first clock edge was missed. The benches now give
RST_N a falling edge just after the start, as a power-on reset does.

**Wake code 3 LSB low.** The wake bench read 224 against a settled 227. VREF was 46 mV low in
the wake window and still 15 mV low in the settled one. The bench's initial condition held HOLDC
at a rail while the closed HOLDC reset tied it to VREF, so the operating point pulled the 100 nF
decoupling off its level, and it recovered with its own 10 us time constant. The bench now sets
VREF in the same initial condition, and both windows read 229.

**Wake operating point at ss_cold.** The wake bench started asleep, and at -20 C on the slow
corner the operating point did not converge, since the sleeping channel's nodes are held only by
femtoamperes of leakage. The bench now starts awake with the clamps closed and enters PD 0.1 us
in, then sleeps for 1.9 us before the release.

**ac bench at the sf, 3.6 V, -20 C crossings.** The crossing run of c8ba391 lost the ac bench at
sf_cold_high (Cd 2 pF, no operating point) and read Z 0.55 V below VREF at sf_cold_shift. The
DC servo that sets TRIM in that bench has a gain of 10^4, and from no start Newton settled on the
wrong side of it. The deck now starts TRIM at 1 V with a nodeset, close to the 1.05 V that the
null finds there, and every crossing converges with Z within 0.05 mV of VREF.

**ac operating point with the null amplifier parked.** Once the amplifier input was parked on
VREF, the ac bench at ss_cold lost dynamic gmin stepping and settled with Z 0.57 V below VREF (both
Cd values), although the transimpedance it printed looked sound. The nodeset now starts Z at VREF
as well as TRIM at 1 V, and the three corners converge with Z within 0.05 mV of VREF.

**ac operating point under KLU.** Once the transient decks moved to KLU for CI time, the ac bench
ran under it too, and at all six crossings it settled with Z 0.46 to 0.65 V below VREF from the
same start (printed transimpedance 79.8 to 85.5 dBohm, `signoff sim build/crossings.toml ac`
before the fix). The same deck under Sparse 1.3 converges at ff, 3.0 V, 85 C with Z 0.035 mV from
VREF. The deck now selects Sparse itself, as the noise decks do, and reads 89.37 to 91.26 dBohm at
the six crossings and 90.34, 91.10 and 89.52 dBohm at tt, ss_cold and ff_hot, all with Z within
0.05 mV of VREF. Without the Z start, Sparse still settles 0.57 V low at ss_cold, so both starts stay.
The loop_ccii and loop_null decks, which set TRIM the same way, found no 0 dB crossing under KLU at
tt and ss_cold (`signoff sim` of both at the three corners); they select Sparse too, and read
54.4 to 78.2 and 59.3 to 60.7 degrees at the three corners.

**frontend_op on the drawn front end.** The front end's own operating-point bench stopped at its
first time point at tt and at every crossing once the null was built. Its four channels without
a servo had TRIM with no DC path and no start, and its DC transfer swept a channel whose servo
nulled the input current. Every TRIM now gets a nodeset, and the DC transfer runs on an added
channel whose TRIM is held at the level that the servo finds at the operating point. At tt the
bench reads a current gain of 0.998 (0.992 at Z = VREF + 0.85 V) and 4.2 ns of lag difference
between Cd 2 and 40 pF.


## Converter layout

**Peak detector offset after the first drawing.** The first drawn peak detector passed DRC and
LVS, but its held offset against a 0.4 V step rose to 1.28 mV at tt and 2.27 mV at ff_hot, against
-0.61 and -0.16 mV on the schematic. HOLDC overshot the input by 3.4 mV in TRACK (1.46 mV on the
schematic), because GATE carried 31.8 fF and MIRROR 30.3 fF of wiring, most of it from GATE
running 67 um beside VDDA. Empty levels now stand either side of GATE and between the pair
drains, the GATE bar stops at the clamp's drain, and XMHOLD and XMPD share one GATE strip. GATE
fell to 20.3 fF, DIN to 13.2 and DFB to 13.0 fF, and the offset to -0.30 mV at tt.

**Peak detector margin with GATE's wiring.** With the peak detector drawn and 20.2 fF of wiring on
GATE, loop_peak read 47.9, 48.1 and 49.5 degrees at tt, ss_cold and ff_hot (51.6 to 52.9 on the
schematic) and 45.1 at the crossing ss_hot_low. GATE's pole sets the loop at a small charging
current: copies of the ss_hot_low run read 59.2 degrees with GATE's wiring capacitors taken out
and 47.8 with MIRROR's. The mirror's drains are now MIRROR MIRROR GATE GATE GATE GATE MIRROR
MIRROR, so GATE's strips stand together in the middle, and the GATE devices hang from one short
bar right under them. GATE carries 9.0 fF, and the margin is 54.2 to 55.8 degrees at the corners
and 51.4 at ss_hot_low. A SENSE bar that then ran 16 um beside HOLDC's bar coupled the falling
SENSE onto the held level, and a VDDA bar now stands between them.

**Comparator delay with the mirror dummies on its drains.** The first drawn comparator read 43.9
to 44.3 ns of delay against 40, because the mirror's end dummies sat on LOAD and STAGE1. Runs on
copies of the extracted deck at tt read 31.1 ns without the PMOS dummies and 22.7 ns without
STAGE1's wiring, and no change without the tail dummies. The mirror is now two fingers a side
with its dummies wholly on VDDA (ng=2 in the cell), and STAGE1 is shorter with wider spacing, 5.2
against 10.4 fF. The delay is 27.3 ns at tt, within 0.3 ns of the schematic.

**Comparator output on the pair.** Once the mirror moved, the output inverter's NMOS landed on the
pair, and LVS found VSS shorted to OUT. The inverter now stands clear of the pair's guard ring.

**Design rules of the first drafts.** Metal2 ending at a via without endcap (M2.c1), Metal1 beside
a port patch that made a guard ring wide (M1.e), Metal2 spacing between STEER, VREF and RUN_H
(M2.b), strip vias too near the strip ends (V1.c1), Metal1 between a VDDA strap and a gate pad and
between ring vias and gate pads (M1.b), and thick oxide beside the resistor ring (TGO.b). Each was
moved in its script. The generator's topc 0 and botc 0 freed room at the pad rows but drew gates
that fail pSD.i/j and broke LVS, so they are not used.

**Comparator operating point at ff, 3.6 V, -20 C.** With the drawn comparator, the
comparator_delay deck's operating point failed gmin and source stepping at the crossing
ff_cold_high and fell back to a transient one that left VREF at 1.27 V, so no delay was measured.
The extracted pedestal resistor's body is a net that only capacitance joins to the others (the
extraction hangs it on 1e15 ohm), and the run converged once that net was taken out of a copy of
the deck, or with a 1e12 ohm shunt on every node (ngspice's rshunt). Both comparator decks now set
rshunt, and read the same delays at tt, ss_cold and ff_hot as before, with 25.4 ns at
ff_cold_high.


## Test injection

**Held test peak against the drawn Cinj.** The inject bench took Cinj as 2 pF, while 2.154 pF
was drawn between INJ and X (the two 1 pF units and a 153 fF unit added to centre the figure).
Against the drawn Cinj the held peak read 100.7 mV of 107.65 at tt (6.5 % low, Cd 40 pF). Copies
of the extracted inject deck split the loss. When the Z reset opened at TRACK, the switches left
Z 2.6 mV low while HOLDC stayed at its ARM level, so the first 2.4 mV of the rise lifted nothing.
Z itself rose about 7 % short of Q/Cf: with series sources on the output devices, the Z copy
conveyed 1.055 times the X charge (19 fingers against 18 on that copy), and Z rose 98.3 mV for
2.10 pC, so Z carries about 1.4 pF beside Cf in a TEST window (448 fF of Z wiring, 269 fF on ZOUT
through the link, 283 fF on RFLOW, which follows Z through Rf once the Rf switch opens, and the
junctions of the switches and cascodes). None of it is cmim, so the injection unit could only
cover it at one corner. The peak detector's own share was under 0.6 %.

The controller now releases the Z reset and opens Rf at ARM in a TEST window, so HOLDC follows the
switch step before TRACK (held peak 102.4 mV of 107.65 on a copy, with no other change). The Z
copy is 26 fingers against the X output's 24, all 1 um wide, with its cascode and sink scaled
alike, so the current that reaches Cf matches the X current. The 153 fF unit is gone, so Cinj is
the two 1 pF units. A separate 2.05 um finger beside the old four-finger copy met the row as
well, but its ratio moved with the signal current and the INL at tt rose from 0.45 to 1.05 LSB.
With the finger copy, the held peak reads 100.41, 100.98 and 99.35 mV of 100.0 at tt, ss_cold
and ff_hot (Cd 40 pF). The spread follows the cmim corners, since Cf moves by 10 % and the wiring
does not. The extra Z gain shrank the LSB, and XCHC went from 24.5 to 14.5 um.

**Controller bench line of the TEST window.** The controller bench around the model expects the
code of a TEST window from Cinj/Cf alone, while the model conveys the injected current with its
conveyor gain, as it does the detector's. With the block-run gain of 1.081 as the model's default
the window read 2.2 LSB off that line (tolerance 1.5 LSB). The line now takes the gain, and the
window reads 0.4 LSB off it.

## Sign-off time

**CI past its time.** A clean-clone CI of d2049ad on an idle 8-core machine took 97 minutes and
692 CPU-minutes and failed on time-outs alone: the channel at ss_cold (Cd 2 pF) and the wake
bench at ss_cold passed 30 minutes, and the model's command 25. The channel deck gave every charge
a 10 us window, the stretch row conversion_gain_every_corner ran three more channels at the
default Cd, inject ran two 10 us windows and a third for its code, cdshift and channel_range had
long windows, and the wake bench ran two windows of a channel pair over 22.7 us. The windows now
run START to START for as long as their charge needs (4.2 to 9.0 us), the stretch row reads the
two Cd runs at each corner, the inject deck is one window and a step, and the wake bench is one
window of a waking channel beside an awake one. Single runs at tt with 7 to 9 others beside them
on this machine: channel 11.5 minutes (Cd 40 pF; 10 at ss_cold with Cd 2 pF, 9.4 at ff_hot), the
model 10.4, wake 5.3 (7.0 at ss_cold), cdshift 5.3 at ss_cold, channel_range 4.3, collection 2.4
to 3.2, inject 1.7 a Cd value. The clean-clone CI of db3e3f0 then took 26 minutes, with 177
minutes of single-thread runs in the channel's sign-off and its longest run 8.7 minutes (the
model). frontend_op, which sign-off does not run since no row reads it, now steps its windows at
5 ns for the crossing runs: 5.0 minutes at tt against 16.3 at 0.5 ns.

**KLU for every deck.** KLU was first set for every deck in the sign-off configuration. It broke
the ac and loop decks' operating points (Channel, ac operating point under KLU), and peak_lag ran
for 17.5 minutes at tt and was stopped (a copy with the old ARM timing was stopped after 12
minutes too), against 49 to 57 seconds under Sparse. KLU is now chosen by the channel decks alone (channel, inject, cdshift, channel_range,
collection, wake), and the inject deck takes as long under either (201 and 202 s at tt).
