# integrator: folded-cascode OTA with Cint and Cload, built from the kit's device generators
load integrator
box 0 0 0 0

# drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# Sources, drains and gates are wired by hand, gate contacts at both ends of
# every finger.
set mos {m 1 guard 1 topc 1 botc 1 conn_gates 0 viagate 0}

# Devices as the generator draws them, from their placement point: the ring's
# centre lines at 0 and w + 1.18, the strips' middle at w/2 + 0.59, the gate
# contact rows at 0.37 and w + 0.81, the first strip at 0.51 and a finger
# pitch of l + 0.38. The outer edge of the ring and well lies 0.46 (nMOS) or
# 0.77 (pMOS) beyond the centre lines.
proc margin {generator} {expr {$generator eq "sg13_hv_nmos" ? 0.46 : 0.77}}
proc span {l nf} {expr {$nf * ($l + 0.38) + 1.02}}

# Places a device with the outer edge of its ring at left and bottom, and
# records where its strips and gate rows are.
proc device {name generator w l nf left bottom {options {}}} {
    global dev mos
    set edge [margin $generator]
    set x [expr {$left + $edge}]
    set y [expr {$bottom + $edge}]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$generator $name w $w l $l nf $nf {*}$mos {*}$options
    set dev($name) [list $x $y $w $l $nf $generator]
    return [list [expr {$x + [span $l $nf] + $edge}] [expr {$y + $w + 1.18 + $edge}]]
}

proc stripX {name k} {
    lassign $::dev($name) x y w l
    expr {$x + 0.51 + $k * ($l + 0.38)}
}
proc stripY {name} {
    lassign $::dev($name) x y w
    expr {$y + $w / 2.0 + 0.59}
}
proc gateX {name k} {
    lassign $::dev($name) x y w l
    expr {$x + 0.51 + ($k + 0.5) * ($l + 0.38)}
}
proc gateRow {name side} {
    lassign $::dev($name) x y w
    expr {$side eq "top" ? $y + $w + 0.81 : $y + 0.37}
}
proc ringRow {name side} {
    lassign $::dev($name) x y w
    expr {$side eq "top" ? $y + $w + 1.18 : $y}
}
proc ringSide {name side} {
    lassign $::dev($name) x y w l nf
    expr {$side eq "left" ? $x : $x + [span $l $nf]}
}

# A strip taken to a metal1 track above or below on metal2. Strips carry
# metal2 already where the generator put vias.
proc toTrack {x y track} {
    set end [expr {$track + ($track > $y ? 0.15 : -0.15)}]
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $end
    via 1 $x $track
}

# A strip tied to the device's own ring below it, which is its body.
proc toRing {name k} {
    set x [stripX $name $k]
    set ring [ringRow $name bottom]
    via 1 $x [expr {$ring - 0.07}]
    rect metal2 [expr {$x - 0.15}] [expr {$ring - 0.22}] [expr {$x + 0.15}] [stripY $name]
}

# Gate contacts of every finger strapped on metal1 along one row, and taken
# to a track from the first one.
proc gates {name side track} {
    lassign $::dev($name) x y w l nf
    set row [gateRow $name $side]
    if {$nf > 1} {
        rect metal1 [gateX $name 0] [expr {$row - 0.08}] [gateX $name [expr {$nf - 1}]] [expr {$row + 0.08}]
    }
    # the via sits 0.07 um inward, clear of the ring
    set gx [gateX $name 0]
    set vy [expr {$row + ($side eq "top" ? -0.07 : 0.07)}]
    via 1 $gx $vy
    toTrack $gx $vy $track
    return $gx
}

