# Side of the centring unit XCHC in um, the same as in cells/peakhold.cir. The array pitch
# takes any side up to 25.77.
set centreSide 14.5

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
# tied to that strip in Metal1 at its lower gate contact. Options, each a list of nets: short
# (bars end just past their last strip), tight (bars span their own strips and gates only), up
# (strips, or the body, go up to a bar over the device), both (strips go down and up), open
# (strips left to the caller) and down (gates taken down from their lower contacts). Returns
# the right edge.

proc mos {name type w l nf x0 row strips gates {options {}}} {
    global left right stripX gateX deviceY
    if {[llength $strips] == 2 && $nf > 1} {
        set pair $strips
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} { lappend strips [lindex $pair [expr {$i % 2}]] }
    }
    if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
    foreach key {short tight up both open down} { set $key {} }
    dict for {key value} $options { set $key $value }
    set body [expr {$type eq "n" ? "VSS" : "VDDA"}]
    set p [expr {$l + 0.38}]
    set smax [expr {$nf*$p/2.0}]

    set tied {}
    if {$nf > 2 && [lindex $gates 0] eq [lindex $strips 0]} { lappend tied 0 }
    if {$nf > 2 && [lindex $gates end] eq [lindex $strips end]} { lappend tied [expr {$nf-1}] }
    set low {}
    set high {}
    if {$body in $up} { lappend high $body } else { lappend low $body }
    foreach net $strips {
        if {$net ni $up && $net ni $open && $net ni $low} { lappend low $net }
    }
    for {set i 0} {$i < $nf} {incr i} {
        set net [lindex $gates $i]
        if {$i in $tied} continue
        if {$net in $down} {
            if {$net ni $low} { lappend low $net }
        } elseif {$net ni $high} {
            lappend high $net
        }
    }
    foreach net [concat $up $both] {
        if {$net ni $high} { lappend high $net }
    }

    # a device stands on the row base, or in a hanging row hangs from the first gate bar
    global rowBase rowLevels rowHang
    set half [expr {$smax + 1.3}]
    set cx [expr {$x0 + $half}]
    set ring [expr {$w/2.0 + 0.67}]
    if {[info exists rowHang($row)]} {
        set cy [expr {[highY $row $rowHang($row)] - 0.5 - $ring}]
    } else {
        set cy [expr {$rowBase($row) + ($rowLevels($row) - 1)*0.6 + 0.5 + $ring}]
    }
    place sg13_hv_${type}mos $name $cx $cy w $w l $l nf $nf guard 1 viagate 0 viasrc 0 viadrn 0
    set left($name) $x0
    set right($name) [expr {$x0 + 2*$half}]
    set deviceY($name) $cy
    for {set i 0} {$i <= $nf} {incr i} {
        set stripX($name,$i) [expr {$cx + ($i - $nf/2.0)*$p}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gateX($name,$i) [expr {$cx + ($i + 0.5 - $nf/2.0)*$p}]
    }

    # bars, over the whole device unless kept to their own strips or gates
    foreach side {low high} {
        foreach net [set $side] {
            set from $x0
            set to $right($name)
            if {$net in $tight || $net in $short} {
                set xs {}
                foreach i [lsearch -exact -all $strips $net] { lappend xs $stripX($name,$i) }
                if {($side eq "high") == ($net ni $down)} {
                    foreach i [lsearch -exact -all $gates $net] {
                        if {$i ni $tied} { lappend xs $gateX($name,$i) }
                    }
                }
                set xs [lsort -real $xs]
                set to [expr {[lindex $xs end] + 0.3}]
                if {$net in $tight} { set from [expr {[lindex $xs 0] - 0.3}] }
            }
            ${side}Bar $row $net $from $to
        }
    }

    # strips to their bars, each from the end of the strip that faces its bar
    set reach [expr {$w/2.0 - 0.25}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $strips $i]
        set x $stripX($name,$i)
        if {$net in $open} continue
        if {$net ni $up} {
            set y [expr {$cy - $reach}]
            rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
            rect metal2 [expr {$x-0.1}] [expr {$y+0.15}] [expr {$x+0.1}] [lowY $row $net]
            via via2 $x [lowY $row $net]
        }
        if {$net in $up || $net in $both} {
            set y [expr {$cy + $reach}]
            rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
            set next {}
            foreach j [list [expr {$i-1}] $i] {
                if {$p < 1.0 && $j >= 0 && $j < $nf && $j ni $tied && [lindex $gates $j] eq $net} { set next $j }
            }
            if {$next ne ""} {
                # too close for a strip via of its own, so the strip joins its gate's riser
                set top [expr {$cy + $w/2.0 + 0.22}]
                rect metal2 [expr {$x-0.1}] [expr {$y-0.15}] $gateX($name,$next) [expr {$top+0.1}]
            } else {
                rect metal2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [highY $row $net]
                via via2 $x [highY $row $net]
            }
        }
    }

    # gates up to their bars, dummies onto their outer strips
    set pad [expr {$w/2.0 + 0.22}]
    for {set i 0} {$i < $nf} {incr i} {
        set x $gateX($name,$i)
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
        set net [lindex $gates $i]
        set h 0.115
        rect metal1 [expr {$x-0.215}] [expr {$top-0.105}] [expr {$x+0.215}] [expr {$top+0.105}]
        if {$net in $down} {
            # narrow, to clear the source strips that also go down
            if {$p < 1.0} { set h 0.1 }
            set y [lowY $row $net]
            set contact $bottom
            set end [expr {$bottom+0.145}]
            rect metal1 [expr {$x-0.215}] [expr {$bottom-0.105}] [expr {$x+0.215}] [expr {$bottom+0.105}]
        } else {
            set y [highY $row $net]
            set contact $top
            set end [expr {$top-0.145}]
        }
        rect via1 [expr {$x-$h}] [expr {$contact-0.105}] [expr {$x+$h}] [expr {$contact+0.105}]
        rect metal2 [expr {$x-$h}] $end [expr {$x+$h}] $y
        set v [expr {$h < 0.115 ? 0.1 : 0.15}]
        rect via2 [expr {$x-$v}] [expr {$y-0.15}] [expr {$x+$v}] [expr {$y+0.15}]
    }

    # body from the guard ring corner
    set bx [expr {$cx - $smax - 0.51}]
    if {$body in $up} {
        set by [expr {$cy + $w/2.0 + 0.59}]
        set y [highY $row $body]
    } else {
        set by [expr {$cy - $w/2.0 - 0.59}]
        set y [lowY $row $body]
    }
    via via1 $bx $by
    rect metal2 [expr {$bx-0.15}] $by [expr {$bx+0.15}] $y
    via via2 $bx $y
    return $right($name)
}

