two-pole loop of known phase margin
.include ../../benches/phase_margin.inc

* LOOP
* L(s) = 1000 / ((1 + s/2pi 1 kHz)(1 + s/2pi 2 MHz)), built from two transconductors into RC poles.
vin in 0 dc 0 ac 1
g1 0 mid in 0 1m
r1 mid 0 1meg
c1 mid 0 159.155p
g2 0 out mid 0 1m
r2 out 0 1k
c2 out 0 79.5775p

.control
ac dec 200 10 1g
let loop = v(out)/v(in)
let loop_db = db(loop)
let deg_plain = 180/pi*cph(loop)
let deg_shifted = deg_plain + 360
meas ac ugf when loop_db=0
meas ac phase_plain find deg_plain when loop_db=0
meas ac phase_shifted find deg_shifted when loop_db=0
let pm_plain = margin_deg(phase_plain)
let pm_shifted = margin_deg(phase_shifted)
print ugf pm_plain pm_shifted
.endc
.end
