# Drawing helpers of the layout scripts, all in microns on the kit's 5 nm grid.
# Each cell's script sources this file and places and wires its own devices.

proc grid {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    box [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A 0.3 um via holds exactly one cut.
proc via {level x y} {square via$level $x $y 0.3}

# via stack with 0.44 um landings between the levels
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {square metal$level $x $y 0.44}
    }
}

# via stack with 0.38 um landings above each cut, for the minimum metal area
proc climb {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        square metal[expr {$level + 1}] $x $y 0.38
    }
}

# TopVia1 onto a metal5 island, for a MIM plate or a TopMetal1 strap. Its cuts
# sit with little border, so TopMetal1 is drawn 0.3 um wider than the via.
proc island {x y from} {
    square via5 $x $y 1.6
    square metal6 $x $y 2.2
    stack $x $y $from 5
}

# where a device terminal's label sits
proc pin {instance terminal} {
    select top cell
    findlabel $instance/$terminal
    return [lrange [box values] 0 1]
}

# a labelled port on metal
proc terminal {net layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make
}
