# A rundown.mag in the folder would be read back without its generated subcells.
load rundown

source [file join [file dirname [info script]] draw.tcl]

# PLACEMENT
# The ten series units and the cascode are one eleven-finger device, so every stack node is
# a shared diffusion strip. Its strips from the left are VSS, S1 to S10 and STEER, and its
# gates VBN ten times and VBNC. The steering pair is one two-finger PMOS beside the cascode
# drain, with strips VREF, STEER and OUT.
set stackX 14.5
set rowY 3.5
set pairX 31.5

set units 10
set fingers [expr {$units + 1}]
set unitW 2
set unitL 2
set unitPitch [expr {$unitL + 0.38}]
set pairPitch 0.83

place sg13_hv_nmos XSTACK $stackX $rowY w $unitW l $unitL nf $fingers guard 1 \
    viasrc 0 viadrn 0 viagate 0
place sg13_hv_pmos XSTEER $pairX $rowY w 1 l 0.45 nf 2 guard 1 \
    viasrc 0 viadrn 0 viagate 0

proc stackStrip {i} {
    global stackX unitPitch fingers
    return [expr {$stackX + ($i - $fingers/2.0)*$unitPitch}]
}
proc stackGate {i} {
    global stackX unitPitch fingers
    return [expr {$stackX + ($i + 0.5 - $fingers/2.0)*$unitPitch}]
}
proc pairStrip {i} {
    global pairX pairPitch
    return [expr {$pairX + ($i - 1)*$pairPitch}]
}
proc pairGate {i} {
    global pairX pairPitch
    return [expr {$pairX + ($i - 0.5)*$pairPitch}]
}

# gate contact to Metal2, as in the front end; y is the contact row
proc gateVia {x y} {
    rect metal1 [expr {$x-0.215}] [expr {$y-0.105}] [expr {$x+0.215}] [expr {$y+0.105}]
    rect via1 [expr {$x-0.115}] [expr {$y-0.105}] [expr {$x+0.115}] [expr {$y+0.105}]
}

set stackGateRow [expr {$unitW/2.0 + 0.22}]
set pairGateRow 0.72
set topPort [expr {$rowY + 2.4}]
set bottomPort [expr {$rowY - 2.4}]

# VSS
# Strip 0 joins the guard ring on Metal1.
set ringLeft [expr {$stackX - 13.68}]
rect metal1 $ringLeft [expr {$rowY-0.93}] [expr {[stackStrip 0]+0.13}] [expr {$rowY+0.93}]
portLabel VSS metal1 [expr {$stackX-14.3}] [expr {$rowY-1}] [expr {$ringLeft+0.16}] [expr {$rowY+1}]

# VBN
set y [expr {$rowY + $stackGateRow}]
rect metal1 [expr {[stackGate 0]-0.98}] [expr {$y-0.08}] [expr {[stackGate [expr {$units-1}]]+0.98}] [expr {$y+0.08}]
set x [stackGate 0]
gateVia $x $y
rect metal2 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] $topPort
portLabel VBN metal2 [expr {$x-0.3}] $topPort [expr {$x+0.3}] [expr {$topPort+0.5}]

# VBNC
set y [expr {$rowY - $stackGateRow}]
set x [stackGate $units]
gateVia $x $y
rect metal2 [expr {$x-0.115}] [expr {$y+0.145}] [expr {$x+0.115}] $bottomPort
portLabel VBNC metal2 [expr {$x-0.3}] [expr {$bottomPort-0.5}] [expr {$x+0.3}] $bottomPort

# STEER
# Kept below the middle of the strips, so that VREF can leave its strip above it.
set y [expr {$rowY - 0.27}]
set x [stackStrip $fingers]
via via1 $x $y 0.2
via via1 [pairStrip 1] $y 0.2
rect metal2 [expr {$x-0.15}] [expr {$y-0.1}] [expr {[pairStrip 1]+0.15}] [expr {$y+0.1}]

# VREF
set x [pairStrip 0]
set y [expr {$rowY + 0.23}]
via via1 $x $y 0.2
rect metal2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] $topPort
portLabel VREF metal2 [expr {$x-0.3}] $topPort [expr {$x+0.3}] [expr {$topPort+0.5}]

# OUT
set x [pairStrip 2]
via via1 $x $rowY 0.2
rect metal2 [expr {$x-0.15}] [expr {$rowY-0.1}] [expr {$pairX+2.4}] [expr {$rowY+0.1}]
portLabel OUT metal2 [expr {$pairX+2.4}] [expr {$rowY-0.3}] [expr {$pairX+2.9}] [expr {$rowY+0.3}]

# RUN_HB and RUN_H
# RUN_HB takes the right gate from above, RUN_H the left gate from below. The unused contact
# of each gate grows to the Metal1 area. RUN_H widens round its via instead of capping it,
# to keep its spacing to STEER.
set x [pairGate 1]
set y [expr {$rowY + $pairGateRow}]
gateVia $x $y
rect metal2 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] $topPort
portLabel RUN_HB metal2 [expr {$x-0.3}] $topPort [expr {$x+0.3}] [expr {$topPort+0.5}]
rect metal1 [expr {$x-0.3}] [expr {$rowY-$pairGateRow-0.08}] [expr {$x+0.3}] [expr {$rowY-$pairGateRow+0.08}]

set x [pairGate 0]
set y [expr {$rowY - $pairGateRow}]
gateVia $x $y
rect metal2 [expr {$x-0.145}] [expr {$y+0.105}] [expr {$x+0.145}] $bottomPort
portLabel RUN_H metal2 [expr {$x-0.3}] [expr {$bottomPort-0.5}] [expr {$x+0.3}] $bottomPort
rect metal1 [expr {$x-0.3}] [expr {$rowY+$pairGateRow-0.08}] [expr {$x+0.3}] [expr {$rowY+$pairGateRow+0.08}]

# VDDA
# On the NWell tie ring of the steering pair
portLabel VDDA metal1 [expr {$pairX+1.26}] [expr {$rowY-1.0}] [expr {$pairX+1.9}] [expr {$rowY+1.0}]

# UNUSED BIAS AND POWER-DOWN PORTS
# The cell has no branch on these lines, and they are labelled only to keep the port list.
set x [expr {$stackX - 8}]
foreach net {VBP VBPC PD_H PD_HB} {
    portLabel $net metal2 [expr {$x-0.3}] $topPort [expr {$x+0.3}] [expr {$topPort+0.5}]
    set x [expr {$x + 2}]
}

select top cell
gds write rundown.gds
quit -noprompt
