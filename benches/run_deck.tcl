#!/usr/bin/env tclsh
# run_deck: runs a whole-channel deck on signoff's netlist, with retries
#
# usage: tclsh benches/run_deck.tcl DECK
#
# ngspice's Newton iteration on the PSP models sometimes fails where a latch
# flips inside a long time step, and then every smaller step fails too
# ("timestep too small"). A deck that stops that way is run again from the
# start with a maximum step of 5 ns, and then of 2 ns, where its own tran
# line allows larger ones. Every attempt is kept
# in its own log; the figures are those of the attempt that completed.

source [file join [file dirname [info script]] command.tcl]

if {[llength $argv] != 1} {
    fail "usage: run_deck.tcl DECK"
}
set deckPath [lindex $argv 0]

set lines [expand $deckPath]
set title [lindex $lines 0]
set body [lrange $lines 1 end]

# sweep parameters that signoff hands over, such as iin
set index 0
foreach line $body {
    if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*\S+\s*$} $line -> name]} {
        set variable SIGNOFF_[string toupper $name]
        if {[info exists env($variable)] && $env($variable) ne ""} {
            lset body $index ".param $name = $env($variable)"
        }
    }
    incr index
}

set tranIndex [lsearch -regexp $body {^\s*tran\s}]
if {$tranIndex < 0} {
    fail "$deckPath has no tran line"
}
# tran STEP STOP [TSTART [TMAX]] [uic]
set words [lrange [regexp -all -inline {\S+} [lindex $body $tranIndex]] 1 end]
set uic [expr {[string tolower [lindex $words end]] eq "uic" ? " uic" : ""}]
if {$uic ne ""} {
    set words [lrange $words 0 end-1]
}
if {[llength $words] < 2 || [llength $words] > 4} {
    fail "$deckPath: cannot read its tran line: [lindex $body $tranIndex]"
}
lassign $words step stop start given
if {$start eq ""} {
    set start 0
}

# SPICE times as seconds, for comparing the deck's own maximum step
proc seconds {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([0-9.eE+-]+?)([fpnum]?)s?$} $value -> number unit]} {
        fail "cannot read the time $value"
    }
    set unit [string tolower $unit]
    return [expr {$unit eq "" ? double($number) : $number * [dict get $scale $unit]}]
}

# the deck's own maximum step first, then each smaller retry step
set maxima [list $given]
foreach retry {5n 2n} {
    if {$given eq "" || [seconds $retry] < [seconds $given]} {
        lappend maxima $retry
    }
}
set attempt 0
foreach maximum $maxima {
    incr attempt
    set tran "tran $step $stop $start $maximum$uic"
    set deck [lreplace $body $tranIndex $tranIndex $tran]
    lassign [run_ngspice run$attempt $title $deck] status output

    if {[regexp -nocase {timestep too small} $output]} {
        puts stderr "run_deck: attempt $attempt ($tran) stopped with timestep too small"
        continue
    }
    if {$status || [regexp -line -nocase {aborted|^\s*error} $output]} {
        puts $output
        fail "ngspice failed in attempt $attempt, see $dir/run$attempt.log"
    }
    puts stderr "run_deck: attempt $attempt ($tran) completed"
    foreach line [split $output \n] {
        if {[regexp {^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$} $line]} {
            puts [string trim $line]
        }
    }
    exit 0
}
fail "every attempt stopped with timestep too small, see $dir"
