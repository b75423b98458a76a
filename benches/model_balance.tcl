#!/usr/bin/env tclsh
# model_balance: the model's charge-balance densities at nine inputs across
# +-1 uA, 256-clock frames, and their INL after an endpoint fit

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] model_parameters.tcl]
source [file join [file dirname [info script]] model_run.tcl]

set parameters [file join $dir parameters.txt]
model_parameters $parameters
set binary [file join $dir model]
compile_model $binary

set inputs {-1e-6 -0.75e-6 -0.5e-6 -0.25e-6 0 0.25e-6 0.5e-6 0.75e-6 1e-6}
set results [run_model $binary $parameters [lmap iin $inputs {list $iin 12 256 1.2 0}] \
    [file join $dir runs.txt]]
set densities [lmap result $results {balance_density $result}]

set first [lindex $densities 0]
set last [lindex $densities end]
set inl 0.0
foreach density $densities step {0 1 2 3 4 5 6 7 8} {
    puts [format "balance_%d = %.7f" $step $density]
    set deviation [expr {4096 * ($density - ($first + ($last - $first) * $step / 8.0))}]
    set inl [expr {max($inl, abs($deviation))}]
}
puts [format "inl_lsb = %.3f" $inl]
