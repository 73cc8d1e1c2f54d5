# Side of the centring unit XCHC in um, the same as in cells/peakhold.cir. The array pitch
# takes any side up to 25.77.
set centreSide 24.5

# A peakhold.mag in the folder would be read back without its generated subcells.
load peakhold

source [file join [file dirname [info script]] draw.tcl]

# WIRES
# Bars (Metal3) run along the rows, risers (Metal4) go up and down and jogs (Metal5) go across.
# Each piece names its net, for the reader.

proc wire {layer net x1 y1 x2 y2} { rect $layer $x1 $y1 $x2 $y2 }

# ROWS
# A row has its strip bars below the devices and its gate bars above them, each net on a level
# of its own where devices meet. Devices stand on the row base, so the strip bars sit at the
# same height in the whole row, and the gate bars clear the widest device.

proc makeRow {row base levels wmax lowMap highMap} {
    global rowBase rowLevels rowRing lowLevel highLevel
    set rowBase($row) $base
    set rowLevels($row) $levels
    set rowRing($row) [expr {$wmax/2.0 + 0.67}]
    foreach {net level} $lowMap { set lowLevel($row,$net) $level }
    foreach {net level} $highMap { set highLevel($row,$net) $level }
}

proc lowY {row net} {
    global rowBase rowLevels lowLevel
    return [expr {$rowBase($row) + ($rowLevels($row) - 1 - $lowLevel($row,$net))*0.6}]
}

proc highY {row net} {
    global rowBase rowLevels rowRing highLevel
    return [expr {$rowBase($row) + ($rowLevels($row) - 1)*0.6 + 1.0 + 2*$rowRing($row) \
        + $highLevel($row,$net)*0.6}]
}

proc lowBar {row net x1 x2} {
    set y [lowY $row $net]
    wire metal3 $net $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

proc highBar {row net x1 x2} {
    set y [highY $row $net]
    wire metal3 $net $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

# riser from y1 to y2 at x; an end gets a via onto its bar (3) or jog (4), or none (0)
proc riser {net x y1 y2 {end1 3} {end2 3}} {
    wire metal4 $net [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
    foreach y [list $y1 $y2] end [list $end1 $end2] {
        if {$end} { via via$end $x $y }
    }
}

proc jog {net y x1 x2} {
    wire metal5 $net [expr {$x1-0.15}] [expr {$y-0.15}] [expr {$x2+0.15}] [expr {$y+0.15}]
}

# MOS DEVICES
# strips: the nets of the nf+1 source/drain strips left to right ({D S} alternates them),
# gates: one net or one per finger. An end finger whose gate is on its outer strip is a dummy,
# tied to that strip in Metal1 at its lower gate contact. The bars of the nets in short end
# only just past their last strip. Returns the right edge.

proc mos {name type w l nf x0 row strips gates {short {}}} {
    global left right
    if {[llength $strips] == 2 && $nf > 1} {
        set pair $strips
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} { lappend strips [lindex $pair [expr {$i % 2}]] }
    }
    if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
    set body [expr {$type eq "n" ? "VSS" : "VDDA"}]
    set p [expr {$l + 0.38}]
    set smax [expr {$nf*$p/2.0}]

    set tied {}
    if {$nf > 2 && [lindex $gates 0] eq [lindex $strips 0]} { lappend tied 0 }
    if {$nf > 2 && [lindex $gates end] eq [lindex $strips end]} { lappend tied [expr {$nf-1}] }
    set low [lsort -unique [concat $strips [list $body]]]
    set high {}
    for {set i 0} {$i < $nf} {incr i} {
        if {$i ni $tied && [lindex $gates $i] ni $high} { lappend high [lindex $gates $i] }
    }

    set half [expr {$smax + 1.3}]
    set cx [expr {$x0 + $half}]
    set ring [expr {$w/2.0 + 0.67}]
    set cy [expr {[lowY $row $body] + 0.5 + $ring}]
    place sg13_hv_${type}mos $name $cx $cy w $w l $l nf $nf guard 1 viagate 0 viasrc 0 viadrn 0
    set left($name) $x0
    set right($name) [expr {$x0 + 2*$half}]
    foreach net $low {
        set end $right($name)
        if {$net in $short} {
            set last [lsearch -exact -all $strips $net]
            set end [expr {$cx + ([lindex $last end] - $nf/2.0)*$p + 0.3}]
        }
        lowBar $row $net $x0 $end
    }
    foreach net $high { highBar $row $net $x0 $right($name) }

    # strips down to their bars
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf/2.0)*$p}]
        set y [lowY $row [lindex $strips $i]]
        rect via1 [expr {$x-0.1}] [expr {$cy-0.1}] [expr {$x+0.1}] [expr {$cy+0.1}]
        rect metal2 [expr {$x-0.1}] [expr {$cy+0.15}] [expr {$x+0.1}] $y
        via via2 $x $y
    }

    # gates up to their bars, dummies onto their outer strips
    set pad [expr {$w/2.0 + 0.22}]
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx + ($i + 0.5 - $nf/2.0)*$p}]
        set top [expr {$cy + $pad}]
        set bottom [expr {$cy - $pad}]
        rect metal1 [expr {$x-0.3}] [expr {$bottom-0.08}] [expr {$x+0.3}] [expr {$bottom+0.08}]
        if {$i in $tied} {
            set side [expr {$i == 0 ? -1 : 1}]
            set strip [expr {$x + $side*$p/2.0}]
            rect metal1 [expr {$strip-0.13}] [expr {$bottom-0.08}] [expr {$strip+0.13}] [expr {$cy-$w/2.0+0.2}]
            rect metal1 $strip [expr {$bottom-0.08}] $x [expr {$bottom+0.08}]
            continue
        }
        set y [highY $row [lindex $gates $i]]
        rect metal1 [expr {$x-0.215}] [expr {$top-0.105}] [expr {$x+0.215}] [expr {$top+0.105}]
        rect via1 [expr {$x-0.115}] [expr {$top-0.105}] [expr {$x+0.115}] [expr {$top+0.105}]
        rect metal2 [expr {$x-0.115}] [expr {$top-0.145}] [expr {$x+0.115}] $y
        via via2 $x $y
    }

    # body from the guard ring corner
    set bx [expr {$cx - $smax - 0.51}]
    set by [expr {$cy - $w/2.0 - 0.59}]
    via via1 $bx $by
    rect metal2 [expr {$bx-0.15}] $by [expr {$bx+0.15}] [lowY $row $body]
    via via2 $bx [lowY $row $body]
    return $right($name)
}

