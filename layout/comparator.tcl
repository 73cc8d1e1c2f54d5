# A comparator.mag in the folder would be read back without its generated subcells.
load comparator

source [file join [file dirname [info script]] draw.tcl]

# DEVICE GEOMETRY
# Generator devices with guard 1 and no vias of their own. Strips and gates are counted from
# the left; pads and ring edges are given by side (top or bottom, left or right).

proc device {name type w l nf x y args} {
    global dev
    place sg13_hv_${type}mos $name $x $y w $w l $l nf $nf guard 1 viagate 0 viasrc 0 viadrn 0 {*}$args
    set dev($name) [list $x $y $w $l $nf]
}

proc stripX {name i} {
    global dev
    lassign $dev($name) x y w l nf
    return [expr {$x + ($i - $nf/2.0)*($l + 0.38)}]
}

proc gateX {name i} {
    global dev
    lassign $dev($name) x y w l nf
    return [expr {$x + ($i + 0.5 - $nf/2.0)*($l + 0.38)}]
}

proc centreY {name} { global dev; return [lindex $dev($name) 1] }

proc padY {name side} {
    global dev
    lassign $dev($name) x y w
    set offset [expr {$w/2.0 + 0.22}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# centre line of the guard ring's Metal1
proc ringY {name side} {
    global dev
    lassign $dev($name) x y w
    set offset [expr {$w/2.0 + 0.59}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# outer edge of the guard ring's Activ
proc ringEdge {name side} {
    global dev
    lassign $dev($name) x y w l nf
    set offset [expr {$nf*($l + 0.38)/2.0 + 0.66}]
    return [expr {$side eq "right" ? $x + $offset : $x - $offset}]
}

proc ringX {name side} {
    global dev
    lassign $dev($name) x y w l nf
    set offset [expr {$nf*($l + 0.38)/2.0 + 0.51}]
    return [expr {$side eq "right" ? $x + $offset : $x - $offset}]
}

# WIRING
# Metal2 runs vertically and Metal3 horizontally, so a stub crosses other nets' bars freely.

proc bar {y x1 x2} { rect metal3 [expr {$x1-0.15}] [expr {$y-0.15}] [expr {$x2+0.15}] [expr {$y+0.15}] }

# via near the end of a strip that faces y
proc stripEnd {name i y} {
    global dev
    lassign $dev($name) x cy w
    set off [expr {max(0.0, $w/2.0 - 0.25)}]
    return [expr {$y < $cy ? $cy - $off : $cy + $off}]
}

# via onto a strip and Metal2 from it to y, half width h
proc stripDrop {name i y {h 0.1}} {
    set x [stripX $name $i]
    set vy [stripEnd $name $i $y]
    set from [expr {$y < $vy ? $vy + 0.15 : $vy - 0.15}]
    rect via1 [expr {$x-0.1}] [expr {$vy-0.1}] [expr {$x+0.1}] [expr {$vy+0.1}]
    rect metal2 [expr {$x-$h}] $from [expr {$x+$h}] $y
}

# one Metal2 line between strips of two devices at the same x, lower first
proc stripJoin {lower i upper j} {
    set x [stripX $lower $i]
    set y1 [stripEnd $lower $i 1e6]
    set y2 [stripEnd $upper $j -1e6]
    rect via1 [expr {$x-0.1}] [expr {$y1-0.1}] [expr {$x+0.1}] [expr {$y1+0.1}]
    rect via1 [expr {$x-0.1}] [expr {$y2-0.1}] [expr {$x+0.1}] [expr {$y2+0.1}]
    rect metal2 [expr {$x-0.1}] [expr {$y1-0.15}] [expr {$x+0.1}] [expr {$y2+0.15}]
}

# strip down or up to a Metal3 bar at y
proc stripTo {name i y} {
    stripDrop $name $i $y
    via via2 [stripX $name $i] $y
}

# gate pad on one side down or up to a Metal3 bar at y; dx moves the via along the pad
proc gateTo {name i side y {dx 0}} {
    set x [expr {[gateX $name $i] + $dx}]
    set py [padY $name $side]
    padVia $name $i $side $dx
    rect metal2 [expr {$x-0.115}] [expr {$py-0.145}] [expr {$x+0.115}] [expr {$py+0.145}]
    rect metal2 [expr {$x-0.115}] $py [expr {$x+0.115}] $y
    via via2 $x $y
}

proc padVia {name i side {dx 0}} {
    set gx [gateX $name $i]
    set x [expr {$gx + $dx}]
    set py [padY $name $side]
    set right [expr {$dx > 0 ? $x + 0.165 : $gx + 0.215}]
    rect metal1 [expr {min($gx, $x)-0.215}] [expr {$py-0.105}] $right [expr {$py+0.105}]
    rect via1 [expr {$x-0.115}] [expr {$py-0.105}] [expr {$x+0.115}] [expr {$py+0.105}]
}

# Metal2 between two pad vias at x
proc padLine {x y1 y2} {
    rect metal2 [expr {$x-0.115}] [expr {min($y1, $y2)-0.145}] [expr {$x+0.115}] [expr {max($y1, $y2)+0.145}]
}

# short gate pads grow to the Metal1 area
proc padArea {name i side} {
    set x [gateX $name $i]
    set py [padY $name $side]
    rect metal1 [expr {$x-0.3}] [expr {$py-0.08}] [expr {$x+0.3}] [expr {$py+0.08}]
}

# Metal1 along a pad row from gate i to gate j, with strips bridged down or up to it
proc strap {name side i j {strips {}}} {
    global dev
    lassign $dev($name) x y w l
    set py [padY $name $side]
    set x1 [expr {[gateX $name $i] - $l/2.0 + 0.02}]
    set x2 [expr {[gateX $name $j] + $l/2.0 - 0.02}]
    foreach k $strips {
        set sx [stripX $name $k]
        set x1 [expr {min($x1, $sx-0.13)}]
        set x2 [expr {max($x2, $sx+0.13)}]
        set end [expr {$side eq "top" ? $y + $w/2.0 - 0.07 : $y - $w/2.0 + 0.07}]
        rect metal1 [expr {$sx-0.13}] $py [expr {$sx+0.13}] $end
    }
    rect metal1 $x1 [expr {$py-0.08}] $x2 [expr {$py+0.08}]
}

# an end strip onto its own guard ring
proc stripRing {name i} {
    set x [stripX $name $i]
    set cy [centreY $name]
    set side [expr {$i == 0 ? "left" : "right"}]
    rect metal1 $x [expr {$cy-0.15}] [ringX $name $side] [expr {$cy+0.15}]
}

# via onto the guard ring above or below, set 0.05 um outwards to clear the gate pads
proc ringVia {name side x} {
    global dev
    lassign $dev($name) cx y w
    set offset [expr {$w/2.0 + 0.64}]
    set ry [expr {$side eq "top" ? $y + $offset : $y - $offset}]
    via via1 $x $ry
    return $ry
}

# an inner strip onto the guard ring above or below it
proc stripRingVia {name i side} {
    set x [stripX $name $i]
    stripDrop $name $i [ringVia $name $side $x] 0.15
}

# Metal1 strap between two guard rings side by side at height y
proc ringsAcross {left right y} {
    rect metal1 [ringX $left right] [expr {$y-0.1}] [ringX $right left] [expr {$y+0.1}]
}

# Metal1 strap between a guard ring below and one above at x
proc ringsUp {below above x} {
    rect metal1 [expr {$x-0.1}] [ringY $below top] [expr {$x+0.1}] [ringY $above bottom]
}

# ROW 0: PEDESTAL RESISTOR
# The rppd lies along the bottom edge, its left end under the THRESH strip of the chain.

set pairX 13.3
set resY 1.3
set resHalf 16.99
set resX [expr {$pairX + $resHalf}]
box 0 0 0 0
magic::gencell sg13g2::rppd XRPED w 1 l 33.5 bar 0
select cell XRPED
set def [instance list celldef]
delete
getcell $def 90 child 0 0 parent [snap $resX]um [snap $resY]um
identify XRPED

# ROW 1: BIAS UNITS
# The tail under the left half of the pair, its drains under two of the pair's TAIL strips.
# The chain runs from THRESH under the centre of the pair to VSS at its right end.

set row1 [expr {$resY + 3.55}]
device XMTAIL n 2 2 4 [expr {$pairX - 7.14}] $row1
device XMCHAIN n 2 2 10 [expr {$pairX + 11.9}] $row1

# ROW 2: INPUT PAIR
# Fingers T A A B B B B A A T: XMIN (A) and XMREF (B) on a common centroid, and a dummy on TAIL
# at each end.

set row2 [expr {$row1 + 7.98}]
device XMPAIR n 10 2 10 $pairX $row2

# ROW 3: MIRROR
# Fingers D A A B B D: XMLOAD (A) and XMMIRROR (B), each as two 3 um fingers on either side of
# its drain strip. End dummies on LOAD and STAGE1 added 13 ns to the extracted delay at tt, so the
# end strips are VDDA and the dummies sit wholly on VDDA. The mirror's LOAD and STAGE1 strips
# stand over the pair's.

set row3 [expr {$row2 + 5.77 + 1.0 + 2.86}]
device XMMIR p 3 2 6 [expr {$pairX - 4.76}] $row3

# GAIN STAGE AND INVERTER
# The PMOS devices stand on the mirror's ring line, the NMOS devices right of the pair. Guard
# rings stand 0.5 um apart or more, NMOS rings 1 um clear of the NWell.

set ringBase [ringY XMMIR bottom]
proc besideRing {w} { global ringBase; return [expr {$ringBase + $w/2.0 + 0.59}] }

set gainX [expr {[ringEdge XMMIR right] + 0.5 + 0.66 + 0.69}]
device XMGAIN p 3 1 1 $gainX [besideRing 3]
set pdX [expr {[ringEdge XMGAIN right] + 0.5 + 0.66 + 0.415}]
device XMPD p 0.5 0.45 1 $pdX [besideRing 0.5]
set invX [expr {max([ringEdge XMPD right] + 0.7, [ringEdge XMPAIR right] + 0.6) + 0.66 + 0.415}]
device XMOUTP p 2 0.45 1 $invX [besideRing 2]
device XMOUTN n 1 0.45 1 $invX [expr {$ringBase - 0.15 - 0.62 - 1.0 - 1.24}]
# The sink's first gate stands over a chain gate, so VBN rises straight between them.
set sinkGate 7
while {[gateX XMCHAIN $sinkGate] - 1.85 < [ringEdge XMOUTN right] + 0.5} { incr sinkGate }
device XMSINK n 2 2 2 [expr {[gateX XMCHAIN $sinkGate] + 1.19}] [expr {[centreY XMOUTN] + 1.24 - 1.74}]

# BARS
# STAGE1 keeps 0.7 um from the LOAD bar below it.
set vbnY [expr {$row1 - 1.95}]
set threshY [expr {$row1 + 1.75}]
set tailY [expr {$row1 + 2.35}]
set inY [expr {$row2 + 5.9}]
set loadY [expr {$inY + 0.6}]
set stage1Y [expr {$loadY + 1.0}]
set stage2Y $stage1Y

# THRESH
# The resistor's left pad rises through the chain's end strip to the bar under the pair.
set threshX [stripX XMCHAIN 0]
rect metal2 [expr {$threshX-0.1}] $resY [expr {$threshX+0.1}] $threshY
rect via1 [expr {$threshX-0.1}] [expr {$row1-0.1}] [expr {$threshX+0.1}] [expr {$row1+0.1}]
via via2 $threshX $threshY
foreach i {3 4 5 6} { gateTo XMPAIR $i bottom $threshY }
bar $threshY [gateX XMPAIR 3] [gateX XMPAIR 6]

# TAIL
foreach i {0 1 3 5 7 9 10} { stripTo XMPAIR $i $tailY }
foreach i {0 9} { gateTo XMPAIR $i bottom $tailY }
foreach i {1 3} { stripTo XMTAIL $i $tailY }
bar $tailY [stripX XMPAIR 0] [stripX XMPAIR 10]

# IN
foreach i {1 2 7 8} { gateTo XMPAIR $i top $inY }
bar $inY 0.15 [gateX XMPAIR 8]

# LOAD
strap XMMIR bottom 1 4 {2}
stripJoin XMPAIR 2 XMMIR 2
via via2 [stripX XMPAIR 2] $loadY
stripTo XMPAIR 8 $loadY
bar $loadY [stripX XMPAIR 2] [stripX XMPAIR 8]

# STAGE1
stripJoin XMPAIR 4 XMMIR 4
via via2 [stripX XMPAIR 4] $stage1Y
stripTo XMPAIR 6 $stage1Y
gateTo XMGAIN 0 bottom $stage1Y
bar $stage1Y [stripX XMPAIR 4] [gateX XMGAIN 0]

# STAGE2
# The inverter gates face each other, joined by one Metal2 line that the bar taps.
stripTo XMGAIN 1 $stage2Y
stripTo XMPD 0 $stage2Y
stripTo XMSINK 1 $stage2Y
padVia XMOUTN 0 top 0.45
padVia XMOUTP 0 bottom 0.45
set stage2X [expr {$invX + 0.45}]
padLine $stage2X [padY XMOUTN top] [padY XMOUTP bottom]
via via2 $stage2X $stage2Y
bar $stage2Y [stripX XMGAIN 1] [stripX XMSINK 1]

# OUT
set outX [stripX XMOUTN 0]
set outLow [stripEnd XMOUTN 0 1e6]
set outHigh [stripEnd XMOUTP 0 -1e6]
stripJoin XMOUTN 0 XMOUTP 0

# VBN
strap XMTAIL top 0 3
strap XMCHAIN bottom 0 9
padVia XMTAIL 1 top
set tailVbn [gateX XMTAIL 1]
padLine $tailVbn [padY XMTAIL top] $vbnY
via via2 $tailVbn $vbnY
gateTo XMCHAIN 1 bottom $vbnY
bar $vbnY 0.15 [gateX XMCHAIN 1]
strap XMSINK bottom 0 1
padVia XMCHAIN $sinkGate top
padVia XMSINK 0 bottom
set sinkVbn [gateX XMCHAIN $sinkGate]
padLine $sinkVbn [padY XMCHAIN top] [padY XMSINK bottom]

# PD_HB
set topY [expr {[ringY XMMIR top] + 0.8}]
set pdGate [gateX XMPD 0]
padVia XMPD 0 top
padLine $pdGate [padY XMPD top] $topY
padArea XMPD 0 bottom

# UNUSED PADS
padArea XMOUTN 0 bottom
padArea XMOUTP 0 top

# VSS
# Sources join their own guard rings, and the rings join each other in Metal1.
stripRing XMTAIL 0
stripRing XMTAIL 4
stripRingVia XMTAIL 2 bottom
stripRing XMCHAIN 10
stripRing XMSINK 0
stripRing XMSINK 2
stripRing XMOUTN 1
rect metal1 [expr {$resX-5.0}] [expr {$resY+1.06}] [expr {$resX-4.8}] [ringY XMCHAIN bottom]
ringsAcross XMTAIL XMCHAIN $row1
ringsUp XMTAIL XMPAIR [expr {[ringX XMTAIL left] + 0.3}]
ringsUp XMCHAIN XMPAIR [expr {[ringX XMPAIR right] - 0.3}]
ringsAcross XMPAIR XMOUTN [centreY XMOUTN]
ringsAcross XMOUTN XMSINK [centreY XMOUTN]

# VDDA
# The dummies' gates join the end strips along the bottom pad row.
strap XMMIR bottom 0 0 {0}
strap XMMIR bottom 5 5 {6}
stripRing XMMIR 0
stripRing XMMIR 6
foreach i {1 3 5} { stripRingVia XMMIR $i top }
set vddX [stripX XMMIR 3]
stripDrop XMMIR 3 $topY 0.15
stripRing XMGAIN 0
stripRing XMPD 1
stripRing XMOUTP 1
set pmosRow [expr {$ringBase + 0.6}]
ringsAcross XMMIR XMGAIN $pmosRow
ringsAcross XMGAIN XMPD $pmosRow
ringsAcross XMPD XMOUTP $pmosRow

# PORTS
set vssX [expr {[ringX XMTAIL left] + 0.5}]
set vssY [ringVia XMTAIL bottom $vssX]
portLabel VSS metal2 [expr {$vssX-0.15}] [expr {$vbnY-0.9}] [expr {$vssX+0.15}] $vssY
portLabel VBN metal3 0.0 [expr {$vbnY-0.15}] 1.0 [expr {$vbnY+0.15}]
portLabel IN metal3 0.0 [expr {$inY-0.15}] 1.0 [expr {$inY+0.15}]
set right [expr {$resX + $resHalf}]
portLabel VREF metal2 [expr {$right-0.185}] [expr {$resY-0.43}] [expr {$right+0.185}] [expr {$resY+0.43}]
portLabel OUT metal2 [expr {$outX-0.1}] $outLow [expr {$outX+0.1}] $outHigh
portLabel PD_HB metal2 [expr {$pdGate-0.115}] [expr {$topY-0.5}] [expr {$pdGate+0.115}] $topY
portLabel VDDA metal2 [expr {$vddX-0.15}] [expr {$topY-0.5}] [expr {$vddX+0.15}] $topY

# Lines that the comparator does not use still have their ports.
set y [expr {$row2 - 2.0}]
foreach net {VBNC VBP VBPC PD_H} {
    portLabel $net metal3 [expr {$right-0.8}] [expr {$y-0.15}] [expr {$right+0.2}] [expr {$y+0.15}]
    set y [expr {$y + 1.0}]
}

select top cell
gds write comparator.gds
quit -noprompt
