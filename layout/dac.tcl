# dac: unit arrays in common centroid, source switches, off levels
load dac
box 0 0 0 0

# drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# Sources, drains and gates are wired by hand. Both gate contacts are kept,
# because with one of them removed the generator puts the ring too close.
set mos {m 1 guard 1 topc 1 botc 1 conn_gates 0 viagate 0 viasrc 100 viadrn 100}

# Ring extent of a guarded device of nf fingers around its placement point
proc ring {generator w l {nf 1}} {
    set span [expr {$nf * ($l + 0.38)}]
    if {$generator eq "sg13_hv_nmos"} {
        return [list -0.46 -0.46 [expr {$span + 1.48}] [expr {$w + 1.64}]]
    }
    return [list -0.77 -0.77 [expr {$span + 1.79}] [expr {$w + 1.95}]]
}

# Fingers of a device kind: a stack is a unit of two 10 um (nMOS) or 7.5 um
# (pMOS) halves in series, drawn as two fingers whose shared strip is the
# inner node; a pair is two parallel fingers, drains outside.
proc fingers {kind} {
    return [dict get {single 1 stack 2 pair 2} $kind]
}

set rail 2.0
set busPitch 1.0
set trunkPitch 1.0
set gap 0.6

# metal4 buses between the vss rail and the device columns, one per net that
# joins channels, the caps or a port; q and qb are joined above the columns
set buses {vbn offn_g vbp offp_g voffn sum voffp}
set y [expr {$rail + 1.0}]
foreach net $buses {
    set busY($net) $y
    set y [expr {$y + $busPitch}]
}
set columnBottom [expr {$y + 1.5}]

# Routing channels between the columns. Each holds a group of metal2 trunks
# for the column on its left and then a group for the column on its right,
# so that the metal3 stubs of the two columns never cross each other's
# trunks. A net that both groups carry is joined above the columns. Nets
# that switch (q, qb and the source nodes) never run beside vbn, vbp or sum,
# and a supply trunk runs between q and qb: 5 fF from qb to vbp alone put
# 9 fC on every +Iref pulse of the first drawing.
set channels {
    0 {{} {sum vss vbp vdda vbn}}
    1 {{ref_src ns cpy_src nd} {ref_src ns cpy_src nd}}
    2 {{voffn q vss qb vdda vbn offn_g offn_m offp_g} {sum vss vbp}}
    3 {{ps pd_src pd vdda} {ps pd_src pd}}
    4 {{vbp vdda offp_g offp_m offn_g voffp q vss qb} {}}
}

# Columns from the bottom. Each device lists its terminals as net and side:
# L for the channel on its left, R for the one on its right, and its kind
# when it is not a single finger. The nMOS and pMOS units are stacks.
#   nMOS array, 18 units and two end dummies on one gate line:
#     R IREF diode, C copy into the pMOS diode, N source, E antiphase dummy
#     N R E C N R E C N E C E R N C E R N (centroids 9.4, 9.5, 9.6, 9.5)
#   pMOS array, 14 units and two end dummies:
#     P diode, S source, F antiphase dummy
#     S P F S P F S F F P S F P S (centroids 7.5, 7.4, 7.6)
set nUnit {sg13_hv_nmos 1.5 10}
set pUnit {sg13_hv_pmos 2.25 7.5}
set nKinds {
    X {vss L vss L vss L vss L}
    R {vbn L ref_src R vbn L vss L}
    C {vbp L cpy_src R vbn L vss L}
    N {sum L ns R vbn L vss L}
    E {vdda L nd R vbn L vss L}
}
set pKinds {
    X {vdda R vdda R vdda R vdda R}
    P {vbp L pd_src R vbp L vdda R}
    S {sum L ps R vbp L vdda R}
    F {vss L pd R vbp L vdda R}
}
set nOrder {X N R E C N R E C N E C E R N C E R N X}
set pOrder {X S P F S P F S F F P S F P S X}
set unitCount {R 0 C 0 N 0 E 0 P 0 S 0 F 0 X 0}
set unitNames {R xref C xcpy N xns E xnd P xpdi S xps F xpd}

proc unitColumn {order kinds unit} {
    global unitCount unitNames
    set devices {}
    foreach kind $order {
        dict incr unitCount $kind
        set index [dict get $unitCount $kind]
        if {$kind eq "X"} {
            set name [expr {[lindex $unit 0] eq "sg13_hv_nmos" ? "xndum$index" : "xpdum$index"}]
        } else {
            set name "[dict get $unitNames $kind]$index"
        }
        # An end dummy has its middle strip on the rail too, so that LVS
        # sees a device with every terminal on one net.
        set drawn [expr {$kind eq "X" ? "pair" : "stack"}]
        lappend devices [list $name {*}$unit {*}[dict get $kinds $kind] $drawn]
    }
    return $devices
}

