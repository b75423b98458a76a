# The deck benches/dac_pulse.sp reads each polarity from the channel currents
# of its five source units. An extracted netlist numbers its devices afresh,
# so the units are found by their nets, in the DAC subcircuit of
# $SIGNOFF_NETLIST, and their names are written into the deck. Returns the
# deck's title and body lines.
proc dac_pulse_deck {} {
    global netlist

    # Units of one polarity: model, gate net, and the nets of their channel ends.
    # The extraction may list drain and source either way round. The model
    # reports a channel current that does not depend on that order, into the
    # summing node for the plus units and out of it for the minus units.
    set polarities {
        plus  {sg13_hv_pmos vbp sum ps}
        minus {sg13_hv_nmos vbn sum ns}
    }

    # device lines of the DAC subcircuit, continuation lines joined
    set lines {}
    set inside 0
    foreach line [split $netlist \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+dac\s} $line]} {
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
        fail "no dac subcircuit in $env(SIGNOFF_NETLIST)"
    }

    foreach {polarity spec} $polarities {
        lassign $spec model gate drain source
        set terms {}
        set saved {}
        foreach line $lines {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 6 || [lindex $fields 5] ne $model} continue
            lassign $fields name d g s
            if {$g ne $gate} continue
            if {[lsort [list $d $s]] ne [lsort [list $drain $source]]} continue
            set probe "@n.xdac.[string tolower $name].n$model\[ids\]"
            lappend saved $probe
            lappend terms $probe
        }
        if {[llength $terms] != 5} {
            fail "found [llength $terms] $polarity units in the DAC, expected 5"
        }
        set probes($polarity) $saved
        set sums($polarity) [join $terms " + "]
    }

    set lines [expand benches/dac_pulse.sp]
    set body [lmap line [lrange $lines 1 end] {string map [list \
        {{saved}} [join [concat $probes(plus) $probes(minus)]] \
        {{plus}} $sums(plus) \
        {{minus}} $sums(minus)] $line}]
    return [list [lindex $lines 0] $body]
}
