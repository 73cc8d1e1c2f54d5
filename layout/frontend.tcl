# Z NULL SIZES
# Width per finger, length and finger count of the Z null devices
set zlinkN     {10 0.45 1}
set zlinkP     {12 0.4 2}
set zjoinN     {0.5 0.45 1}
set nullTail   {4 2 4}
set nullPair   {4 4 1}
set nullMirror {2 2 1}
set senseN     {2 0.45 2}
set senseP     {4 0.4 2}
set trimHold   {1 0.45 1}
set trimDummy  {0.5 0.45 1}
set rZero      {1 120}
set cHoldSide  25.77

# A frontend.mag in the folder would be read back without its generated subcells.
load frontend

# HELPERS

source [file join [file dirname [info script]] draw.tcl]

proc uniq {items} {
    set out {}
    foreach item $items { if {$item ni $out} { lappend out $item } }
    return $out
}

# NETS AND TRACKS
# Every net has one vertical Metal4 line at the left edge and a Metal3 track in each
# channel that it uses. Devices sit in rows above the channels and drop Metal4 stubs onto
# the tracks.

# The high-impedance nodes of the X loop and the Z null have supplies, VREF, Y or static
# control lines beside them, and a track stops at its last stub. Full-width tracks in netlist
# order cost 0.6 dB of transimpedance, ZOUT beside VBN closed a second path round the Z null
# loop through the sinks, and GAIN beside TAIL took 6 degrees from the X loop. The clamp,
# reset and Rf lines switch in every window and run together at the top of a channel.
set nets {
    VSS X VDDA XFB PD_H Z VREF ZOUT PD_HB TRIM TEST_H TRIMFB TEST_HB TRIMCAP TAIL SPARE
    INJ GAIN Y MIRROR VBN INJMID VBNC GATE VBP DY VBPC DFB PBIAS XSRC NBIAS ZSRC PCASC
    XSINK PAIRCASC ZSINK XCAP RFLOW INJTOP NULLTAIL NULLDIODE TRIMREF
    XCLAMP_H XCLAMP_HB ZRESET_H ZRESET_HB RFOPEN_H RFOPEN_HB
}
# NULLOUT and NULLSENSE stay off the tracks, since a track beside TRIM or TRIMCAP put 9 fF
# between the null amplifier output and the held gate. Their stubs drop to a Metal5 strap just
# above the channel. SPARE keeps NULLOUT's old track empty, so the other tracks keep their places.
set localNets {NULLOUT NULLSENSE}

set ports {VDDA VSS VREF X XFB Y Z INJ VBN VBNC VBP VBPC PD_H PD_HB TEST_H TEST_HB
    XCLAMP_H XCLAMP_HB ZRESET_H ZRESET_HB RFOPEN_H RFOPEN_HB TRIM TRIMFB}

set pitch 0.8
set channelHeight [expr {[llength $nets]*$pitch + 0.6}]
set rowLeft 52.0
set channel 0

proc track {net} {
    global nets pitch channelBase channel
    set index [lsearch -exact $nets $net]
    if {$index < 0} { error "no track for $net" }
    return [expr {$channelBase($channel) + 0.45 + $index*$pitch}]
}

proc spineX {net} {
    global nets pitch
    return [expr {1.0 + [lsearch -exact $nets $net]*$pitch}]
}

proc makeChannel {number y} {
    global channelBase channel
    set channelBase($number) $y
    set channel $number
}

# a track runs from the net's line at the left edge to its last stub in the channel
# Metal5 strap of a local net across its stubs
proc drawLocal {net} {
    global localLevel localReach
    set xs [lsort -real $localReach($net)]
    rect metal5 [expr {[lindex $xs 0]-0.15}] [expr {$localLevel-0.15}] \
        [expr {[lindex $xs end]+0.15}] [expr {$localLevel+0.15}]
}

