# The pulse decks read each polarity from the channel currents of its five
# source units. An extracted netlist numbers its devices afresh, so the units
# are found by their nets in $SIGNOFF_NETLIST and their names are written
# into the deck. A unit is a stack of two halves, and the half with one end
# on the summing node is the one probed.

# Device lines of one subcircuit of the netlist, continuation lines joined,
# each as a list of its fields
proc subckt_devices {name} {
    global netlist env
    set lines {}
    set inside 0
    foreach line [split $netlist \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {[*$]*} $line]} {
            lappend lines $line
        }
    }
    if {!$inside} {
        fail "no $name subcircuit in $env(SIGNOFF_NETLIST)"
    }
    return [lmap line $lines {regexp -all -inline {\S+} $line}]
}

# Probes of the five units of each polarity, as a dict plus and minus, in the
# subcircuit named, whose instance path is prefix. Where that subcircuit
# holds the DAC as an instance (a schematic), the search goes into it. In a
# flat extraction the DAC's inner nets carry the instance's name before
# their own (xdac_ps).
proc dac_probes {subckt prefix {inner_prefix ""}} {
    set devices [subckt_devices $subckt]
    foreach fields $devices {
        if {[string match -nocase x* [lindex $fields 0]] && [string tolower [lindex $fields end]] eq "dac"} {
            return [dac_probes dac "$prefix.[string tolower [lindex $fields 0]]"]
        }
    }

    # Units of one polarity: model, gate net, the summing node at one end of
    # the stack and the source node at the other. The extraction may list
    # drain and source either way round. The model reports a channel current
    # that does not depend on that order, into the summing node for the plus
    # units and out of it for the minus units.
    set polarities [list \
        plus  [list sg13_hv_pmos vbp sum ${inner_prefix}ps] \
        minus [list sg13_hv_nmos vbn sum ${inner_prefix}ns]]

    set mos [lmap fields $devices {
        if {[llength $fields] < 6} continue
        lrange $fields 0 5
    }]
    set probes {}
    foreach {polarity spec} $polarities {
        lassign $spec model gate top source
        set halves [lmap device $mos {
            lassign $device name d g s bulk kind
            if {$kind ne $model || $g ne $gate} continue
            list $name $d $s
        }]
        set found {}
        foreach half $halves {
            lassign $half name d s
            if {$d eq $top && $s ne $top} {
                set inner $s
            } elseif {$s eq $top && $d ne $top} {
                set inner $d
            } else {
                continue
            }

            # the other end reaches the source node, directly or through the
            # other half of the stack
            if {$inner ne $source} {
                set lower [lmap other $halves {
                    lassign $other other_name other_d other_s
                    if {[lsort [list $other_d $other_s]] ne [lsort [list $inner $source]]} continue
                    lindex $other 0
                }]
                if {[llength $lower] != 1} continue
            }
            lappend found "@n.$prefix.[string tolower $name].n$model\[ids\]"
        }
        if {[llength $found] != 5} {
            fail "found [llength $found] $polarity units in $subckt, expected 5"
        }
        dict set probes $polarity $found
    }
    return $probes
}

# A pulse deck with its unit probes filled in; returns its title and body lines.
proc dac_pulse_deck {deck subckt prefix {inner_prefix ""}} {
    set probes [dac_probes $subckt $prefix $inner_prefix]
    set plus [dict get $probes plus]
    set minus [dict get $probes minus]
    set lines [expand $deck]
    set body [lmap line [lrange $lines 1 end] {string map [list \
        {{saved}} [join [concat $plus $minus]] \
        {{plus}} [join $plus " + "] \
        {{minus}} [join $minus " + "]] $line}]
    return [list [lindex $lines 0] $body]
}
