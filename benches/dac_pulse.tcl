#!/usr/bin/env tclsh
# dac_pulse: net charge per DAC pulse, each polarity from its own units

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] dac_units.tcl]

lassign [dac_pulse_deck] title body

set output [run_block dac_pulse $title $body]
foreach figure {charge_p_fc charge_n_fc charge_pair_fc i_plus_ua i_minus_ua} {
    puts "$figure = [printed $output $figure dac_pulse]"
}
