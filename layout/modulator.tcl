# modulator: the four core cells in a row, wired over a channel below them
foreach cell {integrator comparator dac bias} {
    addpath [file join [file dirname [pwd]] $cell]
}
load modulator
box 0 0 0 0

# drawing helpers
source [file join [file dirname [info script]] draw.tcl]

proc center {instance port} {
    select top cell
    findlabel $instance/$port
    lassign [box values] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Channel tracks below the cells, metal3, nearest the cells first. A vss
# shield runs between the bias lines and the switching nets, and another
# between q and qb, because a q edge beside vtp put about 35 fC onto the
# integrator's tail line, and from there onto vbp, in the first drawing.
set tracks {vref sum vcn vcp vbn vbp vtn vtp shield_bias q shield_q qb phi1 phi1b phi2 phi2b}
set shields {shield_bias shield_q}
set trackPitch 1.0
set cellsY [expr {2.0 + [llength $tracks] * $trackPitch + 1.0}]
foreach net $tracks {
    set trackY($net) [expr {$cellsY - 2.0 - [lsearch $tracks $net] * $trackPitch}]
}

# Cells in a row, each gap holding its metal2 verticals at a 1 um pitch:
# nets of the cell on the left, then shared ones, then those of the right.
# A vss vertical keeps qb off sum, and vref off phi1.
set gaps {
    left {vss vref sum}
    integrator-comparator {vcn vcp vint vtn vtp vref vss phi1 phi1b}
    comparator-dac {phi2 phi2b q qb vss sum vbn vbp}
    dac-bias {vtp vtn vcp vcn vbn}
    right {vbp vss}
}
set x 1.0
foreach {gap nets} $gaps cell {integrator comparator dac bias {}} {
    set position 0
    foreach net $nets {
        set verticalX($gap,$net) [expr {$x + 1.5 + $position}]
        incr position
    }
    set x [expr {$x + $position + 2.0}]
    if {$cell eq ""} break
    box [grid $x]um [grid $cellsY]um [grid $x]um [grid $cellsY]um
    getcell $cell
    identify x$cell
    select top cell
    select cell x$cell
    lassign [box values] left bottom right top
    set cellLeft($cell) $left
    set cellRight($cell) $right
    set cellTop($cell) $top
    set x $right
}
set width [expr {$x + 1.0}]

# Port of a cell to a vertical in the gap beside it, on metal3. Ports of the
# dac on metal4 climb down at the pad.
proc reach {gap net y} {
    global reachLow reachHigh
    set key $gap,$net
    if {![info exists reachHigh($key)]} {
        set reachLow($key) $y
        set reachHigh($key) $y
    }
    set reachLow($key) [expr {min($reachLow($key), $y)}]
    set reachHigh($key) [expr {max($reachHigh($key), $y)}]
}

proc tap {instance port gap net {layer 2}} {
    global verticalX
    lassign [center $instance $port] x y
    set vx $verticalX($gap,$net)
    if {$layer == 4} {
        square via3 $x $y 0.3
        square metal3 $x $y 0.38
    } elseif {$layer == 2} {
        climb $x $y 2 3
    }
    rect metal3 [expr {min($x, $vx) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $vx) + 0.15}] [expr {$y + 0.15}]
    climb $vx $y 2 3
    reach $gap $net $y
}

tap xintegrator sum left sum
tap xintegrator vref left vref
tap xintegrator vout integrator-comparator vint
tap xintegrator vbn integrator-comparator vtn
tap xintegrator vbp integrator-comparator vtp
tap xintegrator vcn integrator-comparator vcn
tap xintegrator vcp integrator-comparator vcp
tap xcomparator inp integrator-comparator vint
tap xcomparator inn integrator-comparator vref
tap xcomparator vbn integrator-comparator vtn
tap xcomparator vbp integrator-comparator vtp
tap xcomparator phi1 integrator-comparator phi1
tap xcomparator phi1b integrator-comparator phi1b
tap xcomparator phi2 comparator-dac phi2
tap xcomparator phi2b comparator-dac phi2b
tap xcomparator q comparator-dac q
tap xcomparator qb comparator-dac qb
tap xdac q comparator-dac q 3
tap xdac qb comparator-dac qb 3
tap xdac sum comparator-dac sum 4
tap xdac vbn comparator-dac vbn 4
tap xdac vbp comparator-dac vbp 4
tap xbias vbn dac-bias vbn
tap xbias vcn dac-bias vcn
tap xbias vcp dac-bias vcp
tap xbias vtn dac-bias vtn
tap xbias vtp dac-bias vtp
tap xbias vbp right vbp

