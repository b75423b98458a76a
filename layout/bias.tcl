# bias: mirror bank for the tail and cascode lines, MIM decoupling drawn over it
load bias

# drawing helpers
source [file join [file dirname [info script]] draw.tcl]

proc place {generator name x y args} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$generator $name {*}$args
}

# Sources, drains and gates are wired by hand. Both gate contacts are kept,
# because with the bottom one removed the generator puts the tap too close.
set mos {m 1 guard 1 topc 1 botc 1 conn_gates 0 viagate 0 viasrc 100 viadrn 100}

# capacitor grid
set unit 18.0
set plate [expr {$unit + 1.2}]
set capPitch [expr {$plate + 0.6}]
set capLeft 6.0
set gapAB 3.6
foreach k {0 1 2 3} {set colX($k) [expr {$capLeft + $k * $capPitch}]}
set rowY(C) 0.2
set rowY(B) [expr {$rowY(C) + $capPitch}]
set rowY(A) [expr {$rowY(B) + $plate + $gapAB}]
foreach row {A B C} {set mid($row) [expr {$rowY($row) + $plate / 2.0}]}
set streetY [expr {$rowY(B) + $plate + $gapAB / 2.0}]
set islandY [expr {$rowY(A) + $plate + 1.1}]

# Guarded devices as the generator draws them: ring center to device center,
# and ring to ring across the fingers.
proc ringOffset {w} {expr {$w / 2.0 + 0.59}}
proc ringSpan {l nf} {expr {1.02 + $nf * ($l + 0.38)}}

# cell frame
set rail 2.0
set height [expr {$rowY(A) + $plate + 2.3}]
set left [expr {$capLeft + 0.6}]
set right [expr {$left + [ringSpan 10 8]}]
set width [expr {$right + 2.0}]

# device rows from the bottom: name, generator, w, l, nf, aligned side
set rows {
    N3 {{xtp_in sg13_hv_nmos 1.5 10 8 left}}
    N2 {{xtn_d sg13_hv_nmos 1.5 10 8 left}}
    N1 {{xcp_in sg13_hv_nmos 1.5 10 2 left} {xcn_d sg13_hv_nmos 0.5 10 3 right}}
    P3 {{xcn_in sg13_hv_pmos 3 10 2 left} {xcp_d sg13_hv_pmos 0.5 10 3 right}}
    P2 {{xtp_xtn_b sg13_hv_pmos 3 10 8 left}}
    P1 {{xtp_xtn_a sg13_hv_pmos 3 10 8 left}}
}
# Every unit is a stack of two 10 um fingers, or three for the weak diodes,
# drawn as neighbouring fingers of one device so that the stack's inner node
# is a diffusion strip shared by its two gates. Eight fingers hold four
# units, as end, inner, end, inner, end ... so that the units share their
# end strips, and the inner strips of one device are joined on metal3.
# xtp_in and xtn_d are four 1.5u units each. xtp_d and xtn_in are four 3u
# units each, shared out over P1 and P2 in a common centroid:
#   P1  tp tn tn tp
#   P2  tn tp tp tn
# so that their units match xcn_in, the single 3u unit below them.
foreach {row devices} $rows {
    set half($row) 0
    foreach device $devices {
        set half($row) [expr {max($half($row), [ringOffset [lindex $device 2]])}]
    }
}

# channel tracks from the bottom, each listed top first
set channels {{vtp} {vtn vbn} {vcp vcn vtn} {vcp vcn vtn} {vtn vtp vcp} {vtp vtn} {vtp}}

# Spare height goes into equal clearances on both sides of every channel.
set ring 0.16
set fixed [expr {2 * $rail}]
foreach {row devices} $rows {set fixed [expr {$fixed + 2 * $half($row) + $ring}]}
foreach tracks $channels {
    set count [llength $tracks]
    set fixed [expr {$fixed + $count * 0.3 + ($count - 1) * 0.4}]
}
set clearance [expr {($height - $fixed) / (2 * [llength $channels])}]

set y $rail
set index 0
foreach {row devices} [concat $rows {top {}}] {
    set tracks [lindex $channels $index]
    set top [expr {$y + 2 * $clearance + [llength $tracks] * 0.7 - 0.4}]
    set slot 0
    foreach net $tracks {
        set trackY($index,$net) [expr {$top - $clearance - 0.15 - $slot * 0.7}]
        incr slot
    }
    if {$row eq "top"} break
    set center($row) [expr {$top + $ring / 2 + $half($row)}]
    set y [expr {$center($row) + $half($row) + $ring / 2}]
    incr index
}

