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

**Held trim gate without a DC path.** The trim gate floats while ZRESET is low, which is the
state of the ac, noise and loop benches. Their operating points failed gmin and source stepping
at ss_cold and fell back to a transient operating point, with VREF still charging its 100 nF. A
0.3 um by 800 um PMOS of about 140 Mohm now ties the gate to a replica of the trim device. It sets
the held level at DC and leaves less than 1 nA of droop in a window.

**Leak device on NBIAS.** The leak device first returned to NBIAS. Its long channel carried the
trim gate's swing onto the sink bias and, through the X loop, back to ZOUT, so the null loop held a
3 MHz limit cycle in TEST windows. An RC filter on that line slowed NBIAS by over a microsecond
after PD release. The leak device now returns to its own 5 uA replica diode.

**ZOUT in power-down.** With ZOUT floating in PD, or pulled to VREF, dynamic gmin stepping failed
in decks that hold a powered-down copy beside active ones. ZOUT is pulled to VSS in PD.

**Amplifier swing on the held gate.** With one transmission gate from the null amplifier to the
trim gate, the amplifier output swung by 1.5 V whenever Z moved, and the gate's off capacitance put
0.5 mV on the held gate. The inject bench at tt went from 3.0 % to 3.55 %. A second switch now
parts the amplifier in hold, and the node between the two is parked on the replica.

**Hold switch behind the shifter.** A transmission gate for the hold switch, sized so its channel
charges cancelled with ideal edges, moved the held gate by 1.4 mV behind the kit shifter. The
shifter moves ZRESET_HB before ZRESET_H at release, so the park switch closed while the NMOS half
still conducted. The hold switch is now one 0.5 um PMOS on ZRESET_HB and the park switch a PMOS on
ZRESET_H, which leaves 0.2 mV at hold with either kind of edge.

**Z capacitance of the link.** The Z link and the null amplifier input add about 50 fF to Z, which
cost 0.3 % in the inject bench at tt (3.0 % to 3.3 %). The NMOS half of the link is 10 um wide, so
its charge at closing offsets part of the Rf switch kick at TRACK. The inject bench now reads 2.85
to 2.88 % at tt, 2.75 % at ss_cold and 2.72 % at ff_hot.

**Null loop margin.** With the loop zero at 10 MHz (7.8 kohm and 2 pF) the null loop crossed at
25 MHz with 46 degrees at ff_hot. Rz is now 15.6 kohm and the amplifier pair a quarter of the
width, which gives 60 to 64 degrees.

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

## Channel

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