set columns [list \
    0 [unitColumn $nOrder $nKinds $nUnit] \
    1 {
        {xrefs sg13_hv_nmos 6.4 1 ref_src L vss R vdda R vss R}
        {xcpys sg13_hv_nmos 6.4 1 cpy_src L vss R vdda R vss R}
        {xns_on sg13_hv_nmos 8 1 ns L vss R qb R vss R}
        {xns_off sg13_hv_nmos 1 1 ns L voffn R q R vss R}
        {xnd_on sg13_hv_nmos 8 1 nd L vss R q R vss R}
        {xnd_off sg13_hv_nmos 1 1 nd L voffn R qb R vss R}
        {xoffn_b sg13_hv_nmos 1.5 10 voffn R vss R vbn R vss R stack}
        {xoffn_f sg13_hv_nmos 4 1 vdda R voffn R offn_g R vss R}
        {xoffn_d1 sg13_hv_nmos 1.5 10 offn_g R offn_m R offn_g R vss R stack}
        {xoffn_d2 sg13_hv_nmos 1.5 10 offn_m R vss R offn_m R vss R stack}
        {xoffp_i sg13_hv_nmos 1.5 10 offp_g R vss R vbn R vss R stack}
    } \
    2 [unitColumn $pOrder $pKinds $pUnit] \
    3 {
        {xpdis sg13_hv_pmos 6.4 1 pd_src L vdda R vss R vdda R pair}
        {xps_on sg13_hv_pmos 8 1 ps L vdda R qb R vdda R pair}
        {xps_off sg13_hv_pmos 4 1 ps L voffp R q R vdda R}
        {xpd_on sg13_hv_pmos 8 1 pd L vdda R q R vdda R pair}
        {xpd_off sg13_hv_pmos 4 1 pd L voffp R qb R vdda R}
        {xoffp_b sg13_hv_pmos 2.25 7.5 voffp R vdda R vbp R vdda R stack}
        {xoffp_f sg13_hv_pmos 8 1 vss R voffp R offp_g R vdda R}
        {xoffp_d1 sg13_hv_pmos 2.25 7.5 offp_g R offp_m R offp_g R vdda R stack}
        {xoffp_d2 sg13_hv_pmos 2.25 7.5 offp_m R vdda R offp_m R vdda R stack}
        {xoffn_i sg13_hv_pmos 2.25 7.5 offn_g R vdda R vbp R vdda R stack}
    } \
]

# column widths and channel positions, left to right
proc kind {device} {
    set kind [lindex $device 12]
    return [expr {$kind eq "" ? "single" : $kind}]
}

proc columnWidth {devices} {
    set width 0
    foreach device $devices {
        lassign $device - generator w l
        lassign [ring $generator $w $l [fingers [kind $device]]] x0 y0 x1 y1
        set width [expr {max($width, $x1 - $x0)}]
    }
    return $width
}

set x 2.0
foreach index {0 1 2 3 4} {
    set position 0
    foreach group {left right} nets [dict get $channels $index] {
        foreach net $nets {
            set trunkX($index,$group,$net) [expr {$x + 0.5 + $position * $trunkPitch}]
            incr position
        }
    }
    set x [expr {$x + $position * $trunkPitch + 0.5}]
    if {[dict exists $columns $index]} {
        set columnLeft($index) $x
        set x [expr {$x + [columnWidth [dict get $columns $index]] + 0.5}]
    }
}
set capLeft [expr {$x + 1.0}]
set width [expr {$capLeft + 19.2 + 2.0}]

# devices, bottom up in each column, left ring edges aligned
set top 0
dict for {index devices} $columns {
    set y $columnBottom
    foreach device $devices {
        lassign $device name generator w l
        set kind [kind $device]
        set nf [fingers $kind]
        lassign [ring $generator $w $l $nf] x0 y0 x1 y1
        set px [expr {$columnLeft($index) - $x0}]
        set py [expr {$y - $y0}]
        box [grid $px]um [grid $py]um [grid $px]um [grid $py]um
        set joined [dict get {single {} stack {conn_gates 1 viasrc 0} pair {conn_gates 1}} $kind]
        magic::gencell sg13g2::$generator $name w $w l $l nf $nf {*}$mos {*}$joined
        set placed($name) [list $index $px $py $generator $w $l $kind]
        set y [expr {$y + $y1 - $y0 + $gap}]
    }
    set columnTop($index) $y
    set top [expr {max($top, $y)}]
}
set joins {ref_src cpy_src ns nd pd_src ps pd q qb}
set joinBottom [expr {$top + 0.5}]
foreach net $joins {
    set joinY($net) [expr {$joinBottom + [lsearch $joins $net] * 0.8}]
}
set height [expr {$joinBottom + [llength $joins] * 0.8 + 1.0 + $rail}]

