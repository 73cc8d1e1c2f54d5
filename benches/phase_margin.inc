* PHASE MARGIN
* cph() can start a loop's phase at +180 or +360 degrees, so the phase at crossover is
* wrapped into (-360, 0] before 180 degrees are added.
.control
define margin_deg(phase) (180 + phase - 360*ceil(phase/360))
.endc