# Inner strips of a row of stacked units joined by a metal3 bar inside the
# strips' height.
proc inner {name strips} {
    set y [expr {[stripY $name] + 0.5}]
    set xs [lmap k $strips {stripX $name $k}]
    foreach x $xs {via 2 $x $y}
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

# metal1 track from its leftmost to its rightmost reach
proc track {y xs} {
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

set rail 2.0
set pitch 0.7
set clear 0.65
set gap 1.2

# Capacitor column on the left: Cint as four 28.85u units in parallel, the
# area of one 57.7u square, with the input pair under it. The pair's gate
# buses run below and above its ring.
set capLeft 0.6
set pairBottom [expr {$rail + 1.6}]

# Input pair: eighteen 10u/1u fingers on one diffusion, ordered
# d A A B B B B A A A A B B B B A A d (A xin_ref, B xin_sum, d dummies on
# tail), so that both halves centre on the middle. Its ring is its well tap,
# on tail. Strip vias are placed by hand on three buses.
set pairTop [lindex [device xin sg13_hv_pmos 10 1 18 [expr {$capLeft + 1.6}] $pairBottom {viasrc 0 viadrn 0}] 1]
set pairStrips {
    tail {0 1 3 5 7 9 11 13 15 17 18}
    fold_ref {2 8 10 16}
    fold_out {4 6 12 14}
}
set pairGates {
    vref {1 2 7 8 9 10 15 16}
    sum {3 4 5 6 11 12 13 14}
    tail {0 17}
}
set pairY [stripY xin]
set busY(tail) [expr {$pairY + 3.0}]
set busY(fold_ref) [expr {$pairY}]
set busY(fold_out) [expr {$pairY - 3.0}]
set busY(vref) [expr {$pairBottom - 0.6}]
set busY(sum) [expr {$pairTop + 0.6}]
set cintBottom [expr {$busY(sum) + 0.8}]

# The generator places the array about its middle: -30.65 to 30.05 across
# and -30.95 to 30.35 up.
set cintX [expr {$capLeft + 30.65}]
set cintY [expr {$cintBottom + 30.95}]
box [grid $cintX]um [grid $cintY]um [grid $cintX]um [grid $cintY]um
magic::gencell sg13g2::cap_cmim xcint w 28.85 l 28.85 nx 2 ny 2
set cintX0 $capLeft
set cintX1 [expr {$cintX + 30.05}]
set cintY1 [expr {$cintY + 30.35}]
set height [expr {$cintY1 + 0.6 + $rail}]

# OTA column, right of the capacitors and the pair: rows from the bottom,
# each facing a channel of metal1 tracks above it.
#   R1 sinks, ch1 vbn fold_ref fold_out vcn
#   R2 folding cascodes, ch2 mirror vout vcp
#   R3 mirror cascodes, ch3 top_ref top_out mirror
#   R4 top mirror, ch4 vbp tail
#   R5 tail
# Risers from below and drops from above never share a stretch of channel:
# each row's nets meet the channel on its own side of the column's middle,
# or on the track nearest their row.
set laneX(fold_out) [expr {max($cintX1, [ringSide xin right] + 0.77) + 1.0}]
set laneX(fold_ref) [expr {$laneX(fold_out) + 0.8}]
set laneX(tail) [expr {$laneX(fold_ref) + 0.8}]
set laneX(mirror) [expr {$laneX(tail) + 0.8}]
set otaLeft [expr {$laneX(mirror) + 1.0}]

# R1: each sink is three stacked units of 9u/10u halves, six fingers: the
# ends at strips 0 and 4 on vss, 2 and 6 on the fold node, inner strips
# 1, 3 and 5
set r1Bottom [expr {$rail + 0.5}]
lassign [device xsink_ref sg13_hv_nmos 9 10 6 $otaLeft $r1Bottom] right r1Top
device xsink_out sg13_hv_nmos 9 10 6 [expr {$right + $gap}] $r1Bottom
set otaRight [expr {[ringSide xsink_out right] + 0.46}]
set middle [expr {($otaLeft + $otaRight) / 2.0}]

set y [expr {$r1Top + $clear}]
foreach net {vbn fold_ref fold_out vcn} {
    set trackY($net) $y
    set y [expr {$y + $pitch}]
}
set r2Bottom [expr {$y - $pitch + $clear}]

# R2: folding cascodes, two parallel fingers of 6.75u/2u each, drains
# outside, either side of the column's middle
set fcWidth [expr {[span 2 2] + 0.92}]
lassign [device xfc_ref sg13_hv_nmos 6.75 2 2 [expr {$middle - $gap / 2.0 - $fcWidth}] $r2Bottom] - r2Top
device xfc_out sg13_hv_nmos 6.75 2 2 [expr {$middle + $gap / 2.0}] $r2Bottom

set y [expr {$r2Top + $clear}]
foreach net {mirror vout vcp} {
    set trackY($net) $y
    set y [expr {$y + $pitch}]
}
set r3Bottom [expr {$y - $pitch + $clear}]

# R3: mirror cascodes, two parallel fingers of 6.75u/1u each. A drain strip
# of each sits exactly over a drain strip of the folding cascode below, on
# the same net, so that their vias on the shared track coincide.
set stripInset [expr {0.77 + 0.51}]
lassign [device xtc_ref sg13_hv_pmos 6.75 1 2 [expr {[stripX xfc_ref 2] - $stripInset - 2 * 1.38}] $r3Bottom] - r3Top
device xtc_out sg13_hv_pmos 6.75 1 2 [expr {[stripX xfc_out 0] - $stripInset}] $r3Bottom

set y [expr {$r3Top + $clear}]
foreach net {top_ref top_out mirror2} {
    set trackY($net) $y
    set y [expr {$y + $pitch}]
}
set r4Bottom [expr {$y - $pitch + $clear}]

# R4: top mirror, 9u/2u, its drains over the sources of the cascodes below
lassign [device xtop_ref sg13_hv_pmos 9 2 1 [expr {[stripX xtc_ref 1] - $stripInset}] $r4Bottom] - r4Top
device xtop_out sg13_hv_pmos 9 2 1 [expr {[stripX xtc_out 1] - $stripInset}] $r4Bottom

set y [expr {$r4Top + $clear}]
foreach net {vbp tail} {
    set trackY($net) $y
    set y [expr {$y + $pitch}]
}
set r5Bottom [expr {$y - $pitch + $clear}]

# R5: tail, six stacked units of 9u/10u halves, twelve fingers: the ends at
# strips 0, 4, 8 and 12 on tail, 2, 6 and 10 on vdda
lassign [device xtail sg13_hv_pmos 9 10 12 $otaLeft $r5Bottom] tailRight r5Top
set height [expr {max($height, $r5Top + 0.4 + $rail)}]
set width [expr {max($otaRight, $tailRight) + 3.5}]

# rails
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height

# R1 wiring
foreach name {xsink_ref xsink_out} net {fold_ref fold_out} {
    foreach k {0 4} {toRing $name $k}
    foreach k {2 6} {
        set x [stripX $name $k]
        toTrack $x [stripY $name] $trackY($net)
        lappend reach($net) $x
    }
    inner $name {1 3 5}
    lappend reach(vbn) [gates $name top $trackY(vbn)]
}

# R2 wiring: sources down to the fold tracks, drains up
foreach name {xfc_ref xfc_out} fold {fold_ref fold_out} drain {mirror vout} {
    set x [stripX $name 1]
    toTrack $x [stripY $name] $trackY($fold)
    lappend reach($fold) $x
    foreach k {0 2} {
        set x [stripX $name $k]
        toTrack $x [stripY $name] $trackY($drain)
        lappend reach($drain) $x
    }
    lappend reach(vcn) [gates $name bottom $trackY(vcn)]
}

# R3 wiring: drains down to mirror and vout, sources up to the top nodes
foreach name {xtc_ref xtc_out} drain {mirror vout} source {top_ref top_out} {
    foreach k {0 2} {
        set x [stripX $name $k]
        toTrack $x [stripY $name] $trackY($drain)
        lappend reach($drain) $x
    }
    set x [stripX $name 1]
    toTrack $x [stripY $name] $trackY($source)
    lappend reach($source) $x
    lappend reach(vcp) [gates $name bottom $trackY(vcp)]
}

# R4 wiring: drains down to the top nodes, sources tied to the ring
foreach name {xtop_ref xtop_out} drain {top_ref top_out} {
    set x [stripX $name 0]
    toTrack $x [stripY $name] $trackY($drain)
    lappend reach($drain) $x
    toRing $name 1
    lappend reach(mirror2) [gates $name bottom $trackY(mirror2)]
}

# R5 wiring
foreach k {0 4 8 12} {
    set x [stripX xtail $k]
    toTrack $x [stripY xtail] $trackY(tail)
    lappend reach(tail) $x
}
foreach k {2 6 10} {toRing xtail $k}
inner xtail {1 3 5 7 9 11}
lappend reach(vbp) [gates xtail bottom $trackY(vbp)]

# Rings to their supplies: the sinks and the tail straight to their rails,
# the middle rows through a vss lane and a vdda lane right of the sinks.
# The rail stubs are short and narrow, because a ring side widened along its
# length would run 0.21 um from the gate contact row (M1.e).
set vssLane [expr {$otaRight + 0.8}]
set vddaLane [expr {$otaRight + 1.8}]
foreach name {xsink_ref xsink_out} {
    foreach k {1 3 5} {
        set x [stripX $name $k]
        rect metal1 [expr {$x - 0.2}] 1.0 [expr {$x + 0.2}] [expr {[ringRow $name bottom] + 0.08}]
    }
}
foreach k {1 5 9} {
    set x [stripX xtail $k]
    rect metal1 [expr {$x - 0.2}] [expr {[ringRow xtail top] - 0.08}] [expr {$x + 0.2}] [expr {$height - 1.0}]
}
foreach name {xfc_out xtc_out xtop_out} lane [list $vssLane $vddaLane $vddaLane] {
    set y [expr {([ringRow $name bottom] + [ringRow $name top]) / 2.0}]
    rect metal1 [ringSide $name right] [expr {$y - 0.15}] [expr {$lane + 0.15}] [expr {$y + 0.15}]
    via 1 $lane $y
    lappend laneReach($lane) $y
}
foreach {left right} {xfc_ref xfc_out xtc_ref xtc_out xtop_ref xtop_out} {
    set y [expr {([ringRow $left bottom] + [ringRow $left top]) / 2.0}]
    rect metal1 [ringSide $left right] [expr {$y - 0.15}] [ringSide $right left] [expr {$y + 0.15}]
}
via 1 $vssLane 1.0
lappend laneReach($vssLane) 1.0
via 1 $vddaLane [expr {$height - 1.0}]
lappend laneReach($vddaLane) [expr {$height - 1.0}]

# one n-well over the pMOS rows R3 to R5, all on vdda
rect nwell [expr {$otaLeft}] [expr {$r3Bottom}] [expr {max($tailRight, [ringSide xtop_out right] + 0.77)}] [expr {$r5Top}]

# Load capacitor on the right of the middle rows, its bottom plate to the vss
# lane on metal5 and its top plate joined to Cint's on TopMetal1
set cloadRight [expr {$vssLane - 1.2}]
set cloadLeft [expr {$cloadRight - 27.0}]
set cloadBottom [expr {$r2Bottom}]
box [grid $cloadLeft]um [grid $cloadBottom]um [grid $cloadLeft]um [grid $cloadBottom]um
magic::gencell sg13g2::cap_cmim xcload w 25.8 l 25.8
set tapY [expr {$cloadBottom + 13.5}]
rect metal5 [expr {$cloadRight - 1.0}] [expr {$tapY - 0.7}] [expr {$vssLane + 0.7}] [expr {$tapY + 0.7}]
stack $vssLane $tapY 2 5
lappend laneReach($vssLane) $tapY

foreach lane [list $vssLane $vddaLane] {
    rect metal2 [expr {$lane - 0.2}] [expr {[tcl::mathfunc::min {*}$laneReach($lane)] - 0.2}] \
        [expr {$lane + 0.2}] [expr {[tcl::mathfunc::max {*}$laneReach($lane)] + 0.2}]
}

# Input pair wiring. Each strip takes a via at its own bus, and the buses
# run on metal2 across the strips to the ring's right side, where they climb
# to metal3 and run to their lanes.
set pairRight [ringSide xin right]
dict for {net strips} $pairStrips {
    set xs [lmap k $strips {stripX xin $k}]
    foreach x $xs {
        square metal1 $x $busY($net) 0.3
        via 1 $x $busY($net)
    }
    set exit [expr {$pairRight + ($net eq "tail" ? 0.0 : 0.9)}]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$busY($net) - 0.2}] [expr {$exit + 0.2}] [expr {$busY($net) + 0.2}]
    climb $exit $busY($net) 2 3
    rect metal3 [expr {$exit - 0.15}] [expr {$busY($net) - 0.15}] [expr {$laneX($net) + 0.15}] [expr {$busY($net) + 0.15}]
    climb $laneX($net) $busY($net) 2 3
    lappend laneY($net) $busY($net)
}
# the pair's well tap is on tail
via 1 $pairRight $busY(tail)

