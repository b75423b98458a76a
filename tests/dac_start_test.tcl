#!/usr/bin/env tclsh
# Tests of the DAC start state that the chain prints and the agreement bench reads

set root [file dirname [file dirname [file normalize [info script]]]]
set failures 0

# model_run.tcl stops through fail; here a refusal is caught as an error
proc fail {message} {
    error $message
}
source [file join $root benches model_run.tcl]
source [file join [file dirname [info script]] report.tcl]

if {[catch {exec mktemp -d /tmp/dac_start_test.XXXXXX} dir]} {
    puts "FAIL  cannot make a run folder: $dir"
    exit 1
}

# the chain's own line, run on a flat deck where q_analog sits at a chosen voltage
set deck [open [file join $root benches chain.sp] r]
set chain [read $deck]
close $deck
if {![regexp -line {^let dac_start = .*$} $chain line]} {
    puts "FAIL  benches/chain.sp has no line setting dac_start"
    exit 1
}

# Runs the line with the supply and q_analog given; returns the state that
# the agreement bench reads, or the reason it refused, and the folder's files.
proc start_state {supply q_analog} {
    global dir line
    set case [file join $dir q_$q_analog]
    file mkdir $case
    set channel [open [file join $case deck.sp] w]
    puts $channel "dac_start from a held q_analog"
    puts $channel "vdda vdda 0 $supply"
    puts $channel "vq xchannel.q_analog 0 $q_analog"
    puts $channel ".control\ntran 1n 10n\n$line\nprint dac_start\n.endc\n.end"
    close $channel
    set here [pwd]
    cd $case
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set files [lsort [glob -tails -directory $case *]]
    if {$status || ![regexp -line {^dac_start\s*=\s*(\S+)\s*$} $output -> printed]} {
        return [list "ngspice printed no dac_start" $files]
    }
    if {[catch {dac_start_state $printed} state]} {
        return [list $state $files]
    }
    return [list $state $files]
}

foreach {name supply q_analog expected} {
    "q_analog near vdda"         3.3 3.25 1
    "q_analog near vdda, ff_hot" 3.6 3.55 1
    "q_analog high, ss_cold"     2.7 2.0  1
    "q_analog near vss"          3.3 0.02 0
    "q_analog low, ss_cold"      2.7 0.9  0
} {
    lassign [start_state $supply $q_analog] state files
    set problems {}
    if {$state ne $expected} {
        lappend problems "read $state, expected $expected"
    }
    # a comparison written with > leaves a file named after its right side
    if {$files ne {deck.sp}} {
        lappend problems "the run left [join $files {, }]"
    }
    report "dac_start, $name" $problems
}

# raw voltages and other values are refused
foreach printed {3.25 0.5 -1 nan {}} {
    set problems {}
    if {![catch {dac_start_state $printed} state]} {
        lappend problems "accepted as state $state"
    }
    report "dac_start_state refuses '$printed'" $problems
}

file delete -force $dir
puts "$failures failed"
exit [expr {$failures > 0}]