# n-well over the pMOS array and the pMOS column, so that the rings share it
foreach index {2 3} {
    rect nwell [expr {$columnLeft($index) - 0.3}] [expr {$columnBottom - 0.3}] \
        [expr {$columnLeft($index) + [columnWidth [dict get $columns $index]] + 0.3}] \
        [expr {$columnTop($index) - $gap + 0.3}]
}

# Stubs. A terminal climbs to metal3 and runs left or right to its trunk. D
# and S share a height, so when both leave on the same side they are moved
# apart along their strips. Every landing of a lone via gets a 0.38 um pad for
# the minimum metal area.
proc reach {key y} {
    global reachLow reachHigh
    if {![info exists reachLow($key)]} {
        set reachLow($key) $y
        set reachHigh($key) $y
    }
    set reachLow($key) [expr {min($reachLow($key), $y)}]
    set reachHigh($key) [expr {max($reachHigh($key), $y)}]
}

proc stub {trunk x y from layer} {
    global trunkX
    if {![info exists trunkX($trunk)]} {
        error "no trunk $trunk"
    }
    set tx $trunkX($trunk)
    climb $x $y $from $layer
    rect metal$layer [expr {min($x, $tx) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $tx) + 0.15}] [expr {$y + 0.15}]
    climb $tx $y 2 $layer
    reach $trunk $y
}

foreach name [array names placed] {
    lassign $placed($name) index px py generator w l kind
    set device {}
    foreach d [dict get $columns $index] {
        if {[lindex $d 0] eq $name} {set device $d}
    }
    lassign $device - - - - dNet dSide sNet sSide gNet gSide bNet bSide
    set trunkOf [dict create L "$index,right" R "[expr {$index + 1}],left"]

    # Drain and source strips carry metal2 already. A stack's ends are its
    # outer strips, and a pair's drains are its outer strips about the
    # source. The generator labels the left strip D0 and the middle one S1.
    # Strips whose stubs leave on the same side, or cross each other, take
    # their vias at different heights.
    set shift [expr {min(0.3, $w / 2.0 - 0.3)}]
    if {$kind eq "single"} {
        lassign [pin $name D] dx dy
        lassign [pin $name S] sx sy
        set dOffset 0
        set sOffset 0
        if {$dSide eq $sSide && $dNet ne $sNet} {
            set dOffset $shift
            set sOffset [expr {-$shift}]
        }
        set strips [list $dNet $dSide $dx $dy $dOffset $sNet $sSide $sx $sy $sOffset]
    } else {
        lassign [pin $name D0] leftX y
        lassign [pin $name S1] middleX
        set rightX [expr {2.0 * $middleX - $leftX}]
        if {$kind eq "stack"} {
            set strips [list $dNet $dSide $leftX $y $shift $sNet $sSide $rightX $y [expr {-$shift}]]
        } else {
            set strips [list $dNet $dSide $leftX $y $shift $sNet $sSide $middleX $y [expr {-$shift}] \
                $dNet $dSide $rightX $y $shift]
        }
    }
    foreach {net side tx ty offset} $strips {
        stub "[dict get $trunkOf $side],$net" $tx [expr {$ty + $offset}] 2 3
    }

    # Gate, taken near the end of its contact strip that faces the trunk and
    # 0.05 um inward, which keeps the landing clear of the ring. The fingers
    # of a stack or pair share their gate, and the finger nearer the trunk
    # is taken.
    if {$kind eq "single"} {
        lassign [pin $name G] gx gy
    } else {
        lassign [pin $name G] gx gy
        if {$gSide eq "R"} {set gx [expr {$gx + $l + 0.38}]}
    }
    set reachOut [expr {$l > 2 ? $l / 2.0 - 1.0 : 0}]
    set gx [expr {$gSide eq "L" ? $gx - $reachOut : $gx + $reachOut}]
    set gy [expr {$gy - 0.05}]
    stub "[dict get $trunkOf $gSide],$gNet" $gx $gy 1 3

    # Ring, from a landing 0.2 um outside the middle of its bottom side, clear
    # of the gate contact inside.
    lassign [pin $name B] bx by
    set by [expr {$by - 0.2}]
    stub "[dict get $trunkOf $bSide],$bNet" $bx $by 1 3
}

