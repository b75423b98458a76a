#!/usr/bin/env tclsh
# agreement: ones density of the model against the transistors' at +0.5 uA,
# over the same 256 clocks from the same start

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] deck_retries.tcl]
source [file join [file dirname [info script]] model_parameters.tcl]
source [file join [file dirname [info script]] model_run.tcl]

set iin 0.5u
set frame 256

# transistors, the whole channel as the chain bench runs it
set figures [run_deck benches/chain.sp [dict create iin $iin] chain]
foreach name {code dac_start} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "the chain printed no number for $name"
    }
}
set transistors [expr {round([dict get $figures code]) / double($frame)}]
set start [dac_start_state [dict get $figures dac_start]]

# The model starts as the chain does: vint at VREF, the DAC in the state of
# the operating point, 12 settling clocks before the frame.
set parameters [file join $dir parameters.txt]
model_parameters $parameters
set binary [file join $dir model]
compile_model $binary
set result [lindex [run_model $binary $parameters \
    [list [list [spice_number $iin] 12 $frame 1.2 $start]] [file join $dir runs.txt]] 0]
set model [expr {[dict get $result code] / double($frame)}]

puts [format "density_transistors = %.6f" $transistors]
puts [format "density_model = %.6f" $model]
puts [format "density_delta = %.6f" [expr {abs($model - $transistors)}]]
