# integrator: folded-cascode OTA with Cint and Cload, built from the kit's device generators
load integrator
box 0um 0um 0um 0um

# drawing helpers on the 5 nm grid
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc pad {layers x y half} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc via1 {x y} {
    pad {metal1 metal2} $x $y 0.21
    pad via1 $x $y 0.15
}

# via stack up to metal5 or TopMetal1
proc stack {x y bottom top} {
    pad {metal2 metal3 metal4} $x $y 0.45
    pad metal5 $x $y 0.65
    pad {via2 via3 via4} $x $y 0.25
    if {$bottom == 1} {
        pad metal1 $x $y 0.45
        pad via1 $x $y 0.25
    }
    if {$top == 6} {
        pad metal6 $x $y 0.9
        pad via5 $x $y 0.4
    }
}

# metal2 port pad at the cell edge
proc edgepin {name x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
    label $name c metal2
    port make
}

# terminal position from its label
proc at {inst term} {
    select top cell
    box -1000um -1000um -1000um -1000um
    findlabel $inst/$term
    set found [box values]
    if {[lindex $found 0] <= -999} { error "no label $inst/$term" }
    return [lrange $found 0 1]
}
proc atx {inst term} { return [lindex [at $inst $term] 0] }
proc aty {inst term} { return [lindex [at $inst $term] 1] }

# The generator labels only one of the two gate contact rows, so the other
# one is found by mirroring it about the middle of a source or drain strip.
proc gate_y {inst side {gate G} {strip D}} {
    set labelled [aty $inst $gate]
    set mirrored [expr {2.0 * [aty $inst $strip] - $labelled}]
    if {$side eq "top"} { return [expr {max($labelled, $mirrored)}] }
    return [expr {min($labelled, $mirrored)}]
}

proc bbox {inst} {
    select cell $inst
    set corners [select bbox]
    select clear
    return $corners
}