# plain device: drain, gate, source as in the netlist; w is per finger
proc fet {name type size x0 row d g s {short {}}} {
    lassign $size w l nf
    return [mos $name $type $w $l $nf $x0 $row [list $d $s] $g $short]
}

set gap 2.5
proc next {edge} { global gap; return [expr {$edge + $gap}] }

# bar across the gap between two devices
proc bridge {row side net from to} {
    global left right
    if {$side eq "low"} {
        lowBar $row $net $right($from) $left($to)
    } else {
        highBar $row $net $right($from) $left($to)
    }
}

# HOLD ARRAY
# Six 1 pF units and XCHC in the middle, shorted dummies all round, on a 31 um pitch. The
# bottom plates (Metal5) are all VSS and are strapped across every gap; the top plates
# (TopMetal1) of the HOLDC units are strapped where two of them meet.

set pitch 31.0
set arrayRoles {DDDDD DCCCD DDXDD DCCCD DDDDD}

proc unitX {column} { global arrayX pitch; return [expr {$arrayX + ($column + 0.5)*$pitch}] }
proc unitY {row} { global arrayY pitch; return [expr {$arrayY + ($row + 0.5)*$pitch}] }
proc plate {x1 y1 x2 y2} { rect metal5 $x1 $y1 $x2 $y2 }
proc topPlate {x1 y1 x2 y2} { rect metal6 $x1 $y1 $x2 $y2 }

# TopMetal1 down to Metal4 at (x, y), through a Metal5 island
proc topDown {x y} {
    rect metal6 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    rect metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    via via5 $x $y 0.9
    via via4 $x $y
}