# rails
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height

# trunks: supplies run to their rail, bus nets down to their bus, and the
# nets that two groups share up to their join
foreach key [array names trunkX] {
    if {![info exists reachLow($key)]} continue
    lassign [split $key ,] channel group net
    set x $trunkX($key)
    set low $reachLow($key)
    set high $reachHigh($key)
    if {$net eq "vss"} {
        set low [expr {$rail / 2.0}]
        via 1 $x $low
    } elseif {$net eq "vdda"} {
        set high [expr {$height - $rail / 2.0}]
        via 1 $x $high
    } elseif {[info exists busY($net)]} {
        set low $busY($net)
        stack $x $low 2 4
        lappend busReach($net) $x
    } elseif {[info exists joinY($net)]} {
        set high $joinY($net)
        climb $x $high 2 3
        lappend joinReach($net) $x
    }
    rect metal2 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}
foreach net [array names joinReach] {
    set xs $joinReach($net)
    set y $joinY($net)
    set left [expr {$net in {q qb} ? 0 : [tcl::mathfunc::min {*}$xs]}]
    rect metal3 [expr {$left - 0.15}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

# decoupling of the off levels, right of the last channel
set capX [expr {$capLeft}]
set capLowY [expr {$rail + 0.5}]
set capHighY [expr {$capLowY + 19.2 + 4.0}]
box [grid $capX]um [grid $capLowY]um [grid $capX]um [grid $capLowY]um
magic::gencell sg13g2::cap_cmim xoffn_c w 18 l 18
box [grid $capX]um [grid $capHighY]um [grid $capX]um [grid $capHighY]um
magic::gencell sg13g2::cap_cmim xoffp_c w 18 l 18

# Plates reach their nets through TopVia1 islands (island, in the drawing
# helpers) beside them.

# xoffn_c: bottom plate to the vss rail, top plate to the voffn bus
set plateMid [expr {$capX + 9.6}]
stack [expr {$capX + 1.0}] [expr {$capLowY + 1.0}] 1 5
rect metal1 [expr {$capX + 0.7}] [expr {$rail - 0.5}] [expr {$capX + 1.3}] [expr {$capLowY + 1.3}]
set islandX [expr {$capX - 2.0}]
island $islandX $busY(voffn) 4
rect metal6 [expr {$islandX - 1.1}] [expr {$busY(voffn) - 1.1}] $plateMid [expr {$busY(voffn) + 1.1}]
lappend busReach(voffn) $islandX

# xoffp_c: top plate to the vdda rail, bottom plate to the voffp bus
set plateTop [expr {$capHighY + 19.2}]
rect metal6 [expr {$plateMid - 1.1}] [expr {$capHighY + 9.6}] [expr {$plateMid + 1.1}] [expr {$plateTop + 2.5}]
island $plateMid [expr {$plateTop + 2.5}] 1
rect metal1 [expr {$plateMid - 0.3}] [expr {$plateTop + 2.5}] [expr {$plateMid + 0.3}] $height
set tapX [expr {$capX + 1.0}]
set tapY [expr {$capHighY + 1.0}]
stack $tapX $tapY 4 5
rect metal4 [expr {$tapX - 0.2}] $busY(voffp) [expr {$tapX + 0.2}] $tapY
lappend busReach(voffp) $tapX

# buses, and the ports at the left edge
foreach net $buses {
    set xs $busReach($net)
    set right [tcl::mathfunc::max {*}$xs]
    set y $busY($net)
    set left [expr {$net in {vbn vbp sum} ? 0 : [tcl::mathfunc::min {*}$xs]}]
    rect metal4 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
}

terminal vdda metal1 0 [expr {$height - $rail}] $width $height
terminal vss metal1 0 0 $width $rail
terminal sum metal4 0 [expr {$busY(sum) - 0.2}] 1.0 [expr {$busY(sum) + 0.2}]
foreach net {q qb} {
    terminal $net metal3 0 [expr {$joinY($net) - 0.15}] 1.0 [expr {$joinY($net) + 0.15}]
}
foreach net {vbn vbp} {
    terminal $net metal4 0 [expr {$busY($net) - 0.2}] 1.0 [expr {$busY($net) + 0.2}]
}

writeall force
quit -noprompt
