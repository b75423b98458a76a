# comparator: preamplifier, gain stage, master and slave latches

load comparator
box 0 0 0 0

# Each block is a pMOS row and an nMOS row facing one routing channel, and the
# blocks share their rails: vdda, block 1, vss, block 2, vdda, block 3, vss.
# Terminals leave the guard rings on metal2 drops into metal1 tracks.
set width 50.8
set left 3.0
set gap 1.0
set pitch 0.6

proc grid {v} {expr {round($v * 200.0) / 200.0}}

proc area {x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc term {name t} {
    select top cell
    findlabel $name/$t
    return [lrange [box values] 0 1]
}

# device rows
# Ring centre lines of the kit's generator: width nf (l+0.38) + 1.02, height
# w+1.18, gate contacts 0.37 um inside the ring at both ends. Rows line up on
# their channel side and every ring reaches its rail through a strap. A source
# named in the table is tied to its own ring, so that strip gets no via.
# A series stack is one device of two fingers whose gates are joined: its two
# outer strips are the stack's ends and the shared middle strip is its inner
# node, which nothing else touches. The keepers keep a fifth of their gate
# contacts: full-length ones put about 7 fF more on q and mb per device.
proc row {type gate edge rail x devices} {
    global dev gap
    foreach d $devices {
        lassign $d name w l tie options
        set nf [expr {[dict exists $options nf] ? [dict get $options nf] : 1}]
        set dx [expr {$nf * ($l + 0.38) + 1.02}]
        set dy [expr {$w + 1.18}]
        set y [expr {$gate eq "up" ? $edge - $dy : $edge}]
        set vias [dict get {L {viadrn 0} R {viasrc 0} {} {}} $tie]
        set joined {}
        if {$nf > 1} {
            set vias {viasrc 0 viadrn 0}
            set joined {conn_gates 1}
        }
        area $x $y $x $y
        magic::gencell sg13g2::$type $name w $w l $l m 1 guard 1 {*}$vias {*}$options nf $nf {*}$joined
        set dev($name) [list $x $y $dx $dy $w $gate $l $nf]
        # a stack's inner strip carries only its contacts, short of the metal1 area
        if {$nf > 1} {
            lassign [term $name S1] mx my
            set half [expr {max(0.16, $w / 2.0 - 0.2)}]
            rect metal1 [expr {$mx - 0.16}] [expr {$my - $half}] [expr {$mx + 0.16}] [expr {$my + $half}]
        }
        if {$tie ne ""} {tab $name $tie}
        set middle [expr {$x + $dx / 2.0}]
        set ring [expr {$rail < $y + $dy / 2.0 ? $y : $y + $dy}]
        rect metal1 [expr {$middle - 0.3}] $ring [expr {$middle + 0.3}] $rail
        # A 0.45 um gate's far landing is short of the metal2 area rule, so
        # it is lengthened outward across the ring.
        if {$l < 0.5} {
            set far [expr {$gate eq "up" ? $y + 0.37 : $y + $dy - 0.37}]
            set out [expr {$gate eq "up" ? $y - 0.2 : $y + $dy + 0.2}]
            rect metal2 [expr {$middle - 0.115}] [expr {$far + ($gate eq "up" ? 0.145 : -0.145)}] \
                [expr {$middle + 0.115}] $out
        }
        set x [expr {$x + $dx + $gap}]
    }
    return $x
}

proc row_height {devices} {
    set h 0
    foreach d $devices {set h [expr {max($h, [lindex $d 1] + 1.18)}]}
    return $h
}

proc row_width {devices} {
    global gap
    set x [expr {-$gap}]
    foreach d $devices {
        set options [lindex $d 4]
        set nf [expr {[dict exists $options nf] ? [dict get $options nf] : 1}]
        set x [expr {$x + $nf * ([lindex $d 2] + 0.38) + 1.02 + $gap}]
    }
    return $x
}

# Left (L) or right (R) outer strip of a device. The generator labels a
# stack's left strip D0 and its middle strip S1 but not its right strip,
# which mirrors D0 about the middle.
proc strip {name side} {
    global dev
    set nf [lindex $dev($name) 7]
    if {$nf == 1} {
        return [term $name [expr {$side eq "L" ? "D" : "S"}]]
    }
    lassign [term $name D0] lx ly
    if {$side eq "L"} {return [list $lx $ly]}
    lassign [term $name S1] mx
    return [list [expr {2.0 * $mx - $lx}] $ly]
}

proc right {name} {
    global dev
    lassign $dev($name) x y dx
    expr {$x + $dx}
}

proc middle {name} {
    global dev
    lassign $dev($name) x y dx
    expr {$x + $dx / 2.0}
}

# source tied to its own ring with metal1
proc tab {name side} {
    global dev
    lassign $dev($name) x y dx dy w
    lassign [strip $name $side] lx ly
    set ring [expr {$side eq "L" ? $x : $x + $dx}]
    set half [expr {max(0.15, $w / 2.0 - 0.2)}]
    rect metal1 $ring [expr {$ly - $half}] $lx [expr {$ly + $half}]
}

# Start of a metal2 drop: the gate contact on the channel side, or a jog from
# a source or drain strip out to the ring line near the channel end of the
# strip. V is a bare point and X only stretches the track.
proc start {pin} {
    global dev
    lassign $pin kind name at
    if {$kind in {V X}} {return [list $name $at]}
    lassign $dev($name) x y dx dy w gate l
    if {$kind eq "G"} {
        # middle of the first finger's gate
        set gx [expr {$at eq "" ? $x + 0.7 + $l / 2.0 : $x + $at}]
        return [list $gx [expr {$gate eq "up" ? $y + $dy - 0.37 : $y + 0.37}]]
    }
    lassign [strip $name $kind] lx ly
    set ring [expr {$kind eq "L" ? $x : $x + $dx}]
    set shift [expr {max(0.0, $w / 2.0 - 0.25)}]
    set jy [expr {$gate eq "up" ? $ly + $shift : $ly - $shift}]
    # The generator puts no via on a stack's strips, so ours sits at the end
    # of the jog, with metal1 for the area. The jog stays thin because the
    # stack's gate strap runs on metal2 close above the strip.
    set end 0.1
    if {[lindex $dev($name) 7] > 1} {
        via via1 $lx $jy
        via metal1 $lx $jy 0.16
        set end 0.16
    }
    set outer [expr {$kind eq "L" ? $ring - 0.1 : $lx - $end}]
    set inner [expr {$kind eq "L" ? $lx + $end : $ring + 0.1}]
    rect metal2 $outer [expr {$jy - 0.1}] $inner [expr {$jy + 0.1}]
    return [list $ring $jy]
}

proc drop {x from to} {
    set end [expr {$to + ($from > $to ? -0.15 : 0.15)}]
    rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $end
    via via1 $x $to
}

proc track_y {channel index} {
    global pitch
    expr {$channel - 0.6 - $index * $pitch}
}

# one net on one track of a channel
proc route {channel index pins} {
    set y [track_y $channel $index]
    set xs {}
    foreach pin $pins {
        lassign [start $pin] x from
        if {[lindex $pin 0] ne "X"} {drop $x $from $y}
        lappend xs $x
    }
    set xs [lsort -real $xs]
    rect metal1 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
    return $y
}

proc stack {x y} {
    foreach {metal cut} {metal2 via2 metal3 via3 metal4 via4} {
        via $metal $x $y 0.2
        via $cut $x $y
    }
}

# top plate stack: a metal2 wire up to a metal5 island under a TopMetal1 pad
proc island {x y} {
    stack $x $y
    via metal5 $x $y 0.4
    via via5 $x $y 0.31
    via metal6 $x $y 0.82
}

# The island stays inside the plate's own x span, so the TopMetal1 tab keeps
# 1.64 um from the next plate.
proc cap {name w x y ix side} {
    area $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $w l $w nx 1 ny 1
    set plate [expr {$w + 1.2}]
    if {$side eq "north"} {
        set iy [expr {$y + $plate + 0.7}]
        rect metal6 [expr {$ix - 0.82}] [expr {$y + $plate - 1.3}] [expr {$ix + 0.82}] $iy
    } else {
        set iy [expr {$y - 0.7}]
        rect metal6 [expr {$ix - 0.82}] $iy [expr {$ix + 0.82}] [expr {$y + 1.3}]
    }
    island $ix $iy
}

# rows and channels, bottom up
set n3 {
    {xsfb_n 0.45 10 L {polycov 20 viagate 20 nf 2}} {xsa_n 1 0.45} {xsb_n 0.45 0.45 R}
    {xqin_n 0.45 0.45 R} {xq_n 1.3 0.45 R} {xqb_n 1.3 0.45 R}
}
set p3 {
    {xsfb_p 0.45 10 L {polycov 20 viagate 20 nf 2}} {xsa_p 2.5 0.45} {xsb_p 1 0.45 R}
    {xqin_p 1 0.45 R} {xq_p 2.5 0.45 R} {xqb_p 2.5 0.45 R}
}
set p2 {
    {xmfb_p 0.45 10 L {polycov 20 viagate 20 nf 2}} {xmout_p 1 1 R} {xmi_p 1 1 R}
    {xmin_p 0.45 0.45} {xsharp_p 1 1 R} {xdec_p 1 2 R}
}
set n2 {
    {xmfb_n 0.45 10 L {polycov 20 viagate 20 nf 2}} {xmout_n 0.45 1 R} {xmi_n 0.45 1 R}
    {xmin_n 0.45 0.45} {xsharp_n 0.45 1 R} {xdec_n 0.45 2 R}
}
# Each input device is split into two 4 um halves, drawn in one orientation
# as A B B A. The halves are parallel and merge in LVS.
set n1 {
    {xtail 9 10 L {nf 2}} {xin_p_a 4 1.5} {xin_n_a 4 1.5} {xin_n_b 4 1.5} {xin_p_b 4 1.5}
    {xmirror_d 1 2 R} {xmirror_o 1 2 R}
}
set p1 {
    {xcopy_n 2 2 R} {xload_n 2 2 R} {xcross_n 1.7 2 R} {xcross_p 1.7 2 R} {xload_p 2 2 R}
    {xcopy_p 2 2 R}
}

# Rails stay 0.3 um off the rings: a wide rail touching a ring comes closer
# than 0.22 um to the far gate contact (M1.e).
set clear 0.3
set vss_bottom 2.0
set ch3_bot [expr {$vss_bottom + $clear + [row_height $n3]}]
set ch3_top [expr {$ch3_bot + 1.2 + 4 * $pitch}]
set vdda_mid_bot [expr {$ch3_top + [row_height $p3] + $clear}]
set vdda_mid_top [expr {$vdda_mid_bot + 1.5}]
set ch2_bot [expr {$vdda_mid_top + $clear + [row_height $p2]}]
set ch2_top [expr {$ch2_bot + 1.2 + 3 * $pitch}]
set vss_mid_bot [expr {$ch2_top + [row_height $n2] + $clear}]
set vss_mid_top [expr {$vss_mid_bot + 1.5}]
set ch1_bot [expr {$vss_mid_top + $clear + [row_height $n1]}]
set ch1_top [expr {$ch1_bot + 1.2 + 5 * $pitch}]
set vdda_top_bot [expr {$ch1_top + [row_height $p1] + $clear}]
set height [expr {$vdda_top_bot + 2.0}]
# cap bands: A over the nMOS rows above channel 2, B over the pMOS rows below it
set band_a [expr {$ch2_top + 1.0}]
set band_b [expr {$ch2_bot - 0.9 - 6.9}]

row sg13_hv_nmos up $ch3_bot $vss_bottom $left $n3
row sg13_hv_pmos down $ch3_top $vdda_mid_bot $left $p3
row sg13_hv_pmos up $ch2_bot $vdda_mid_top $left $p2
row sg13_hv_nmos down $ch2_top $vss_mid_bot $left $n2
row sg13_hv_nmos up $ch1_bot $vss_mid_top $left $n1
set pair_middle [expr {([lindex $dev(xin_p_a) 0] + [right xin_p_b]) / 2.0}]
row sg13_hv_pmos down $ch1_top $vdda_top_bot [expr {$pair_middle - [row_width $p1] / 2.0}] $p1

# rails and wells
rect metal1 0 0 $width $vss_bottom
rect metal1 0 $vdda_top_bot $width $height
rect metal1 0 $vss_mid_bot [expr {$width - 1.6}] $vss_mid_top
rect metal1 1.6 $vdda_mid_bot $width $vdda_mid_top
rect metal1 0 0 1.0 $vss_mid_top
rect metal1 [expr {$width - 1.0}] $vdda_mid_bot $width $height
# One well over each pMOS area, so rings of unequal height leave no notches
rect nwell [expr {$left - 0.77}] [expr {$ch3_top - 0.77}] [expr {[right xdec_p] + 0.77}] [expr {$ch2_bot + 0.77}]
rect nwell [expr {[lindex $dev(xcopy_n) 0] - 0.77}] [expr {$ch1_top - 0.77}] \
    [expr {[right xcopy_p] + 0.77}] [expr {$vdda_top_bot + 0.77}]

# Where drops from both rows meet at one x, the upper row's net takes the
# higher track: pre_p over pre_n over inn, phi1 over phi1b, phi2b over phi2.

# channel 1: preamplifier and mirror
set lane_in 1.8
route $ch1_top 0 {{L xcross_p} {G xcross_n} {L xload_p} {G xload_p} {G xcopy_p} {L xin_p_a} {L xin_p_b}} ;# pre_p
route $ch1_top 1 {{L xload_n} {G xload_n} {L xcross_n} {G xcross_p} {G xcopy_n} {L xin_n_a} {L xin_n_b}} ;# pre_n
route $ch1_top 2 {{L xcopy_n} {L xmirror_d} {G xmirror_d} {G xmirror_o}} ;# mirror
set inn [route $ch1_top 3 [list {G xin_n_a} {G xin_n_b} [list X $lane_in]]]
set inp [route $ch1_top 4 [list {G xin_p_a} {G xin_p_b} [list X $lane_in]]]
route $ch1_top 5 {{R xtail} {R xin_p_a} {R xin_n_a} {R xin_n_b} {R xin_p_b}} ;# tail
set vbn [route $ch1_top 5 [list {G xtail 2.0} [list X $lane_in]]]

# gain node: the drain wire of xmirror_o carries on down to the decision stage
set lane_gain [lindex $dev(xmirror_o) 0]
set gain_1 [route $ch1_top 4 {{L xcopy_p} {L xmirror_o}}]
route $ch2_top 0 [list {G xdec_n} {G xdec_p} [list V $lane_gain $gain_1]]

# channel 2: decision and master latch
set phi1 [route $ch2_top 0 [list {G xmin_n} [list X $lane_in]]]
set phi1b [route $ch2_top 1 [list {G xmin_p} [list X $lane_in]]]
route $ch2_top 1 {{L xdec_n} {L xdec_p} {G xsharp_n} {G xsharp_p}} ;# dec
route $ch2_top 2 {{R xmin_n} {R xmin_p} {L xsharp_n} {L xsharp_p}} ;# sharp
route $ch2_top 2 {{R xmfb_n} {R xmfb_p} {G xmout_n} {G xmout_p} {G xmi_n} {G xmi_p} {L xmin_n} {L xmin_p}} ;# m
route $ch2_top 3 {{G xmfb_n} {G xmfb_p} {L xmi_n} {L xmi_p}} ;# mb

# m_out: one riser from the master's output stage down to the slave switch
set riser {}
foreach name {xmout_n xmout_p xsa_p xsa_n} {lappend riser [start [list L $name]]}
set m_out_x [lindex $riser 0 0]
rect metal2 [expr {$m_out_x - 0.1}] [lindex $riser end 1] [expr {$m_out_x + 0.1}] [lindex $riser 0 1]

# Plates sit 7.0 um apart: 0.1 um of metal5 between them and 1.7 um between
# their TopMetal1. Band B is placed so that the m_out riser and the xmi_p gate
# fall under their plates' top plate pads; the s pad lands west of the riser.
# The 4.4 um plates of q_in and sb follow east of xm_cap on a 5.7 um step,
# which keeps the same gaps.
set step 7.0
set small_step 5.7
set plate_b [expr {$m_out_x - 4.1}]
set s_x [expr {$m_out_x - 5.9}]
set plate_qin [expr {$plate_b + 2 * $step}]
set plate_sb [expr {$plate_qin + $small_step}]

# channel 3: slave latch and outputs
set lane_out [expr {[right xqb_p] + 3.35}]
# sb rises to its cap island between the q and phi2b lanes, where track 2 runs free
set sb_x [expr {$lane_out + 1.75}]
set phi2b [route $ch3_top 0 [list {G xsa_p} [list X [expr {$lane_out + 2.5}]]]]
set phi2 [route $ch3_top 1 [list {G xsa_n} [list X [expr {$lane_out + 3.5}]]]]
route $ch3_top 2 [list {L xsb_n} {L xsb_p} {G xqin_n} {G xqin_p} {G xqb_n} {G xqb_p} \
    [list V $sb_x [expr {$band_b - 0.7}]]] ;# sb
set q [route $ch3_top 3 [list {L xq_n} {L xq_p} {G xsfb_n} {G xsfb_p} [list X [expr {$lane_out + 1.0}]]]]
route $ch3_top 4 [list {R xsfb_n} {R xsfb_p} {R xsa_n} {R xsa_p} {G xsb_n} {G xsb_p} [list V $s_x [expr {$band_b - 0.7}]]] ;# s
route $ch3_top 4 {{L xqin_n} {L xqin_p} {G xq_n} {G xq_p}} ;# q_in
set qb [route $ch3_top 4 [list {L xqb_n} {L xqb_p} [list X $lane_out]]]

# ports: metal2 pads at the edges, joined to their tracks on lanes
proc pad {side y} {
    global width
    set x [expr {$side eq "left" ? 0 : $width - 1.2}]
    rect metal2 $x [expr {$y - 0.6}] [expr {$x + 1.2}] [expr {$y + 0.6}]
    return [list $x [expr {$y - 0.6}] [expr {$x + 1.2}] [expr {$y + 0.6}]]
}

proc lane {track x y side} {
    global width
    via via1 $x $track
    set toward [expr {$y > $track ? 0.15 : -0.15}]
    rect metal2 [expr {$x - 0.1}] [expr {$track - $toward}] [expr {$x + 0.1}] [expr {$y + $toward}]
    rect metal2 [expr {$side eq "left" ? 0 : $width}] [expr {$y - 0.15}] \
        [expr {$x + ($side eq "left" ? 0.1 : -0.1)}] [expr {$y + 0.15}]
    return [pad $side $y]
}

set pads(inn) [lane $inn $lane_in [expr {$inp + 3.4}] left]
set pads(inp) [lane $inp $lane_in $inp left]
set pads(vbn) [lane $vbn $lane_in [expr {$inp - 3.4}] left]
set pads(vbp) [pad left [expr {$inp - 6.8}]]
set pads(phi1) [lane $phi1 $lane_in [expr {$phi1b + 3.3}] left]
set pads(phi1b) [lane $phi1b $lane_in $phi1b left]

# q and qb reach their pads over equal lengths: qb leaves its inverter 2.85 um
# nearer the edge, so its pad sits that much further below its track.
set q_x [lindex $dev(xq_n) 0]
set qb_x [lindex $dev(xqb_n) 0]
set q_pad [expr {$q - 1.25}]
set qb_pad [expr {$q_pad - ($q - $qb) - ($qb_x - $q_x)}]
set pads(q) [lane $q [expr {$lane_out + 1.0}] $q_pad right]
set pads(qb) [lane $qb $lane_out $qb_pad right]
set pads(phi2) [lane $phi2 [expr {$lane_out + 3.5}] [expr {$q_pad + 3.35}] right]
set pads(phi2b) [lane $phi2b [expr {$lane_out + 2.5}] [expr {$q_pad + 6.65}] right]

# capacitors over the rows, bottom plates on vss
# Band A holds sharp and dec with gain above them, band B s, m_out, m, q_in
# and sb.
# Every top plate drops onto a metal2 wire of its own net.
set plate_a [expr {[lindex $dev(xsharp_n) 0] - 5.25}]
cap xsharp_cap 5.7 $plate_a $band_a [lindex $dev(xsharp_n) 0] south
cap xdec_cap 5.7 [expr {$plate_a + $step}] $band_a [lindex $dev(xdec_n) 0] south
cap xgain_cap 2.5 [expr {$lane_gain - 2.0}] [expr {$band_a + 7.0}] $lane_gain north
cap xs_cap 5.7 [expr {$plate_b - $step}] $band_b $s_x south
cap xmout_cap 5.7 $plate_b $band_b $m_out_x north
cap xm_cap 5.7 [expr {$plate_b + $step}] $band_b [middle xmi_p] north
cap xsb_cap 4.4 $plate_sb $band_b $sb_x south ;# sb, 32 fF

# q_in, 32 fF. Every q_in metal2 wire lies under xm_cap, so the island sits on
# the xq gate drop low enough to keep 1.64 um of TopMetal1 from xm_cap's plate,
# and a TopMetal1 arm runs east and up into the xqin_cap plate.
area $plate_qin $band_b $plate_qin $band_b
magic::gencell sg13g2::cap_cmim xqin_cap w 4.4 l 4.4 nx 1 ny 1
set qin_x [middle xq_p]
set qin_y [expr {$band_b - 1.75}]
set arm_west [expr {$plate_qin + 0.8}]
island $qin_x $qin_y
rect metal6 [expr {$qin_x - 0.82}] [expr {$qin_y - 0.82}] [expr {$arm_west + 1.64}] [expr {$qin_y + 0.82}]
rect metal6 $arm_west [expr {$qin_y - 0.82}] [expr {$arm_west + 1.64}] [expr {$band_b + 1.3}]

# bottom plates joined on metal5 and dropped onto the vss rail
foreach x [list [expr {$plate_a + 6.8}] [expr {$plate_b - 0.2}] [expr {$plate_b + 6.8}]] \
        y [list $band_a $band_b $band_b] {
    rect metal5 $x $y [expr {$x + 0.3}] [expr {$y + 6.9}]
}
foreach x [list [expr {$plate_qin - 0.2}] [expr {$plate_sb - 0.2}]] {
    rect metal5 $x $band_b [expr {$x + 0.3}] [expr {$band_b + 5.6}]
}
rect metal5 [expr {$lane_gain - 2.0}] [expr {$band_a + 6.8}] [expr {$plate_a + $step + 6.9}] [expr {$band_a + 7.1}]
rect metal5 [expr {$plate_b + $step + 2.7}] [expr {$band_b + 6.8}] \
    [expr {$plate_b + $step + 4.2}] [expr {$band_a + 0.1}]
set stack_x [expr {$plate_a + 6.95}]
set stack_y [expr {($vss_mid_bot + $vss_mid_top) / 2.0}]
via via1 $stack_x $stack_y
stack $stack_x $stack_y

# ports in subcircuit order
set ports [list vdda [list metal1 0 $vdda_top_bot $width $height] vss [list metal1 0 0 $width $vss_bottom]]
foreach name {inp inn phi1 phi1b phi2 phi2b q qb vbn vbp} {
    lappend ports $name [list metal2 {*}$pads($name)]
}
foreach {name spec} $ports {
    lassign $spec layer x1 y1 x2 y2
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

writeall force
quit -noprompt