proc holdArray {} {
    global arrayRoles centreSide pitch
    set rows [llength $arrayRoles]
    set columns [string length [lindex $arrayRoles 0]]
    set units 0
    set dummies 0
    for {set r 0} {$r < $rows} {incr r} {
        set line [lindex $arrayRoles [expr {$rows - 1 - $r}]]
        for {set c 0} {$c < $columns} {incr c} {
            set role [string index $line $c]
            set x [unitX $c]
            set y [unitY $r]
            set side [expr {$role eq "X" ? $centreSide : 25.77}]
            set roleAt($r,$c) $role
            set bottomHalf($r,$c) [expr {$side/2.0 + 0.6}]
            set topHalf($r,$c) [expr {$side/2.0 - 0.2}]
            switch $role {
                C { set name XCH[incr units] }
                X { set name XCHC }
                D { set name XCHD[incr dummies] }
            }
            place cap_cmim $name $x $y w $side l $side
            if {$role eq "D"} {
                # shorted dummy: TopMetal1 tab onto its own bottom plate below the unit
                topPlate [expr {$x+8.5}] [expr {$y-16.6}] [expr {$x+11.5}] [expr {$y-12.0}]
                plate [expr {$x+8.5}] [expr {$y-16.6}] [expr {$x+11.5}] [expr {$y-13.0}]
                via via5 [expr {$x+10.0}] [expr {$y-15.5}] 0.9
            }
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [unitX $c]
            set y [unitY $r]
            set live [expr {$roleAt($r,$c) ne "D"}]
            if {$c + 1 < $columns} {
                set n [expr {$c+1}]
                plate [expr {$x+$bottomHalf($r,$c)-0.5}] [expr {$y-2.0}] \
                    [expr {$x+$pitch-$bottomHalf($r,$n)+0.5}] [expr {$y+2.0}]
                if {$live && $roleAt($r,$n) ne "D"} {
                    topPlate [expr {$x+$topHalf($r,$c)-0.5}] [expr {$y-2.5}] \
                        [expr {$x+$pitch-$topHalf($r,$n)+0.5}] [expr {$y+2.5}]
                }
            }
            if {$r + 1 < $rows} {
                set n [expr {$r+1}]
                plate [expr {$x-2.0}] [expr {$y+$bottomHalf($r,$c)-0.5}] \
                    [expr {$x+2.0}] [expr {$y+$pitch-$bottomHalf($n,$c)+0.5}]
                if {$live && $roleAt($n,$c) ne "D"} {
                    topPlate [expr {$x-2.5}] [expr {$y+$topHalf($r,$c)-0.5}] \
                        [expr {$x+2.5}] [expr {$y+$pitch-$topHalf($n,$c)+0.5}]
                }
            }
        }
    }
}

# ROW N: NMOS
# Tail, input pair and cascodes, then the reset and arm devices on HOLDC. The reset and arm
# stand either side of the column where HOLDC comes up from the array. An empty level parts
# the two pair drains, and another parts DIN from TAIL.

makeRow N 157.5 6 8 \
    {VSS 0 TAIL 1 GATE 2 HOLDC 2 DIN 3 MIRROR 3 VREF 3 ARMSW 3 DFB 5} \
    {IN 0 VBN 0 HOLD_HB 0 PD_HB 0 HRESET_H 0 ARM_H 0 HOLDC 2}

set x 0.0
set x [next [fet XMTAIL n {2 2 4} $x N TAIL VBN VSS]]

# input pair: A B B A drains on a common source TAIL, a dummy finger at each end
set strips {TAIL TAIL}
set gates {TAIL}
foreach drain {DIN DFB DFB DIN DIN DFB DFB DIN} {
    lappend strips $drain TAIL
    set gate [expr {$drain eq "DIN" ? "IN" : "HOLDC"}]
    lappend gates $gate $gate
}
lappend strips TAIL
lappend gates TAIL
set x [next [mos XMPAIR n 8 2 18 $x N $strips $gates]]

set x [next [fet XMCIN n {4 0.45 1} $x N GATE HOLD_HB DIN]]
set x [next [fet XMCFB n {4 0.45 1} $x N MIRROR PD_HB DFB]]
set x [next [fet XMRESET n {2 0.45 1} $x N HOLDC HRESET_H VREF]]
set holdX [expr {$x - $gap/2.0}]
set x [next [fet XMARM n {0.5 4 1} $x N HOLDC VBN ARMSW]]
set x [next [fet XMARMSW n {1 0.45 1} $x N ARMSW ARM_H VSS]]

