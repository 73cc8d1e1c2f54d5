* Bench sources shared by the decks

* IBIAS: a kit PMOS mirror on its own supply, fed from an ideal 10 uA reference.
* When PD cuts the bias diode the output device saturates against its rail and the current stops.
.subckt ibias_src out
vsup sup 0 {vdd}
iref ref 0 10u
xmd ref ref sup sup sg13_hv_pmos w=16u l=2u ng=4 m=1
xmo out ref sup sup sg13_hv_pmos w=16u l=2u ng=4 m=1
.ends ibias_src

* VREF: mid-supply through 100 ohm, decoupled by 100 nF at the pin
.subckt vref_src pin
vref ideal 0 {vdd/2}
rsrc ideal pin 100
cdec pin 0 100n
.ends vref_src

* TRIM held where the null leaves it
* The null runs only while ZRESET is high. In decks that sit at TRACK levels from their operating
* point, this servo sets TRIM at DC so that no Z current is left in Rf, as the null would, and a
* 1e15 H choke parts it from TRIM at every analysis frequency and in a transient. With 1 GH the
* choke resonated with the 4 pF hold near 2.5 kHz. The tanh keeps TRIM between the rails while
* the operating point is sought.
.subckt trim_hold trim z vref
bservo drive 0 v={vdd/2}*(1+tanh(1e4*(v(z)-v(vref))))
lchoke drive trim 1e15
.ends trim_hold