proc drawTracks {} {
    global reach channel
    foreach key [array names reach] {
        lassign [split $key ,] channel net
        set t [track $net]
        rect metal3 [spineX $net] [expr {$t-0.15}] [expr {$reach($key)+0.15}] [expr {$t+0.15}]
        via via3 [spineX $net] $t
    }
}

# Metal4 from (x, y) down to the net's track; bar 1 puts a via onto the Metal3 at the top
proc stub {net x y {bar 1}} {
    global reach channel localNets localLevel localReach
    if {$net in $localNets} {
        set ys $localLevel
        if {$bar} { via via3 $x $y }
        rect metal4 [expr {$x-0.15}] $ys [expr {$x+0.15}] $y
        via via4 $x $ys
        lappend localReach($net) $x
        return
    }
    set key $channel,$net
    if {![info exists reach($key)] || $reach($key) < $x} { set reach($key) $x }
    set t [track $net]
    if {$bar} { via via3 $x $y }
    via via3 $x $t
    rect metal4 [expr {$x-0.15}] $t [expr {$x+0.15}] $y
}

# MOS DEVICES
# strips: the nets of the nf+1 source/drain strips left to right ({D S} alternates them),
# gates: one net or one per finger. Strip nets and the body get Metal3 bars below the
# device and gate nets bars above it. Returns the right edge.

set stubShift 0.0

# low: the order of the bars below the device, nearest first, where it matters
proc mos {name type w l nf x0 ybase body strips gates {low {}}} {
    global stubShift
    if {[llength $strips] == 2} {
        set pair $strips
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} { lappend strips [lindex $pair [expr {$i % 2}]] }
    }
    if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
    set p [expr {$l + 0.38}]
    set smax [expr {$nf*$p/2.0}]
    if {![llength $low]} { set low [uniq [concat $strips [list $body]]] }
    set high [uniq $gates]
    set nstub [expr {[llength $low] + [llength $high]}]
    set half [expr {max($smax + 1.3, ($nstub*0.6 + 0.3)/2.0 + $stubShift)}]
    set cx [expr {$x0 + $half}]
    set ring [expr {$w/2.0 + 0.67}]
    set cy [expr {$ybase + $ring + 0.5 + ([llength $low]-1)*0.6}]

    # Narrow strips are too short for a via of our own, so the generator's are kept there.
    set sdvia [expr {$w < 0.5 ? 100 : 0}]
    place sg13_hv_${type}mos $name $cx $cy w $w l $l nf $nf guard 1 viagate 0 \
        viasrc $sdvia viadrn $sdvia

    set stubx [expr {$x0 + 0.3 + $stubShift}]
    set k 0
    foreach net $low {
        set y [expr {$cy - $ring - 0.5 - $k*0.6}]
        rect metal3 $x0 [expr {$y-0.15}] [expr {$x0+2*$half}] [expr {$y+0.15}]
        set bar($net) $y
        stub $net $stubx $y
        set stubx [expr {$stubx + 0.6}]
        incr k
    }
    set k 0
    foreach net $high {
        set y [expr {$cy + $ring + 0.5 + $k*0.6}]
        rect metal3 $x0 [expr {$y-0.15}] [expr {$x0+2*$half}] [expr {$y+0.15}]
        set gbar($net) $y
        stub $net $stubx $y
        set stubx [expr {$stubx + 0.6}]
        incr k
    }

    # source and drain strips down to their bars
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf/2.0)*$p}]
        set y $bar([lindex $strips $i])
        if {$sdvia == 0} {
            rect via1 [expr {$x-0.1}] [expr {$cy-0.1}] [expr {$x+0.1}] [expr {$cy+0.1}]
        } else {
            # widen the end contact away from the gate to reach the Metal1 area
            set out [expr {$i == 0 ? -1 : 1}]
            rect metal1 [expr {$x+$out*0.25}] [expr {$cy-0.3}] [expr {$x-$out*0.03}] [expr {$cy+0.3}]
        }
        rect metal2 [expr {$x-0.1}] [expr {$cy+0.15}] [expr {$x+0.1}] $y
        via via2 $x $y
    }

    # gates up to their bars; the lower gate pads only grow to the Metal1 area
    set pad [expr {$w/2.0 + 0.22}]
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx + ($i + 0.5 - $nf/2.0)*$p}]
        set y $gbar([lindex $gates $i])
        set top [expr {$cy + $pad}]
        set bottom [expr {$cy - $pad}]
        rect metal1 [expr {$x-0.215}] [expr {$top-0.105}] [expr {$x+0.215}] [expr {$top+0.105}]
        rect metal1 [expr {$x-0.3}] [expr {$bottom-0.08}] [expr {$x+0.3}] [expr {$bottom+0.08}]
        rect via1 [expr {$x-0.115}] [expr {$top-0.105}] [expr {$x+0.115}] [expr {$top+0.105}]
        rect metal2 [expr {$x-0.115}] [expr {$top-0.145}] [expr {$x+0.115}] $y
        via via2 $x $y
    }

    # body from the guard ring corner
    set bx [expr {$cx - $smax - 0.51}]
    set by [expr {$cy - $w/2.0 - 0.59}]
    via via1 $bx $by
    rect metal2 [expr {$bx-0.15}] $by [expr {$bx+0.15}] $bar($body)
    via via2 $bx $bar($body)
    return [expr {$x0 + 2*$half}]
}