# row N joins
foreach {from to} {XMTAIL XMPAIR XMPAIR XMCIN XMCIN XMCFB XMCFB XMRESET XMRESET XMARM XMARM XMARMSW} {
    bridge N low VSS $from $to
}
bridge N low TAIL XMTAIL XMPAIR
bridge N low DIN XMPAIR XMCIN
lowBar N DFB $right(XMPAIR) $left(XMCFB)
bridge N low HOLDC XMRESET XMARM
bridge N low ARMSW XMARM XMARMSW
highBar N HOLDC $right(XMPAIR) [expr {$holdX+0.15}]

# ROW P: PMOS
# Mirror over the cascodes, then the charging device over the HOLDC column and the rest of
# the GATE devices, with the long clamp last so that GATE stops at its drain. GATE runs on one
# bar under the row and one over the charging devices, with empty levels either side.

set nBandTop [expr {[highY N HOLDC] + 0.15}]
makeRow P [expr {$nBandTop + 2.85}] 5 5 \
    {VDDA 0 GATE 2 MIRROR 4 HOLDC 4 SENSE 4} \
    {MIRROR 0 GATE 0 HOLD_HB 0 PD_HB 1 SENSE 0}

set strips {VDDA VDDA}
set gates {VDDA}
foreach drain {MIRROR GATE GATE MIRROR MIRROR GATE GATE MIRROR} {
    lappend strips $drain VDDA
    lappend gates MIRROR MIRROR
}
lappend strips VDDA
lappend gates VDDA
set x [next [mos XMMIRROR p 5 0.7 18 [expr {$holdX - 26.0}] P $strips $gates]]

set x [next [fet XMCHARGE p {3.2 0.45 1} $x P HOLDC GATE VDDA]]
set x [next [fet XMSENSE p {2 0.45 1} $x P SENSE GATE VDDA]]
set x [next [fet XMDIODE p {1 0.45 1} $x P GATE GATE VDDA]]

# XMHOLD and XMPD on one shared GATE strip
set x [next [mos XMHOLDPD p 0.5 0.45 2 $x P {VDDA GATE VDDA} {HOLD_HB PD_HB}]]
set x [next [fet XMCLAMP p {0.5 10 1} $x P GATE SENSE VDDA GATE]]

# row P joins
foreach {from to} {XMMIRROR XMCHARGE XMCHARGE XMSENSE XMSENSE XMDIODE XMDIODE XMHOLDPD XMHOLDPD XMCLAMP} {
    bridge P low VDDA $from $to
}
lowBar P GATE $right(XMMIRROR) $left(XMDIODE)
foreach {from to} {XMDIODE XMHOLDPD XMHOLDPD XMCLAMP} { bridge P low GATE $from $to }
bridge P high GATE XMCHARGE XMSENSE
bridge P high GATE XMSENSE XMDIODE

# ROW S: SENSE SINK
# The 80 um sink spans the clamp devices below it.

makeRow S [expr {[highY P GATE] + 1.15}] 2 0.5 {VSS 0 SENSE 1} {VBN 0}
fet XMSENSEN n {0.5 80 1} [expr {$left(XMCLAMP) - 70.0}] S SENSE VBN VSS

# HOLD ARRAY UNDER ROW N
# HOLDC leaves between the two upper core units, straight under the HOLDC column.

set arrayX [expr {$holdX - 3*$pitch}]
set arrayY 0.0
holdArray
set exitX $holdX
set exitY [expr {$arrayY + 5*$pitch + 0.5}]
topPlate [expr {$exitX-0.9}] [expr {[unitY 3]-2.5}] [expr {$exitX+0.9}] $exitY
topDown $exitX $exitY

# VSS from the bottom plate of the upper left dummy
set tapX [unitX 0]
plate [expr {$tapX-1.0}] [expr {[unitY 4]+13.0}] [expr {$tapX+1.0}] [expr {$exitY+0.5}]
via via4 $tapX $exitY
riser VSS $tapX $exitY [lowY N VSS] 0 3

# RISERS AND JOGS
# Jogs between row N and row P carry VBN, HOLD_HB and PD_HB.

set jogVBN [expr {$nBandTop + 0.75}]
set jogHold [expr {$nBandTop + 1.35}]
set jogPD [expr {$nBandTop + 1.95}]

# HOLDC column: array, reset and arm drains, pair gates, charging device
riser HOLDC $exitX $exitY [lowY N HOLDC] 0 3
riser HOLDC $exitX [lowY N HOLDC] [highY N HOLDC]
riser HOLDC $exitX [highY N HOLDC] [lowY P HOLDC]