# verticals, each from its highest tap down to its channel track
foreach key [array names verticalX] {
    lassign [split $key ,] gap net
    if {$net eq "vss"} continue
    set x $verticalX($key)
    set low $reachLow($key)
    set high $reachHigh($key)
    if {[info exists trackY($net)]} {
        set low $trackY($net)
        climb $x $low 2 3
        lappend trackReach($net) $x
    }
    rect metal2 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    set spanLow($key) $low
    set spanHigh($key) $high
}

# The inner nets are labelled, so that a deck can set or probe them on the
# extraction as on the schematic (v(xmodulator.vint)).
foreach net {vint vtn vtp} {
    set x $verticalX(integrator-comparator,$net)
    set y [expr {($spanLow(integrator-comparator,$net) + $spanHigh(integrator-comparator,$net)) / 2.0}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c metal2
}

# A vss vertical spans its neighbours and drops onto the vss rail. In the
# outer gaps it ties the shield tracks.
set railY [expr {$cellsY + 1.0}]
foreach key [array names verticalX *,vss] {
    lassign [split $key ,] gap net
    set x $verticalX($key)
    set low $railY
    set high $railY
    foreach other [array names spanLow $gap,*] {
        set low [expr {min($low, $spanLow($other))}]
        set high [expr {max($high, $spanHigh($other))}]
    }
    if {$gap in {left right}} {
        foreach shield $shields {
            climb $x $trackY($shield) 2 3
            lappend trackReach($shield) $x
            set low [expr {min($low, $trackY($shield))}]
        }
    }
    via 1 $x $railY
    rect metal2 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    lappend railReach $x
}

# channel tracks, out to the ports at the left edge; the shields span the
# channel between their two ties
foreach net $tracks {
    set y $trackY($net)
    set left [expr {$net in $shields ? [tcl::mathfunc::min {*}$trackReach($net)] - 0.15 : 0}]
    rect metal3 $left [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$trackReach($net)] + 0.15}] [expr {$y + 0.15}]
}

# vss joins the bottom rails, vdda the top rails through straps to a rail
# above the tallest cell
set railTop [tcl::mathfunc::max {*}[lmap cell {integrator comparator dac bias} {set cellTop($cell)}]]
rect metal1 [expr {min($cellLeft(integrator), [tcl::mathfunc::min {*}$railReach] - 0.5)}] $cellsY \
    [expr {max($cellRight(bias), [tcl::mathfunc::max {*}$railReach] + 0.5)}] [expr {$cellsY + 2.0}]
rect metal1 $cellLeft(integrator) [expr {$railTop - 2.0}] $cellRight(bias) $railTop
foreach cell {integrator comparator bias} {
    set middle [expr {($cellLeft($cell) + $cellRight($cell)) / 2.0}]
    rect metal1 [expr {$middle - 2.0}] [expr {$cellTop($cell) - 1.0}] [expr {$middle + 2.0}] $railTop
}

# ports in subcircuit order
terminal vdda metal1 $cellLeft(integrator) [expr {$railTop - 2.0}] [expr {$cellLeft(integrator) + 4.0}] $railTop
terminal vss metal1 $cellLeft(integrator) $cellsY [expr {$cellLeft(integrator) + 4.0}] [expr {$cellsY + 2.0}]
foreach net {sum vref phi1 phi1b phi2 phi2b q qb vbn vbp vcn vcp} {
    set y $trackY($net)
    terminal $net metal3 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
}

# Only the top cell is saved: writeall would write the leaves' device cells
# back into their folders at this session's grid, rounding them off.
save modulator
quit -noprompt
