#!/usr/bin/env tclsh
# dac_pulse: net charge per DAC pulse, each polarity from its own units

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] dac_units.tcl]

lassign [dac_pulse_deck] title body

lassign [run_ngspice dac_pulse $title $body] status output
if {$status} {
    puts $output
    fail "ngspice failed, see $dir/dac_pulse.log"
}
if {[regexp -nocase {error|aborted|too small} $output]} {
    fail "ngspice reported a problem, see $dir/dac_pulse.log"
}

set figures {charge_p_fc charge_n_fc charge_pair_fc i_plus_ua i_minus_ua}
foreach figure $figures {
    if {![regexp -line "^$figure\\s*=\\s*(\\S+)\\s*$" $output -> value]} {
        fail "no $figure in the ngspice output"
    }
    puts "$figure = $value"
}