proc moveto {inst x y} {
    set corners [bbox $inst]
    set dx [snap [expr {$x - [lindex $corners 0]}]]
    set dy [snap [expr {$y - [lindex $corners 1]}]]
    select cell $inst
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

# generate a device with its bounding box corner at (x, y)
proc place {inst generator params x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$generator $inst {*}$params
    moveto $inst $x $y
}

# guard ring centre line
proc ring {inst margin} {
    set corners [bbox $inst]
    return [list [expr {[lindex $corners 0] + $margin}] [expr {[lindex $corners 1] + $margin}] \
                 [expr {[lindex $corners 2] - $margin}] [expr {[lindex $corners 3] - $margin}]]
}
proc ring_middle {inst margin} {
    set centre [ring $inst $margin]
    return [expr {([lindex $centre 0] + [lindex $centre 2]) / 2.0}]
}

# Rings are tapped on their top and bottom sides only, so that gate lines can
# leave sideways on metal1 across the bare left and right sides. Rings taller
# than 12 um also get taps in the middle of their sides (LU.d). Every finger
# has gate contacts at both ends, since a bare gate end leaves the pSD short.
set ring_short {guard 1 glc 0 grc 0 full_metal 0 viagate 0 topc 1 botc 1}
set ring_tall {guard 1 glc 1 grc 1 rlcov 60 full_metal 0 viagate 0 topc 1 botc 1}

# a mirror pair either side of the column's middle line, its rings with their
# bottoms at bottom; returns the top of the rings
proc pair {left right generator params bottom margin} {
    global column_middle pair_gap ring_short
    set params [concat $params $ring_short]
    place $left $generator $params 0 [expr {$bottom - $margin}]
    set centre [ring $left $margin]
    set device_width [expr {[lindex $centre 2] - [lindex $centre 0]}]
    moveto $left [expr {$column_middle - $pair_gap / 2.0 - $device_width - $margin}] \
        [expr {$bottom - $margin}]
    place $right $generator $params \
        [expr {$column_middle + $pair_gap / 2.0 - $margin}] [expr {$bottom - $margin}]
    return [lindex [ring $right $margin] 3]
}
set pmos_margin 0.77
set nmos_margin 0.46
set pair_gap 1.2

# Cint: four 28.85u units in parallel, the area of one 57.7u square
place xcint cap_cmim {w 28.85 l 28.85 nx 2 ny 2} 0.6 300
set corners [bbox xcint]
set cint_width [expr {[lindex $corners 2] - [lindex $corners 0]}]
set cint_height [expr {[lindex $corners 3] - [lindex $corners 1]}]
set cint_right [expr {0.6 + $cint_width}]

# columns right of the capacitors
set vout_stack_x [expr {$cint_right + 1.7}]
set tail_lane [expr {$cint_right + 3.3}]
set ota_left [expr {$cint_right + 4.7}]
set column_middle [expr {$ota_left + 7.0}]

# folding sinks
place xsink_ref sg13_hv_nmos [concat {w 18 l 20 nf 1} $ring_tall] \
    [expr {$ota_left - $nmos_margin}] [expr {2.5 - $nmos_margin}]
set centre [ring xsink_ref $nmos_margin]
set sink_width [expr {[lindex $centre 2] - [lindex $centre 0]}]
set sink_top [lindex $centre 3]
place xsink_out sg13_hv_nmos [concat {w 18 l 20 nf 1} $ring_tall] \
    [expr {$ota_left + $sink_width + $pair_gap - $nmos_margin}] [expr {2.5 - $nmos_margin}]
set ota_right [lindex [ring xsink_out $nmos_margin] 2]

set y_fold_out [expr {$sink_top + 0.85}]
set y_fold_ref [expr {$sink_top + 2.15}]
set fc_bottom [expr {$sink_top + 3.0}]

# Input pair: ten 5u/2u fingers on one diffusion, ordered dummy A A B B B B
# A A dummy (A xin_ref, B xin_sum). The ring sits 0.8 um further out to make
# room for the gate buses.
place xin sg13_hv_pmos [concat {w 5 l 2 nf 10 viasrc 0 viadrn 0 set_y_to_guard 0.8} \
    [dict replace $ring_short viagate 100]] [expr {3.6 - $pmos_margin}] 200
set shift [expr {$y_fold_ref - [aty xin D0]}]
set corners [bbox xin]
moveto xin [lindex $corners 0] [expr {[lindex $corners 1] + $shift}]
set pair_middle [aty xin D0]
set centre [ring xin $pmos_margin]
set pair_right [lindex $centre 2]
set pair_ring_top [lindex $centre 3]
set cint_bottom [expr {[lindex [bbox xin] 3] + 0.3}]

moveto xcint 0.6 $cint_bottom
set cint_column0 [atx xcint C1_0]
set cint_column1 [atx xcint C1_1]
set cint_row0 [aty xcint C1_0]
set height [snap [expr {$cint_bottom + $cint_height + 2.6}]]

# Cload under the right column of Cint
place xcload cap_cmim {w 25.8 l 25.8} 0 400
set corners [bbox xcload]
set cload_width [expr {[lindex $corners 2] - [lindex $corners 0]}]
set cload_height [expr {[lindex $corners 3] - [lindex $corners 1]}]
set cload_x [expr {$cint_column1 - $cload_width / 2.0}]
set cload_y [expr {$cint_bottom - 0.8 - $cload_height}]
if {$cload_y < 0.3} { error "Cload does not fit under Cint" }
moveto xcload $cload_x $cload_y

# folding cascodes
set fc_top [pair xfc_ref xfc_out sg13_hv_nmos {w 6 l 2 nf 1} $fc_bottom $nmos_margin]

set y_mirror [expr {$fc_top + 2.0}]
set y_vout [expr {$fc_top + 3.4}]
set tc_bottom [expr {$fc_top + 6.5}]

# mirror cascodes
set tc_top [pair xtc_ref xtc_out sg13_hv_pmos {w 6 l 1 nf 1} $tc_bottom $pmos_margin]

set y_top_nodes [expr {$tc_top + 1.2}]
set mirror_bottom [expr {$tc_top + 2.4}]

# top mirror
set mirror_top [pair xtop_ref xtop_out sg13_hv_pmos {w 4 l 2 nf 1} $mirror_bottom $pmos_margin]

# tail source under vdda: two 24u/20u fingers, source in the middle
place xtail sg13_hv_pmos [concat {w 24 l 20 nf 2 conn_gates 1} $ring_tall] \
    [expr {$ota_left - $pmos_margin}] 500
set centre [ring xtail $pmos_margin]
set tail_top [expr {$height - 2.5}]
moveto xtail [expr {$ota_left - $pmos_margin}] \
    [expr {$tail_top - ([lindex $centre 3] - [lindex $centre 1]) - $pmos_margin}]
set tail_ring [ring xtail $pmos_margin]

set y_vdda [expr {$mirror_top + 0.9}]
set y_tail [expr {[lindex $tail_ring 1] - 1.0}]
if {$y_tail - $y_vdda < 0.8} { error "no room for the tail line" }

set spine_x [expr {$ota_right + 1.5}]
set width [snap [expr {$ota_right + 3.8}]]
set pin_x [expr {$width - 0.6}]

# supply rails
rect metal1 0 0 $width 2.0
rect metal1 0 [expr {$height - 2.0}] $width $height

# Ring taps reach the rails through short stubs, because a tap line widened
# along its length would run 0.21 um from the gate contact row (M1.e).
foreach inst {xsink_ref xsink_out} {
    vwire metal1 [ring_middle $inst $nmos_margin] 1.5 [lindex [ring $inst $nmos_margin] 1] 0.4
}
vwire metal1 [ring_middle xtail $pmos_margin] $tail_top [expr {$height - 1.5}] 0.4

# vss and vdda spines
vwire metal2 $spine_x 1.0 $fc_bottom 0.6
via1 $spine_x 1.0
vwire metal2 $spine_x $tc_top [expr {$height - 1.0}] 0.6
via1 $spine_x [expr {$height - 1.0}]

# cascode rings to the spines
foreach {left right margin y} [list xfc_ref xfc_out $nmos_margin $fc_bottom xtc_ref xtc_out $pmos_margin $tc_top] {
    set left_ring [ring $left $margin]
    set right_ring [ring $right $margin]
    hwire metal1 [expr {[lindex $left_ring 2] - 0.3}] [expr {[lindex $right_ring 0] + 0.3}] $y 0.16
    hwire metal1 [expr {[lindex $right_ring 2] - 0.3}] $spine_x $y 0.16
    via1 $spine_x $y
}

# sinks
foreach {inst y_drain} [list xsink_ref $y_fold_ref xsink_out $y_fold_out] {
    lassign [at $inst S] x y
    vwire metal2 $x 1.0 $y
    via1 $x 1.0
    lassign [at $inst D] x y
    vwire metal2 $x $y $y_drain
    via1 $x $y_drain
}

# folding cascodes
foreach {inst y_source y_drain} [list xfc_ref $y_fold_ref $y_mirror xfc_out $y_fold_out $y_vout] {
    lassign [at $inst S] x y
    vwire metal2 $x $y_source $y
    via1 $x $y_source
    lassign [at $inst D] x y
    vwire metal2 $x $y $y_drain
    via1 $x $y_drain
}

# mirror cascodes
foreach {inst y_drain} [list xtc_ref $y_mirror xtc_out $y_vout] {
    lassign [at $inst S] x y
    vwire metal2 $x $y $y_top_nodes
    via1 $x $y_top_nodes
    lassign [at $inst D] x y
    vwire metal2 $x $y_drain $y
    via1 $x $y_drain
}

# top mirror and its vdda line
foreach inst {xtop_ref xtop_out} {
    lassign [at $inst S] x y
    vwire metal2 $x $y $y_vdda
    via1 $x $y_vdda
    lassign [at $inst D] x y
    vwire metal2 $x $y_top_nodes $y
    via1 $x $y_top_nodes
    vwire metal1 [ring_middle $inst $pmos_margin] [expr {[lindex [ring $inst $pmos_margin] 3] - 0.08}] $y_vdda
}
hwire metal1 [expr {[ring_middle xtop_ref $pmos_margin] - 0.15}] $spine_x $y_vdda
via1 $spine_x $y_vdda

# top_ref and top_out
hwire metal1 [atx xtop_ref D] [atx xtc_ref S] $y_top_nodes
hwire metal1 [atx xtop_out D] [atx xtc_out S] $y_top_nodes

# mirror node
set mirror_lane [expr {[lindex [ring xtop_ref $pmos_margin] 0] - 1.0}]
set y_gate [gate_y xtop_ref bottom]
hwire metal1 $mirror_lane [atx xtop_out G] $y_gate 0.16
via1 $mirror_lane $y_gate
vwire metal2 $mirror_lane $y_mirror $y_gate
via1 $mirror_lane $y_mirror
hwire metal1 $mirror_lane [expr {max([atx xtc_ref D], [atx xfc_ref D])}] $y_mirror

# tail source
lassign [at xtail S1] tail_source y
set tail_drain_left [atx xtail D0]
set tail_drain_right [expr {2.0 * $tail_source - $tail_drain_left}]
vwire metal2 $tail_source $y [expr {$height - 1.0}]
via1 $tail_source [expr {$height - 1.0}]
foreach x [list $tail_drain_left $tail_drain_right] {
    vwire metal2 $x $y_tail $y
    via1 $x $y_tail
}
hwire metal1 $tail_lane $tail_drain_right $y_tail

# bias gates to the right edge
set x [atx xtail G]
hwire metal1 $x [expr {2.0 * $tail_source - $x}] [gate_y xtail bottom G D0] 0.16
foreach {inst margin y_gate} [list xtail $pmos_margin [gate_y xtail bottom G D0] \
                                  xsink_ref $nmos_margin [gate_y xsink_ref top] \
                                  xtc_ref $pmos_margin [gate_y xtc_ref bottom] \
                                  xfc_ref $nmos_margin [gate_y xfc_ref top]] {
    set ring_exit [expr {[lindex [ring [string map {_ref _out} $inst] $margin] 2] + 0.3}]
    hwire metal1 [atx $inst G] $ring_exit $y_gate 0.16
    hwire metal1 $ring_exit $pin_x $y_gate
    via1 $pin_x $y_gate
}

# pair strips 0 to 10 onto the tail, fold_ref and fold_out buses
set strip0 [atx xin D0]
set pitch [expr {[atx xin S1] - $strip0}]
set gate_top [gate_y xin top G0 D0]
set gate_bottom [gate_y xin bottom G0 D0]
set y_sum [expr {$gate_top + 0.645}]
set y_vref [expr {$gate_bottom - 0.645}]
set y_pair_tail [expr {$pair_middle + 1.3}]
set pair_exit [expr {$pair_right + 1.2}]
foreach {y strips} [list $y_pair_tail {0 1 3 5 7 9 10} $y_fold_ref {2 8} $y_fold_out {4 6}] {
    foreach k $strips {
        set x [expr {$strip0 + $k * $pitch}]
        pad metal1 $x $y 0.13
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    }
    hwire metal2 [expr {$strip0 + [lindex $strips 0] * $pitch - 0.25}] $pair_exit $y 0.4
    via1 $pair_exit $y
}

# pair gates
foreach k {3 4 5 6} {
    vwire metal2 [atx xin G$k] $gate_top $y_sum 0.6
}
foreach k {1 2 7 8} {
    vwire metal2 [atx xin G$k] $y_vref $gate_bottom 0.6
}
foreach k {0 9} {
    vwire metal2 [atx xin G$k] $y_pair_tail $gate_top 0.6
}
hwire metal2 0 [expr {[atx xin G6] + 0.3}] $y_sum 0.4
hwire metal2 0 [expr {[atx xin G8] + 0.3}] $y_vref 0.4

# pair well and tail line
hwire metal1 [expr {$pair_right - 0.6}] [expr {$pair_right + 0.65}] $pair_ring_top 0.16
vwire metal1 [expr {$pair_right + 0.5}] $y_pair_tail $pair_ring_top
hwire metal1 [expr {$pair_right + 0.35}] $tail_lane $y_pair_tail
via1 $tail_lane $y_pair_tail
vwire metal2 $tail_lane $y_pair_tail $y_tail 0.4
via1 $tail_lane $y_tail

# fold lines
hwire metal1 $pair_exit [expr {max([atx xsink_ref D], [atx xfc_ref S])}] $y_fold_ref
hwire metal1 $pair_exit [expr {max([atx xsink_out D], [atx xfc_out S])}] $y_fold_out

# Metal3 and Metal4 appear only in the three stacks to the capacitor plates.

# sum stack at the left edge
stack 1.9 $y_sum 2 5
rect metal5 1.3 [expr {$y_sum - 0.65}] 2.5 [expr {$cint_bottom + 1.0}]

# Cint columns joined, bottom plates low and top plates high
set unit_half [expr {28.85 / 2.0}]
rect metal5 [expr {$cint_column0 + $unit_half}] [expr {$cint_row0 - 10.0}] \
    [expr {$cint_column1 - $unit_half}] [expr {$cint_row0 - 8.0}]
rect metal6 [expr {$cint_column0 + 10.0}] [expr {$cint_row0 + 36.65}] \
    [expr {$cint_column1 - 10.0}] [expr {$cint_row0 + 38.65}]

# vout from the top plates down to metal1
rect metal6 [expr {$cint_column1 - 1.0}] [expr {$cload_y + $cload_height / 2.0}] \
    [expr {$cint_column1 + 1.0}] [expr {$cint_row0 + 2.0}]
rect metal6 [expr {$cint_column1 + 10.0}] [expr {$y_vout - 1.0}] \
    [expr {$vout_stack_x + 0.9}] [expr {$y_vout + 1.0}]
stack $vout_stack_x $y_vout 1 6
hwire metal1 $vout_stack_x $pin_x $y_vout
via1 $pin_x $y_vout

# Cload bottom plate to vss
set x [expr {$cload_x - 1.4}]
rect metal5 [expr {$x - 0.65}] $cload_y [expr {$cload_x + 1.0}] [expr {$cload_y + 1.3}]
stack $x [expr {$cload_y + 0.65}] 1 5

# ports in subcircuit order
box 0.2um [expr {$height - 1.8}]um [expr {$width - 0.2}]um [expr {$height - 0.2}]um
label vdda c metal1
port make
box 0.2um 0.2um [expr {$width - 0.2}]um 1.8um
label vss c metal1
port make
edgepin sum 0 1.2 $y_sum
edgepin vref 0 1.2 $y_vref
edgepin vout [expr {$width - 1.2}] $width $y_vout
edgepin vbn [expr {$width - 1.2}] $width [gate_y xsink_ref top]
edgepin vbp [expr {$width - 1.2}] $width [gate_y xtail bottom G D0]
edgepin vcn [expr {$width - 1.2}] $width [gate_y xfc_ref top]
edgepin vcp [expr {$width - 1.2}] $width [gate_y xtc_ref bottom]

puts "integrator: $width x $height um"
writeall force
quit -noprompt