# plain device: drain, gate, source as in the netlist; w is per finger
proc fet {name type size x0 row d g s {options {}}} {
    lassign $size w l nf
    return [mos $name $type $w $l $nf $x0 $row [list $d $s] $g $options]
}

# drain, source as above, with the drain strip on the right
proc tef {name type size x0 row d g s {options {}}} {
    lassign $size w l nf
    return [mos $name $type $w $l $nf $x0 $row [list $s $d] $g $options]
}

# strip straight up in Metal4, through a via stack
proc stripRiser {net name i y2 {shift 0}} {
    global stripX deviceY
    stripTap $name $i $shift
    riser $net $stripX($name,$i) [expr {$deviceY($name) + $shift}] $y2 0 3
}

# via stack from a strip, shift um above its middle, onto a riser that passes over it, with
# pads for M2.d and M3.d
proc stripTap {name i {shift 0}} {
    global stripX deviceY
    set x $stripX($name,$i)
    set y [expr {$deviceY($name) + $shift}]
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    via metal2 $x $y 0.4
    via metal3 $x $y 0.4
    via via2 $x $y
    via via3 $x $y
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
    {VSS 0 TAIL 1 HOLDC 2 DIN 3 VREF 3 ARMSW 3 DFB 5} \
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

# cascode drains on the right, to go straight up to the mirror
set x [next [tef XMCIN n {4 0.45 1} $x N GATE HOLD_HB DIN {open GATE}]]
set x [next [tef XMCFB n {4 0.45 1} $x N MIRROR PD_HB DFB {open MIRROR}]]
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

# ROW G: GATE DEVICES
# The charging, sense, diode, hold and clamp devices hang from the GATE bar, which runs right
# under the mirror's GATE strips. The charging device has its drain on the HOLDC column, and the
# GATE cascode comes up through the clamp drain, so the bar spans little more than the mirror's
# middle. The hold and clamp gates are taken from below. The VDDA bar runs under the SENSE bar,
# because SENSE falls through the hold and would pull HOLDC's bar in row N down with it.

set nBandTop [expr {[highY N HOLDC] + 0.15}]
makeRow G [expr {$nBandTop + 2.85}] 4 3.2 \
    {HOLD_HB 0 PD_HB 0 SENSE 1 VDDA 2 HOLDC 3} \
    {GATE 0}
set rowHang(G) GATE

# right to left, each well 0.1 um into the next
set x [expr {$holdX - 1.3}]
fet XMCHARGE p {3.2 0.45 1} $x G HOLDC GATE VDDA {tight {HOLDC GATE}}
set x [expr {$x + 0.1 - 3.43}]
fet XMSENSE p {2 0.45 1} $x G SENSE GATE VDDA {tight {SENSE GATE}}
set x [expr {$x + 0.1 - 3.43}]
fet XMDIODE p {1 0.45 1} $x G GATE GATE VDDA {tight GATE up GATE}

# XMHOLD and XMPD on one shared GATE strip
set x [expr {$x + 0.1 - 4.26}]
mos XMHOLDPD p 0.5 0.45 2 $x G {VDDA GATE VDDA} {HOLD_HB PD_HB} \
    {tight {GATE HOLD_HB PD_HB} up GATE down {HOLD_HB PD_HB}}

# clamp drain on the GATE cascode's riser; its well stays clear of the hold device
set x [expr {$stripX(XMCIN,1) + 1.3 - 12.98}]
tef XMCLAMP p {0.5 10 1} $x G GATE SENSE VDDA {open GATE tight SENSE down SENSE}
lowBar G VDDA $right(XMCLAMP) $left(XMHOLDPD)

# ROW P: MIRROR
# The mirror stands on the GATE bar. Its GATE strips are the middle four (M M G G G G M M) and
# are the only ones taken down; the MIRROR and VDDA strips go up to bars over the gates. The
# MIRROR cascode comes up over the second MIRROR strip.

set gateY [highY G GATE]
makeRow P $gateY 1 5 {GATE 0} {MIRROR 0 VDDA 2}

set strips {VDDA VDDA}
set gates {VDDA}
foreach drain {MIRROR MIRROR GATE GATE GATE GATE MIRROR MIRROR} {
    lappend strips $drain VDDA
    lappend gates MIRROR MIRROR
}
lappend strips VDDA
lappend gates VDDA
set x [expr {$stripX(XMCFB,1) - 1.3 - 4*1.08}]
mos XMMIRROR p 5 0.7 18 $x P $strips $gates {tight GATE up {MIRROR VDDA}}

# GATE bar: clamp drain, mirror strips and the charging gate
set from [expr {min($stripX(XMCLAMP,1), $stripX(XMMIRROR,6)) - 0.3}]
set to [expr {max($gateX(XMCHARGE,0), $stripX(XMMIRROR,12)) + 0.3}]
highBar G GATE $from $to

# ROW S: SENSE SINK
# The 80 um sink stands over the mirror, its drain over the clamp gate.

makeRow S [expr {[highY P VDDA] + 1.15}] 2 0.5 {VSS 0 SENSE 1} {VBN 0}
fet XMSENSEN n {0.5 80 1} [expr {$gateX(XMCLAMP,0) - 3.5}] S SENSE VBN VSS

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
# Jogs between row N and row G carry VBN, HOLD_HB and PD_HB.

set jogVBN [expr {$nBandTop + 0.75}]
set jogHold [expr {$nBandTop + 1.35}]
set jogPD [expr {$nBandTop + 1.95}]

# HOLDC column: array, reset and arm drains, pair gates, charging device
riser HOLDC $exitX $exitY [lowY N HOLDC] 0 3
riser HOLDC $exitX [lowY N HOLDC] [highY N HOLDC]
riser HOLDC $exitX [highY N HOLDC] [lowY G HOLDC]

# GATE and MIRROR straight up from the cascode drains
# The stacks sit 1.2 um up the 4 um strips, as high as the gate contact's Metal2 allows.
stripRiser GATE XMCIN 1 $gateY 1.2
stripTap XMCLAMP 1
stripRiser MIRROR XMCFB 1 [highY P MIRROR] 1.2

# mirror VDDA down to the row G bar, over the charging device's ring
set x [expr {$right(XMCHARGE) - 0.35}]
riser VDDA $x [lowY G VDDA] [highY P VDDA]

# control lines
set holdFrom [expr {$left(XMCIN) + 0.3}]
set holdTo $gateX(XMHOLDPD,0)
riser HOLD_HB $holdFrom [highY N HOLD_HB] $jogHold 3 4
jog HOLD_HB $jogHold $holdFrom $holdTo
riser HOLD_HB $holdTo $jogHold [lowY G HOLD_HB] 4 3

set pdFrom [expr {$left(XMCFB) + 0.9}]
set pdTo $gateX(XMHOLDPD,1)
riser PD_HB $pdFrom [highY N PD_HB] $jogPD 3 4
jog PD_HB $jogPD [expr {min($pdFrom, $pdTo) - 0.3}] [expr {max($pdFrom, $pdTo)}]
riser PD_HB $pdTo $jogPD [lowY G PD_HB] 4 3

# VBN: tail, arm sink and the SENSE sink
set vbnFrom [expr {$left(XMTAIL) + 0.3}]
set vbnTo [expr {$left(XMARM) + 0.3}]
set vbnUp [expr {$stripX(XMSENSEN,0) + 0.7}]
riser VBN $vbnFrom [highY N VBN] $jogVBN 3 4
jog VBN $jogVBN $vbnFrom $vbnTo
riser VBN $vbnTo $jogVBN [highY N VBN] 4 3
riser VBN $vbnUp $jogVBN [highY S VBN] 4 3

# SENSE: sink drain down to the clamp gate and the sense drain, left of the mirror
set x $stripX(XMSENSEN,0)
riser SENSE $x [lowY S SENSE] [lowY G SENSE]
lowBar G SENSE [expr {$x-0.15}] [expr {$stripX(XMSENSE,0)+0.3}]

# VSS of the sink down to row N
riser VSS [expr {$x - 0.7}] [lowY S VSS] [lowY N VSS]


# PORTS
# Each port is labelled on its own bar or jog; the unused bias and control lines get pads
# along the top edge.

proc barLabel {net y x1 x2 {layer metal3}} {
    portLabel $net $layer $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

barLabel VSS [lowY N VSS] $left(XMTAIL) [expr {$left(XMTAIL)+1.0}]
barLabel VDDA [lowY G VDDA] $left(XMCLAMP) [expr {$left(XMCLAMP)+1.0}]
barLabel VREF [lowY N VREF] $left(XMRESET) [expr {$left(XMRESET)+1.0}]
barLabel IN [highY N IN] $left(XMPAIR) [expr {$left(XMPAIR)+1.0}]
barLabel HOLDC [highY N HOLDC] $left(XMPAIR) [expr {$left(XMPAIR)+1.0}]
barLabel HRESET_H [highY N HRESET_H] $left(XMRESET) [expr {$left(XMRESET)+1.0}]
barLabel ARM_H [highY N ARM_H] $left(XMARMSW) [expr {$left(XMARMSW)+1.0}]
barLabel VBN $jogVBN [expr {$vbnFrom+1.0}] [expr {$vbnFrom+2.0}] metal5
barLabel HOLD_HB $jogHold [expr {$holdFrom+1.0}] [expr {$holdFrom+2.0}] metal5
barLabel PD_HB [highY N PD_HB] $left(XMCFB) [expr {$left(XMCFB)+1.0}]

set padY [expr {[highY S VBN] + 1.5}]
set padX [expr {$left(XMSENSEN) + 10.0}]
foreach net {VBNC VBP VBPC PD_H ARM_HB HOLD_H HRESET_HB} {
    portLabel $net metal4 [expr {$padX-0.15}] [expr {$padY-0.5}] [expr {$padX+0.15}] [expr {$padY+0.5}]
    set padX [expr {$padX + 2.0}]
}

select top cell
gds write peakhold.gds
quit -noprompt