# GATE and MIRROR up from the cascodes, and the two diode connections
set x [expr {$left(XMCIN) + 0.3}]
riser GATE $x [lowY N GATE] [lowY P GATE]
set x [expr {$left(XMCFB) + 0.3}]
riser MIRROR $x [lowY N MIRROR] [lowY P MIRROR]
set x [expr {$left(XMMIRROR) + 0.3}]
riser MIRROR $x [lowY P MIRROR] [highY P MIRROR]
set x [expr {$left(XMDIODE) + 0.3}]
riser GATE $x [lowY P GATE] [highY P GATE]

# control lines
set holdFrom [expr {$left(XMCIN) + 0.9}]
set holdTo [expr {$left(XMHOLDPD) + 0.3}]
riser HOLD_HB $holdFrom [highY N HOLD_HB] $jogHold 3 4
jog HOLD_HB $jogHold $holdFrom $holdTo
riser HOLD_HB $holdTo $jogHold [highY P HOLD_HB] 4 3

set pdFrom [expr {$left(XMCFB) + 0.9}]
set pdTo [expr {$left(XMHOLDPD) + 0.9}]
riser PD_HB $pdFrom [highY N PD_HB] $jogPD 3 4
jog PD_HB $jogPD $pdFrom $pdTo
riser PD_HB $pdTo $jogPD [highY P PD_HB] 4 3

# VBN: tail, arm sink and the SENSE sink
set vbnFrom [expr {$left(XMTAIL) + 0.3}]
set vbnTo [expr {$left(XMARM) + 0.3}]
set vbnUp [expr {$left(XMSENSEN) + 2.0}]
riser VBN $vbnFrom [highY N VBN] $jogVBN 3 4
jog VBN $jogVBN $vbnFrom $vbnTo
riser VBN $vbnTo $jogVBN [highY N VBN] 4 3
riser VBN $vbnUp $jogVBN [highY S VBN] 4 3

# SENSE: sink drain down to the clamp gate and the sense drain
riser SENSE [expr {$left(XMCLAMP) + 0.9}] [lowY S SENSE] [highY P SENSE]
riser SENSE [expr {$left(XMSENSE) + 0.3}] [lowY S SENSE] [lowY P SENSE]

# VSS of the sink down to row N, left of the mirror
riser VSS [expr {$left(XMSENSEN) + 1.0}] [lowY S VSS] [lowY N VSS]


# PORTS
# Each port is labelled on its own bar or jog; the unused bias and control lines get pads
# along the top edge.

proc barLabel {net y x1 x2 {layer metal3}} {
    portLabel $net $layer $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

barLabel VSS [lowY N VSS] $left(XMTAIL) [expr {$left(XMTAIL)+1.0}]
barLabel VDDA [lowY P VDDA] $left(XMMIRROR) [expr {$left(XMMIRROR)+1.0}]
barLabel VREF [lowY N VREF] $left(XMRESET) [expr {$left(XMRESET)+1.0}]
barLabel IN [highY N IN] $left(XMPAIR) [expr {$left(XMPAIR)+1.0}]
barLabel HOLDC [highY N HOLDC] $left(XMPAIR) [expr {$left(XMPAIR)+1.0}]
barLabel HRESET_H [highY N HRESET_H] $left(XMRESET) [expr {$left(XMRESET)+1.0}]
barLabel ARM_H [highY N ARM_H] $left(XMARMSW) [expr {$left(XMARMSW)+1.0}]
barLabel VBN $jogVBN [expr {$vbnFrom+1.0}] [expr {$vbnFrom+2.0}] metal5
barLabel HOLD_HB $jogHold [expr {$holdFrom+1.0}] [expr {$holdFrom+2.0}] metal5
barLabel PD_HB $jogPD [expr {$pdFrom+1.0}] [expr {$pdFrom+2.0}] metal5

set padY [expr {[highY S VBN] + 1.5}]
set padX [expr {$left(XMSENSEN) + 10.0}]
foreach net {VBNC VBP VBPC PD_H ARM_HB HOLD_H HRESET_HB} {
    portLabel $net metal4 [expr {$padX-0.15}] [expr {$padY-0.5}] [expr {$padX+0.15}] [expr {$padY+0.5}]
    set padX [expr {$padX + 2.0}]
}

select top cell
gds write peakhold.gds
quit -noprompt
