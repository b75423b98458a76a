#!/usr/bin/env tclsh
# run_deck: runs a whole-channel deck on signoff's netlist, with retries
#
# usage: tclsh benches/run_deck.tcl DECK

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] deck_retries.tcl]

if {[llength $argv] != 1} {
    fail "usage: run_deck.tcl DECK"
}

dict for {name value} [run_deck [lindex $argv 0] {} run] {
    puts "$name = $value"
}