# gates: sum up to a bus above the ring, vref down to one below, the two
# dummies onto the tail bus
foreach k [dict get $pairGates sum] {
    set x [gateX xin $k]
    via 1 $x [expr {[gateRow xin top] - 0.07}]
    rect metal2 [expr {$x - 0.15}] [gateRow xin top] [expr {$x + 0.15}] [expr {$busY(sum) + 0.2}]
}
foreach k [dict get $pairGates vref] {
    set x [gateX xin $k]
    via 1 $x [expr {[gateRow xin bottom] + 0.07}]
    rect metal2 [expr {$x - 0.15}] [expr {$busY(vref) - 0.2}] [expr {$x + 0.15}] [gateRow xin bottom]
}
foreach k [dict get $pairGates tail] {
    set x [gateX xin $k]
    via 1 $x [expr {[gateRow xin top] - 0.07}]
    rect metal2 [expr {$x - 0.15}] $busY(tail) [expr {$x + 0.15}] [gateRow xin top]
}
foreach net {sum vref} {
    set xs [lmap k [dict get $pairGates $net] {gateX xin $k}]
    rect metal2 0 [expr {$busY($net) - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$busY($net) + 0.2}]
}

# lanes from the pair's buses up to their tracks, and the mirror lane
# between its two tracks
foreach net {fold_ref fold_out tail} {
    lappend laneY($net) $trackY($net)
    lappend reach($net) $laneX($net)
    via 1 $laneX($net) $trackY($net)
}
set laneY(mirror) [list $trackY(mirror) $trackY(mirror2)]
foreach net {mirror mirror2} {
    lappend reach($net) $laneX(mirror)
    via 1 $laneX(mirror) $trackY($net)
}
foreach net {fold_ref fold_out tail mirror} {
    set x $laneX($net)
    rect metal2 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$laneY($net)] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$laneY($net)] + 0.2}]
}