# devices
foreach {row devices} $rows {
    foreach device $devices {
        lassign $device name generator w l nf side
        set x [expr {$side eq "left" ? $left : $right - [ringSpan $l $nf]}]
        set y [expr {$center($row) - [ringOffset $w]}]
        place $generator $name $x $y w $w l $l nf $nf {*}$mos
    }
}

# decoupling, 18u x 18u units: the 36u x 36u ones as four units each
set caps {
    A {xdec_vcp xdec_vtp xdec_vbp_0 xdec_vbp_1}
    B {xdec_vcn xdec_vtn xdec_vbp_2 xdec_vbp_3}
    C {xdec_vbn_0 xdec_vbn_1 xdec_vbn_2 xdec_vbn_3}
}
foreach {row names} $caps {
    foreach name $names k {0 1 2 3} {
        place cap_cmim $name $colX($k) $rowY($row) w $unit l $unit
    }
}

# device wiring
proc riser {instance terminal trackY} {
    lassign [pin $instance $terminal] x y
    via 1 $x [expr {$y - 0.07}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.22}] [expr {$x + 0.15}] [expr {$trackY + 0.15}]
    via 1 $x $trackY
    return $x
}

proc drop {x y trackY} {
    rect metal2 [expr {$x - 0.15}] [expr {$trackY - 0.15}] [expr {$x + 0.15}] $y
    via 1 $x $trackY
    return $x
}

proc tie {x y ringY} {
    via 1 $x [expr {$ringY - 0.07}]
    rect metal2 [expr {$x - 0.15}] [expr {$ringY - 0.22}] [expr {$x + 0.15}] $y
}

proc reach {channel net x} {
    global trackEnd
    if {![info exists trackEnd($channel,$net)] || $x > $trackEnd($channel,$net)} {
        set trackEnd($channel,$net) $x
    }
}

# Strip k of a device, counted from the left. The generator labels the
# leftmost strip D0 and the next S1 but not every strip, so the rest follow
# from their pitch.
proc strip {instance k} {
    lassign [pin $instance D0] x0 y
    lassign [pin $instance S1] x1
    return [list [expr {$x0 + $k * ($x1 - $x0)}] $y]
}

# the top gate contacts of every finger strapped on metal1
proc gates {instance nf} {
    lassign [pin $instance G0] gateLeft gateY
    lassign [pin $instance G[expr {$nf - 1}]] gateRight
    rect metal1 $gateLeft [expr {$gateY - 0.08}] $gateRight [expr {$gateY + 0.08}]
}

# Inner strips of one net joined by a metal3 bar at a height inside the
# strips; returns the bar's ends.
proc inner {instance strips offset {left {}} {right {}}} {
    set xs {}
    foreach k $strips {
        lassign [strip $instance $k] x y
        via 2 $x [expr {$y + $offset}]
        lappend xs $x
    }
    if {$left ne ""} {lappend xs $left}
    if {$right ne ""} {lappend xs $right}
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set y [expr {$y + $offset}]
    rect metal3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    return [list $low $high $y]
}

# Eight fingers, four stacked units: the ends at strips 2 and 6 tie to the
# bottom of the ring, the ends at 0, 4 and 8 drop into the channel below.
proc fingers {instance below drains above gate} {
    global trackY
    lassign [strip $instance 0] x y
    set ringY [lindex [pin $instance B] 1]
    gates $instance 8
    foreach k {2 6} {tie [lindex [strip $instance $k] 0] $y $ringY}
    foreach k {0 4 8} net $drains {
        reach $below $net [drop [lindex [strip $instance $k] 0] $y $trackY($below,$net)]
    }
    reach $above $gate [riser $instance G0 $trackY($above,$gate)]
}

# One stacked unit of nf fingers: its left end drops into the channel below,
# its right end ties to the ring.
proc single {instance nf below drain above gate} {
    global trackY
    lassign [strip $instance 0] x y
    set source [lindex [strip $instance $nf] 0]
    set ringY [lindex [pin $instance B] 1]
    gates $instance $nf
    # the vias on a narrow device's inner strips need landings for the metal2 area
    for {set k 1} {$k < $nf} {incr k} {
        square metal2 [lindex [strip $instance $k] 0] $y 0.4
    }
    tie $source $y $ringY
    reach $below $drain [drop $x $y $trackY($below,$drain)]
    reach $above $gate [riser $instance G0 $trackY($above,$gate)]
}

