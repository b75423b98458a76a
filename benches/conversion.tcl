#!/usr/bin/env tclsh
# conversion: one 4096-clock conversion of the whole channel on transistors
# and of the model from the same start, with their charge-balance densities

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] deck_retries.tcl]
source [file join [file dirname [info script]] model_parameters.tcl]
source [file join [file dirname [info script]] model_run.tcl]

if {![info exists env(SIGNOFF_IIN)] || $env(SIGNOFF_IIN) eq ""} {
    fail "conversion needs an input current (--at iin=...)"
}
set iin [spice_number $env(SIGNOFF_IIN)]
set frame 4096
if {[info exists env(SIGNOFF_FRAME_CLOCKS)] && $env(SIGNOFF_FRAME_CLOCKS) ne ""} {
    set frame [expr {int($env(SIGNOFF_FRAME_CLOCKS))}]
}

# transistors
set figures [run_deck benches/balance.sp [dict create frame_clocks $frame] balance]
foreach name {code dac_start density_balance} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "the balance deck printed no number for $name"
    }
}
set start [dac_start_state [dict get $figures dac_start]]

# the model from vint at VREF and the chain's DAC state, 12 settling clocks
set parameters [file join $dir parameters.txt]
model_parameters $parameters
set binary [file join $dir model]
compile_model $binary
set result [lindex [run_model $binary $parameters [list [list $iin 12 $frame 1.2 $start]] \
    [file join $dir runs.txt]] 0]

set code [expr {round([dict get $figures code])}]
set balance [dict get $figures density_balance]
set model_balance [balance_density $result]
puts "code_transistors = $code"
puts "code_model = [dict get $result code]"
puts "code_difference = [expr {[dict get $result code] - $code}]"
puts [format "balance_transistors = %.7f" $balance]
puts [format "balance_model = %.7f" $model_balance]
puts [format "balance_difference_lsb = %.3f" [expr {4096 * ($model_balance - $balance)}]]