# plain device: drain, gate, source, body as in the netlist; w is per finger
proc fet {name type size x0 ybase d g s b {low {}}} {
    lassign $size w l nf
    return [mos $name $type $w $l $nf $x0 $ybase $b [list $d $s] $g $low]
}

# RESISTORS
# rppd without bar: top end (R1) to a bar above, bottom end (R2) and the guard ring below.

proc res {name w l x0 ybase top bottom body} {
    global stubShift
    set low [uniq [list $bottom $body]]
    set half [expr {max($w/2.0 + 1.0, 1.05 + $stubShift)}]
    set cx [expr {$x0 + $half}]
    set ring [expr {$l/2.0 + 1.07}]
    set cy [expr {$ybase + $ring + 0.5 + ([llength $low]-1)*0.6}]
    place rppd $name $cx $cy w $w l $l bar 0
    set stubx [expr {$x0 + 0.3 + $stubShift}]
    set k 0
    foreach net $low {
        set y [expr {$cy - $ring - 0.5 - $k*0.6}]
        rect metal3 $x0 [expr {$y-0.15}] [expr {$x0+2*$half}] [expr {$y+0.15}]
        set bar($net) $y
        stub $net $stubx $y
        set stubx [expr {$stubx + 0.6}]
        incr k
    }
    set end [expr {$l/2.0 + 0.24}]
    set ytop [expr {$cy + $ring + 0.5}]
    rect metal3 $x0 [expr {$ytop-0.15}] [expr {$x0+2*$half}] [expr {$ytop+0.15}]
    stub $top $stubx $ytop
    rect metal2 [expr {$cx-0.15}] [expr {$cy+$end}] [expr {$cx+0.15}] $ytop
    via via2 $cx $ytop
    rect metal2 [expr {$cx-0.15}] [expr {$cy-$end}] [expr {$cx+0.15}] $bar($bottom)
    via via2 $cx $bar($bottom)
    set bx [expr {$cx - $w/2.0 - 0.56}]
    set by [expr {$cy - $l/2.0 - 0.99}]
    via via1 $bx $by
    rect metal2 [expr {$bx-0.15}] $by [expr {$bx+0.15}] $bar($body)
    via via2 $bx $bar($body)
    return [expr {$x0 + 2*$half}]
}

# MIM CAPACITORS
# Units of 25.77 um on a 31 um pitch. Bottom plates (Metal5) and top plates (TopMetal1)
# are joined by straps across the gaps; a net leaves through a via stack down to Metal4.

set cellPitch 31.0