fingers xtp_xtn_a 5 {vtp vtn vtp} 6 vtp
fingers xtp_xtn_b 4 {vtn vtp vtn} 5 vtp
single xcn_in 2 3 vcn 4 vtp
single xcp_d 3 3 vcp 4 vcp
single xcp_in 2 2 vcp 3 vtn
single xcn_d 3 2 vcn 3 vcn
fingers xtn_d 1 {vtn vtn vtn} 2 vtn
fingers xtp_in 0 {vtp vtp vtp} 1 vbn

# Inner nodes. The nMOS rows join all four inner strips. In the pMOS rows the
# inner strips of xtp_d (strips 1 and 7 of P1, 3 and 5 of P2) run to a lane
# left of the strips and those of xtn_in to one on the right, and the lanes
# join the two rows.
foreach instance {xtp_in xtn_d} {
    inner $instance {1 3 5 7} 0.3
}
set laneLeft [expr {[lindex [strip xtp_xtn_a 0] 0] - 0.7}]
set laneRight [expr {[lindex [strip xtp_xtn_a 8] 0] + 0.7}]
set tpA [inner xtp_xtn_a {1 7} 0.5 $laneLeft]
set tnA [inner xtp_xtn_a {3 5} -0.5 {} $laneRight]
set tpB [inner xtp_xtn_b {3 5} 0.5 $laneLeft]
set tnB [inner xtp_xtn_b {1 7} -0.5 {} $laneRight]
rect metal3 [expr {$laneLeft - 0.15}] [lindex $tpB 2] [expr {$laneLeft + 0.15}] [lindex $tpA 2]
rect metal3 [expr {$laneRight - 0.15}] [lindex $tnB 2] [expr {$laneRight + 0.15}] [lindex $tnA 2]

# ring ties and the shared n-well
proc bridge {leftInstance leftFingers rightInstance} {
    lassign [strip $leftInstance $leftFingers] leftX y
    lassign [strip $rightInstance 0] rightX
    rect metal1 [expr {$leftX + 0.51}] [expr {$y - 0.15}] [expr {$rightX - 0.51}] [expr {$y + 0.15}]
}
bridge xcn_in 2 xcp_d
bridge xcp_in 2 xcn_d
rect nwell [expr {$left - 0.77}] [expr {$center(P3) - $half(P3) - 0.77}] \
    [expr {$right + 0.77}] [expr {$center(P1) + $half(P1) + 0.77}]

# rails and the straps down the right-hand ring sides
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height
set strapX [expr {$right + 0.07}]
foreach {group railY} [list {P1 P2 P3} [expr {$height - 1.0}] {N1 N2 N3} 1.0] {
    set ends [list $railY]
    foreach row $group {
        via 1 $strapX $center($row)
        lappend ends $center($row)
    }
    via 1 $strapX $railY
    rect metal2 [expr {$strapX - 0.15}] [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] \
        [expr {$strapX + 0.15}] [expr {[tcl::mathfunc::max {*}$ends] + 0.15}]
}

# channel tracks into the trunks on the left, vtp kept clear of the vtn island
set trunkX [dict create vbn 1.6 vcn 2.4 vtn 3.2 vcp 4.0 vtp 5.4]
foreach name [array names trackEnd] {
    lassign [split $name ,] index net
    set x [dict get $trunkX $net]
    set y $trackY($name)
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$trackEnd($name) + 0.15}] [expr {$y + 0.15}]
    via 1 $x $y
    lappend reach($net) $y
}

# port pads on the left edge
foreach {net row} {vtp P1 vtn P2 vcp P3 vcn N1 vbn N3} {
    set x [dict get $trunkX $net]
    set y $center($row)
    set padY($net) $y
    rect metal2 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
    via 1 0.5 $y
    rect metal1 0.35 [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via 1 $x $y
    lappend reach($net) $y
}

# capacitor taps on the trunks
set capTapY(vbn) $mid(C)
set capTapY(vcn) $mid(B)
set capTapY(vtn) $streetY
set capTapY(vtp) $streetY
set capTapY(vcp) [expr {$rowY(A) + 1.0}]
foreach net [dict keys $trunkX] {
    lappend reach($net) $capTapY($net)
    set x [dict get $trunkX $net]
    rect metal2 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}]
}

