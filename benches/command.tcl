# Shared by the command benches that run decks (dac_pulse.tcl, run_deck.tcl,
# model.tcl, agreement.tcl): how they read a deck, and how they run it on the
# netlist that signoff gives.

source [file join [file dirname [info script]] basics.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set netlist [slurp $env(SIGNOFF_NETLIST)]

# Cells that the netlist defines replace the deck's own includes of them.
set defined {}
foreach {- name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $netlist] {
    lappend defined [string tolower $name]
}

# A deck's lines, with the project's includes read in place, so that paths
# and $ROOT/build files point into the run folder.
proc expand {path} {
    global root dir defined
    set out {}
    foreach line [split [slurp [file join $root $path]] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> file]} {
            set cell [file rootname [file tail $file]]
            if {[string match analog/* $file] && [string tolower $cell] in $defined} {
                lappend out "* $file is taken from the netlist"
                continue
            }
            if {[file exists [file join $root $file]]} {
                lappend out "* $file"
                lappend out {*}[expand $file]
                continue
            }
        }
        while {[regexp {\$ROOT/build/([A-Za-z0-9_.]+)} $line -> built]} {
            if {![file exists [file join $root build $built]]} {
                fail "build/$built is missing"
            }
            set link [file join $dir $built]
            if {![file exists $link]} {
                file link -symbolic $link [file join $root build $built]
            }
            set line [string map [list "\$ROOT/build/$built" "./$built"] $line]
        }
        lappend out $line
    }
    return $out
}

# Runs a deck (its title line and its body lines) on signoff's header and
# netlist in the run folder as NAME.sp, keeps the output in NAME.log, and
# returns ngspice's exit status and output.
proc run_ngspice {name title body} {
    global root dir env
    set run [file join $dir $name.sp]
    set channel [open $run w]
    puts $channel $title
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel [join $body \n]
    close $channel

    cd $dir
    set status [catch {exec ngspice -b $run 2>@1} output]
    cd $root
    set log [open [file join $dir $name.log] w]
    puts $log $output
    close $log
    return [list $status $output]
}

# ngspice run of a deck's title and body; returns its output
proc run_block {name title body} {
    global dir
    lassign [run_ngspice $name $title $body] status output
    if {$status || [regexp -nocase {error|aborted|too small} $output]} {
        fail "block run $name failed, see $dir/$name.log"
    }
    return $output
}

# one printed figure as a number
proc printed {output name block} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $output -> value]
            || ![string is double -strict $value]} {
        fail "block run $block printed no number for $name"
    }
    return $value
}
