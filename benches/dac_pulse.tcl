#!/usr/bin/env tclsh
# dac_pulse: net charge per DAC pulse, each polarity from its own units
#
# usage: tclsh benches/dac_pulse.tcl [wired]
#
# With wired, the DAC runs inside the modulator, with the modulator's own
# wiring, bias lines, integrator and comparator, and the comparator makes Q.

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] dac_units.tcl]

switch -- [lindex $argv 0] {
    "" {
        lassign [dac_pulse_deck benches/dac_pulse.sp dac xdac] title body
    }
    wired {
        # A flat extraction of the modulator names the DAC's inner nets
        # xdac_ps and xdac_ns; a schematic holds the DAC as an instance.
        lassign [dac_pulse_deck benches/dac_pulse_wired.sp modulator xmodulator xdac_] title body
    }
    default {
        fail "usage: dac_pulse.tcl \[wired\]"
    }
}

set figures {charge_p_fc charge_n_fc charge_pair_fc i_plus_ua i_minus_ua}
if {[lindex $argv 0] eq "wired"} {
    lappend figures q_stretch_ns
}
set output [run_block dac_pulse $title $body]
foreach figure $figures {
    puts "$figure = [printed $output $figure dac_pulse]"
}
