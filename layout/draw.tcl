# Drawing primitives shared by the layout scripts. Coordinates are in um on a 5 nm grid.

proc snap {v} { return [expr {round($v*200.0)/200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y {size 0.3}} {
    set h [expr {$size/2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# generator call with the cell's origin at (x, y)
proc place {gen name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# MIM plates: bottom (Metal5) and top (TopMetal1)
proc plate {x1 y1 x2 y2} { rect metal5 $x1 $y1 $x2 $y2 }
proc topPlate {x1 y1 x2 y2} { rect metal6 $x1 $y1 $x2 $y2 }

# TopMetal1 down to Metal4 at (x, y), through a Metal5 island
proc topDown {x y} {
    rect metal6 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    rect metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    via via5 $x $y 0.9
    via via4 $x $y
}

# port label on a patch of the given metal in the top cell
proc portLabel {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
    port make
}