# The plates reach their nets through TopVia1 islands (island, in the drawing
# helpers) beside them.

# vss bottom plates: row C and the vcn, vtn units above it
rect metal5 $colX(0) $rowY(C) [expr {$colX(3) + $plate}] [expr {$rowY(C) + $plate}]
rect metal5 $colX(0) $rowY(C) [expr {$colX(1) + $plate}] [expr {$rowY(B) + $plate}]
foreach k {0 1 2 3} {stack [expr {$colX($k) + $plate / 2.0}] [expr {$rowY(C) + 0.3}] 1 5}

# vdda top plates: row A and the lower vbp units, tapped down to the rail
rect metal6 [expr {$colX(0) + 0.8}] [expr {$mid(A) - 1.1}] [expr {$colX(3) + $plate - 0.8}] [expr {$mid(A) + 1.1}]
foreach k {2 3} {
    set x [expr {$colX($k) + $plate / 2.0}]
    rect metal6 [expr {$x - 1.1}] $mid(B) [expr {$x + 1.1}] $mid(A)
}
foreach k {0 1 2 3} {
    set x [expr {$colX($k) + $plate / 2.0}]
    island $x $islandY 1
    rect metal6 [expr {$x - 1.1}] $mid(A) [expr {$x + 1.1}] $islandY
}

# vbp bottom plates out to the right-hand pad
rect metal5 $colX(2) $rowY(B) [expr {$colX(3) + $plate}] [expr {$rowY(A) + $plate}]
set vbpX [expr {$right + 1.5}]
rect metal5 [expr {$colX(3) + $plate - 0.5}] [expr {$streetY - 0.2}] [expr {$vbpX + 0.22}] [expr {$streetY + 0.2}]
rect metal2 [expr {$vbpX - 0.5}] [expr {$streetY - 0.5}] [expr {$vbpX + 0.5}] [expr {$streetY + 0.5}]
stack $vbpX $streetY 2 5

# vtp and vcp bottom plates to their trunks
set x [dict get $trunkX vtp]
rect metal5 [expr {$x - 0.22}] [expr {$streetY - 0.2}] [expr {$colX(1) + 1.0}] [expr {$streetY + 0.2}]
rect metal5 [expr {$colX(1) + 0.6}] [expr {$streetY - 0.2}] [expr {$colX(1) + 1.0}] [expr {$rowY(A) + 0.1}]
stack $x $streetY 2 5
set x [dict get $trunkX vcp]
rect metal5 [expr {$x - 0.22}] [expr {$capTapY(vcp) - 0.2}] [expr {$colX(0) + 0.1}] [expr {$capTapY(vcp) + 0.2}]
stack $x $capTapY(vcp) 2 5

# vbn, vcn and vtn top plates
rect metal6 [expr {$colX(0) + 0.8}] [expr {$mid(C) - 1.1}] [expr {$colX(3) + $plate - 0.8}] [expr {$mid(C) + 1.1}]
foreach net {vbn vcn} row {C B} {
    set x [dict get $trunkX $net]
    island $x $mid($row) 2
    rect metal6 [expr {$x - 1.1}] [expr {$mid($row) - 1.1}] [expr {$colX(0) + 1.8}] [expr {$mid($row) + 1.1}]
}
# vtn leaves through the street between rows A and B, 1.64 um wide so that
# it keeps the TopMetal1 space to the plates on both sides.
set x [dict get $trunkX vtn]
island $x $streetY 2
rect metal6 [expr {$x - 1.1}] [expr {$streetY - 0.82}] [expr {$colX(1) + 3.22}] [expr {$streetY + 0.82}]
rect metal6 [expr {$colX(1) + 0.8}] [expr {$rowY(B) + $plate - 1.5}] [expr {$colX(1) + 3.22}] $streetY

# ports in subcircuit order
terminal vdda metal1 0 [expr {$height - $rail}] $width $height
terminal vss metal1 0 0 $width $rail
terminal vbn metal2 0 [expr {$padY(vbn) - 0.5}] 1.0 [expr {$padY(vbn) + 0.5}]
terminal vbp metal2 [expr {$vbpX - 0.5}] [expr {$streetY - 0.5}] [expr {$vbpX + 0.5}] [expr {$streetY + 0.5}]
foreach net {vcn vcp vtn vtp} {
    terminal $net metal2 0 [expr {$padY($net) - 0.5}] 1.0 [expr {$padY($net) + 0.5}]
}

writeall force
quit -noprompt