# unit centres of an array with its lower left corner at (x0, y0); row 0 at the bottom
proc unitX {x0 column} { global cellPitch; return [expr {$x0 + ($column + 0.5)*$cellPitch}] }
proc unitY {y0 row} { global cellPitch; return [expr {$y0 + ($row + 0.5)*$cellPitch}] }

# roles is a list of rows from the top, one letter a unit; straps join equal letters.
# top and bottom map a letter to its nets; D (dummy) has its plates shorted.
proc bottomNet {role} {
    global bottomOf
    if {$role eq "."} { return "" }
    return [dict get $bottomOf $role]
}

proc capArray {prefix x0 y0 roles names {side 25.77}} {
    global cellPitch
    set rows [llength $roles]
    set h [expr {$side/2.0 + 0.6}]   ;# Metal5 plate
    set t [expr {$side/2.0 - 0.2}]   ;# TopMetal1 plate
    set index 0
    for {set r 0} {$r < $rows} {incr r} {
        set line [lindex $roles [expr {$rows - 1 - $r}]]
        for {set c 0} {$c < [string length $line]} {incr c} {
            set role [string index $line $c]
            set role_($r,$c) $role
            if {$role eq "."} { continue }
            set x [unitX $x0 $c]
            set y [unitY $y0 $r]
            if {$role eq "D"} {
                set name ${prefix}D$index
                incr index
            } else {
                set name [lindex [dict get $names $role] 0]
                dict set names $role [lrange [dict get $names $role] 1 end]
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
    set columns [string length [lindex $roles 0]]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [unitX $x0 $c]
            set y [unitY $y0 $r]
            set role $role_($r,$c)
            if {$role eq "."} { continue }
            if {$c + 1 < $columns} {
                set other $role_($r,[expr {$c+1}])
                if {[bottomNet $role] eq [bottomNet $other]} {
                    plate [expr {$x+$h-0.5}] [expr {$y-2.0}] [expr {$x+$cellPitch-$h+0.5}] [expr {$y+2.0}]
                }
                if {$role eq $other && $role ne "D"} {
                    topPlate [expr {$x+$t-0.5}] [expr {$y-2.5}] [expr {$x+$cellPitch-$t+0.5}] [expr {$y+2.5}]
                }
            }
            if {$r + 1 < $rows} {
                set other $role_([expr {$r+1}],$c)
                if {[bottomNet $role] eq [bottomNet $other]} {
                    plate [expr {$x-2.0}] [expr {$y+$h-0.5}] [expr {$x+2.0}] [expr {$y+$cellPitch-$h+0.5}]
                }
                if {$role eq $other && $role ne "D"} {
                    topPlate [expr {$x-2.5}] [expr {$y+$t-0.5}] [expr {$x+2.5}] [expr {$y+$cellPitch-$t+0.5}]
                }
            }
        }
    }
}

# top plates onto NET below unit 0 of an array, bottom plates onto VSS below unit 1
proc capTaps {x0 y0 net} {
    set ux [unitX $x0 0]
    topPlate [expr {$ux-1.5}] [expr {$y0-3.5}] [expr {$ux+1.5}] [expr {$y0+3.0}]
    topDown $ux [expr {$y0-2.5}]
    stub $net $ux [expr {$y0-2.5}] 0
    set ux [unitX $x0 1]
    plate [expr {$ux-1.0}] [expr {$y0-3.5}] [expr {$ux+1.0}] [expr {$y0+2.5}]
    via via4 $ux [expr {$y0-2.5}]
    stub VSS $ux [expr {$y0-2.5}] 0
}

# LABELS
# A port is labelled on a Metal4 patch at the top of its line.

proc pin {net x y} {
    rect metal4 [expr {$x-0.15}] [expr {$y-0.5}] [expr {$x+0.15}] [expr {$y+0.5}]
    box [snap [expr {$x-0.15}]]um [snap [expr {$y-0.5}]]um [snap [expr {$x+0.15}]]um [snap [expr {$y+0.5}]]um
    label $net c metal4
    port make
}

# ROW BOOKKEEPING

set gap 2.5
proc next {right} { global gap; return [expr {$right + $gap}] }

proc startRow {number y} {
    global rowBase channelHeight
    makeChannel $number $y
    set rowBase [expr {$y + $channelHeight + 1.0}]
}

# top of everything drawn so far above the row base, for the next channel
proc rowTop {} {
    select top cell
    return [lindex [box values] 3]
}

# ROW 0: NMOS

startRow 0 0.0
set x $rowLeft
foreach {name d g s} {
    XMPFEED PBIAS VBN VSS  XMNDIODE NBIAS NBIAS VSS  XMCFEED PCASC NBIAS VSS
} {
    set x [next [fet $name n {2 2 1} $x $rowBase $d $g $s VSS]]
}
set x [next [fet XMKDIODE n {2 0.45 1} $x $rowBase PAIRCASC PAIRCASC VSS VSS]]
foreach {name d g} {
    XMNOFF NBIAS PD_H  XMKOFF PAIRCASC PD_H  XMTOFF TAIL PD_H  XMMOFF MIRROR PD_H
    XMAOFF GAIN PD_H
} {
    set x [next [fet $name n {1 0.45 1} $x $rowBase $d $g VSS VSS]]
}

# input mirror: D A A D with a dummy finger at each end
set x [next [mos XMLOAD n 8 4 10 $x $rowBase VSS \
    {VSS VSS MIRROR VSS GAIN VSS GAIN VSS MIRROR VSS VSS} \
    {VSS MIRROR MIRROR MIRROR MIRROR MIRROR MIRROR MIRROR MIRROR VSS}]]
set x [next [fet XMADIODE n {1.25 0.45 1} $x $rowBase GAIN GAIN VSS VSS]]
set x [next [fet XMDRIVE n {1.25 0.45 8} $x $rowBase GATE GAIN VSS VSS]]

# X and Z sinks on one diffusion, Z Z X X X X Z, with the half units beside
set x [next [fet XMSINKZHALF n {1.65 2 1} $x $rowBase ZSINK NBIAS VSS VSS]]
set x [next [mos XMSINK n 2 2 7 $x $rowBase VSS \
    {VSS ZSINK VSS XSINK VSS XSINK VSS ZSINK} NBIAS]]
set x [next [fet XMTRIM n {1 2 1} $x $rowBase ZSINK TRIMFB VSS VSS]]
foreach {name d s} {XMSCASX1 X XSINK XMSCASZ1 ZOUT ZSINK XMSCASZ2 ZOUT ZSINK XMSCASX2 X XSINK} {
    set x [next [fet $name n {2 2 2} $x $rowBase $d VBNC $s VSS]]
}

set x [next [fet XMRFN n {10 0.45 8} $x $rowBase RFLOW RFOPEN_HB VREF VSS]]
foreach {name d g s size} {
    XMTESTN INJTOP TEST_H X {2 0.45 1}  XMHOLDN INJTOP TEST_HB VREF {2 0.45 1}
    XMXCLN X XCLAMP_H VREF {0.5 8 1}  XMZRSN Z ZRESET_H VREF {4 0.45 1}
} {
    set x [next [fet $name n $size $x $rowBase $d $g $s VSS]]
}

# ROW 1: PMOS

startRow 1 [expr {[rowTop] + 1.0}]
set x $rowLeft
foreach {name d g size} {
    XMPDIODE PBIAS PBIAS {4 2 2}  XMNFEED NBIAS VBP {4 2 2}  XMCDIODE PCASC PCASC {4 2 1}
    XMKFEED PAIRCASC PBIAS {4 2 2}  XMPOFF PBIAS PD_HB {1 0.45 1}  XMCOFF PCASC PD_HB {1 0.45 1}
    XMABIAS GAIN PBIAS {4 2 1}  XMGATE GATE GATE {1 0.8 24}  XMGOFF GATE PD_HB {1 0.45 1}
} {
    set x [next [fet $name p $size $x $rowBase $d $g VDDA VDDA]]
}
set x [next [fet XMTAIL p {4 2 28} $x $rowBase TAIL PBIAS VDDA VDDA]]

# input pair: A B B A drains on a common source, a dummy finger at each end
set strips {TAIL TAIL}
set gates {TAIL}
foreach side [lrepeat 8 {DY DFB DFB DY}] {
    foreach drain $side {
        lappend strips $drain TAIL
        set gate [expr {$drain eq "DY" ? "Y" : "XFB"}]
        lappend gates $gate $gate
    }
}
lappend strips TAIL
lappend gates TAIL
set x [next [mos XMIN p 10 0.5 66 $x $rowBase TAIL $strips $gates]]
set x [next [fet XMCASY p {5 0.5 2} $x $rowBase MIRROR PAIRCASC DY DY]]
set x [next [fet XMCASFB p {5 0.5 2} $x $rowBase GAIN PAIRCASC DFB DFB]]

# X output and its Z copy, 24 and 26 fingers of one size: drain strips X Z Z X on a common
# source with the odd Z strip in the middle, a dummy finger at each end
set strips {VDDA VDDA}
set gates {VDDA}
foreach drain [concat [lrepeat 3 XSRC ZSRC ZSRC XSRC] ZSRC [lrepeat 3 XSRC ZSRC ZSRC XSRC]] {
    lappend strips $drain VDDA
    lappend gates GATE GATE
}
lappend strips VDDA
lappend gates VDDA
set x [next [mos XMOUT p 1 0.8 52 $x $rowBase VDDA $strips $gates]]
foreach {name d s w} {XMCASX1 X XSRC 8 XMCASZ1 ZOUT ZSRC 8.665 XMCASZ2 ZOUT ZSRC 8.665 XMCASX2 X XSRC 8} {
    set x [next [fet $name p [list $w 0.8 4] $x $rowBase $d PCASC $s VDDA]]
}

set x [next [fet XMRFP p {10 0.4 8} $x $rowBase RFLOW RFOPEN_H VREF VDDA]]
foreach {name d g s size} {
    XMTESTP INJTOP TEST_HB X {2 0.4 1}  XMHOLDP INJTOP TEST_H VREF {2 0.4 1}
    XMXCLP X XCLAMP_HB VREF {0.5 8 1}  XMZRSP Z ZRESET_HB VREF {4 0.4 1}
} {
    set x [next [fet $name p $size $x $rowBase $d $g $s VDDA]]
}

# ROW 2: CF, CINJ, CT, CX AND RESISTORS

startRow 2 [expr {[rowTop] + 1.0}]

# Cf and Cinj: Cinj on the diagonal of the centre, shorted dummies all around
set ax [expr {$rowLeft + 5.0}]
set ay [expr {$rowBase + 6.0}]
set bottomOf {F VREF D VREF I INJ}
set cf {}
for {set i 1} {$i <= 20} {incr i} { lappend cf XCF$i }
capArray XCFD $ax $ay {
    DDDDDDDD
    DFFFFFFD
    DFFIDFFD
    DFFDIFFD
    DFFFFFFD
    DDDDDDDD
} [dict create F $cf I {XCINJ1 XCINJ2}]

# Z leaves between the two lower left dummies
topPlate [expr {$ax+30.1}] [expr {$ay-3.5}] [expr {$ax+31.9}] [expr {$ay+36.0}]
topPlate [expr {$ax+30.1}] [expr {$ay+33.9}] [expr {$ax+36.0}] [expr {$ay+36.0}]
topDown [expr {$ax+31.0}] [expr {$ay-2.5}]
stub Z [expr {$ax+31.0}] [expr {$ay-2.5}] 0

# VREF from the bottom plate of a lower dummy
plate [expr {$ax+76.5}] [expr {$ay-3.5}] [expr {$ax+78.5}] [expr {$ay+2.5}]
via via4 [expr {$ax+77.5}] [expr {$ay-2.5}]
stub VREF [expr {$ax+77.5}] [expr {$ay-2.5}] 0

# Cinj plates joined across the centre; INJ leaves right and INJMID left on Metal4
foreach {x1 y1 x2 y2} {118 92 121.5 95.5  118 92 130 94  126.5 90.5 130 94} {
    plate [expr {$ax+$x1}] [expr {$ay+$y1}] [expr {$ax+$x2}] [expr {$ay+$y2}]
}
foreach {x1 y1 x2 y2} {118 92.1 121 96.5  118 92.1 130 93.9  127 89.5 130 93.9} {
    topPlate [expr {$ax+$x1}] [expr {$ay+$y1}] [expr {$ax+$x2}] [expr {$ay+$y2}]
}
via via4 [expr {$ax+124.0}] [expr {$ay+93.0}]
rect metal4 [expr {$ax+124.0}] [expr {$ay+92.85}] [expr {$ax+251.15}] [expr {$ay+93.15}]
stub INJ [expr {$ax+251.0}] [expr {$ay+93.0}] 0

topPlate [expr {$ax+92.0}] [expr {$ay+107.0}] [expr {$ax+96.5}] [expr {$ay+110.0}]
topDown [expr {$ax+93.0}] [expr {$ay+108.5}]
rect metal4 [expr {$ax-3.15}] [expr {$ay+108.35}] [expr {$ax+93.0}] [expr {$ay+108.65}]
stub INJMID [expr {$ax-3.0}] [expr {$ay+108.5}] 0

# tail capacitor and Cx: bottom plates all on VSS
set bx [expr {$ax + 8*$cellPitch + 14.0}]
set by $ay
set bottomOf {X VSS T VSS}
set cx {}
for {set i 1} {$i <= 18} {incr i} { lappend cx XCX$i }
set ct {}
for {set i 1} {$i <= 10} {incr i} { lappend ct XCT$i }
capArray XC $bx $by {
    XXXXXX
    XXXXXX
    XXXXXX
    TTTTTT
    TTTT..
} [dict create X $cx T $ct]

set uy [unitY $by 3]
topPlate [expr {$bx-3.5}] [expr {$uy-1.5}] [expr {$bx+3.0}] [expr {$uy+1.5}]
topDown [expr {$bx-2.5}] $uy
stub XCAP [expr {$bx-2.5}] $uy 0

set ux [unitX $bx 0]
topPlate [expr {$ux-1.5}] [expr {$by-3.5}] [expr {$ux+1.5}] [expr {$by+3.0}]
topDown $ux [expr {$by-2.5}]
stub TAIL $ux [expr {$by-2.5}] 0

set ux [unitX $bx 2]
plate [expr {$ux-1.0}] [expr {$by-3.5}] [expr {$ux+1.0}] [expr {$by+2.5}]
via via4 $ux [expr {$by-2.5}]
stub VSS $ux [expr {$by-2.5}] 0

set x [expr {$bx + 6*$cellPitch + 5.0}]
set x [next [res XRF 1 127.4 $x $rowBase Z RFLOW VSS]]
set x [next [res XRINJ 1 194.4 $x $rowBase INJMID INJTOP VSS]]
set x [next [res XRX 10 4 $x $rowBase X XCAP VSS]]

# second Cx array, 54 units after the resistors
set gx [expr {$x + 4.0}]
set gy [expr {$rowBase + 6.0}]
set bottomOf {X VSS}
set cx {}
for {set i 19} {$i <= 72} {incr i} { lappend cx XCX$i }
capArray XCB $gx $gy {XXXXXXXXX XXXXXXXXX XXXXXXXXX XXXXXXXXX XXXXXXXXX XXXXXXXXX} [dict create X $cx]
capTaps $gx $gy XCAP

# ROW 3: Z NULL

startRow 3 [expr {[rowTop] + 1.0}]
set localLevel [expr {$rowBase - 0.5}]
set x $rowLeft
set x [next [fet XMZLINKN n $zlinkN $x $rowBase ZOUT ZRESET_HB Z VSS]]
set x [next [fet XMZLINKP p $zlinkP $x $rowBase ZOUT ZRESET_H Z VDDA]]
set x [next [fet XMZJOINN n $zjoinN $x $rowBase ZOUT PD_H Z VSS]]
set x [next [fet XMNULLTAIL p $nullTail $x $rowBase NULLTAIL PBIAS VDDA VDDA]]

# sense and park switches, ZOUT and VREF on either side of a shared NULLSENSE strip
lassign $senseN w l nf
set x [next [mos XMSENSEN n $w $l $nf $x $rowBase VSS {ZOUT NULLSENSE VREF} {ZRESET_H ZRESET_HB}]]
lassign $senseP w l nf
set x [next [mos XMSENSEP p $w $l $nf $x $rowBase VDDA {ZOUT NULLSENSE VREF} {ZRESET_HB ZRESET_H}]]

set x [next [fet XMNULLIN p $nullPair $x $rowBase NULLDIODE NULLSENSE NULLTAIL NULLTAIL]]
set x [next [fet XMNULLREF p $nullPair $x $rowBase NULLOUT VREF NULLTAIL NULLTAIL]]
set x [next [fet XMNULLDIODE n $nullMirror $x $rowBase NULLDIODE NULLDIODE VSS VSS]]
set x [next [fet XMNULLMIRROR n $nullMirror $x $rowBase NULLOUT NULLDIODE VSS VSS]]
set x [next [fet XMNULLOUTOFF n {1 0.45 1} $x $rowBase NULLOUT PD_H VSS VSS]]

# the VSS bar runs between the NULLOUT and TRIM bars of the hold switch
set x [next [fet XMTRIMHOLD n $trimHold $x $rowBase NULLOUT ZRESET_H TRIM VSS {NULLOUT VSS TRIM}]]
foreach net $localNets { drawLocal $net }

foreach {name d} {XMNULLTAILOFF NULLTAIL XMNULLDIODEOFF NULLDIODE XMREFOFF TRIMREF} {
    set x [next [fet $name n {1 0.45 1} $x $rowBase $d PD_H VSS VSS]]
}
set x [next [fet XMTRIMDUMMY n $trimDummy $x $rowBase TRIM ZRESET_HB TRIM VSS]]
set x [next [res XRZERO {*}$rZero $x $rowBase TRIM TRIMCAP VSS]]
set x [next [fet XMPRESET n {0.5 2 1} $x $rowBase TRIMCAP XCLAMP_H TRIMREF VSS]]
set x [next [fet XMREFFEED p {4 2 4} $x $rowBase TRIMREF PBIAS VDDA VDDA]]
set x [next [fet XMREFDIODE n {1 2 4} $x $rowBase TRIMREF TRIMREF VSS VSS]]

# trim hold capacitor
set hx [expr {$x + 6.0}]
set hy [expr {$rowBase + 6.0}]
set bottomOf {H VSS}
capArray XCHOLDD $hx $hy {HH HH} [dict create H {XCHOLD1 XCHOLD2 XCHOLD3 XCHOLD4}] $cHoldSide
capTaps $hx $hy TRIMCAP


# SPINE AND PORTS

drawTracks
set top [expr {[rowTop] + 2.0}]
foreach net $nets {
    set used [lsort -integer [lmap key [array names reach *,$net] {lindex [split $key ,] 0}]]
    set x [spineX $net]
    if {[llength $used]} {
        set channel [lindex $used 0]
        set y0 [track $net]
    } elseif {$net ni $ports} {
        continue
    } else {
        set y0 [expr {$top - 1.0}]
    }
    rect metal4 [expr {$x-0.15}] $y0 [expr {$x+0.15}] $top
    if {$net in $ports} { pin $net $x $top }
}

select top cell
gds write frontend.gds
quit -noprompt