# Cint's bottom plates (sum) joined between the columns and taken down to
# the sum bus at the left edge; its top plates (vout) joined and carried on
# TopMetal1 to Cload's top plate and an island on the vout track
rect metal5 [expr {$cintX - 1.0}] [expr {$cintBottom}] [expr {$cintX + 0.4}] [expr {$cintBottom + 2.0}]
stack [expr {$capLeft + 1.3}] $busY(sum) 2 5
rect metal5 [expr {$capLeft + 0.65}] [expr {$busY(sum) - 0.65}] [expr {$capLeft + 1.95}] [expr {$cintBottom + 1.0}]
# The columns join inside the upper row of plates, and the strap leaves
# the lower right plate, so that TopMetal1 crosses the gaps between plates
# only where the MIM keeps its distance.
rect metal6 [expr {$cintX - 5.6}] [expr {$cintY + 21.0}] [expr {$cintX + 5.0}] [expr {$cintY + 23.0}]
set strapY [expr {$cintY - 15.6}]
rect metal6 [expr {$cintX + 20.0}] [expr {$strapY - 1.1}] [expr {$cloadLeft + 13.5}] [expr {$strapY + 1.1}]
rect metal6 [expr {$cloadLeft + 12.4}] [expr {$cloadBottom + 13.5}] [expr {$cloadLeft + 14.6}] [expr {$strapY + 1.1}]
set voutIsland [expr {$cloadLeft - 2.0}]
island $voutIsland $trackY(vout) 1
rect metal6 [expr {$voutIsland - 1.1}] [expr {$trackY(vout) - 1.1}] [expr {$voutIsland + 1.1}] [expr {$strapY + 1.1}]
lappend reach(vout) $voutIsland

# tracks, those of the ports out to the right edge
foreach net {vbn vcn vcp vbp vout} {
    lappend reach($net) $width
}
foreach net [array names trackY] {
    track $trackY($net) $reach($net)
}

# ports in subcircuit order
terminal vdda metal1 0 [expr {$height - $rail}] $width $height
terminal vss metal1 0 0 $width $rail
terminal sum metal2 0 [expr {$busY(sum) - 0.2}] 1.0 [expr {$busY(sum) + 0.2}]
terminal vref metal2 0 [expr {$busY(vref) - 0.2}] 1.0 [expr {$busY(vref) + 0.2}]
foreach net {vout vbn vbp vcn vcp} {
    set y $trackY($net)
    via 1 [expr {$width - 0.5}] $y
    terminal $net metal2 [expr {$width - 1.0}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}

puts "integrator: $width x $height um"
writeall force
quit -noprompt
