#!/usr/bin/env tclsh
# INL of the whole channel's charge-balance densities and of the model's at
# the same nine inputs, from the run folders of make inl
#
# usage: tclsh benches/inl_table.tcl CHANNEL_RUNS MODEL_RUNS

source [file join [file dirname [info script]] basics.tcl]

if {[llength $argv] != 2} {
    fail "usage: inl_table.tcl CHANNEL_RUNS MODEL_RUNS"
}
lassign $argv channel_runs model_runs

set inputs {-1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1}
set scale {"" 1 u 1 n 1e-3}

# deviations from the line through the two ends, in LSB of 12 bits
proc endpoint_fit {densities} {
    set first [lindex $densities 0]
    set last [lindex $densities end]
    set count [expr {[llength $densities] - 1}]
    set step 0
    return [lmap density $densities {
        set line [expr {$first + ($last - $first) * $step / double($count)}]
        incr step
        expr {4096 * ($density - $line)}
    }]
}

proc worst {values} {
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# the one value that a run printed as NAME = VALUE
proc printed {path name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" [slurp $path]]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        fail "$path: no single number for $name"
    }
    return [lindex $values 1]
}

# density_balance of each corner and input in microamperes
set channel [dict create]
foreach folder [glob -nocomplain -type d [file join $channel_runs spec balance *_iin_*]] {
    if {![regexp {^(.+)_iin_([-+0-9.eE]+)([un]?)$} [file tail $folder] -> corner number unit]} {
        fail "cannot read the run folder's name: $folder"
    }
    set microamperes [expr {$number * [dict get $scale $unit]}]
    dict set channel $corner [format %.2f $microamperes] \
        [printed [file join $folder command.log] density_balance]
}

# balance_0 to balance_8 of each corner
set model [dict create]
foreach folder [glob -nocomplain -type d [file join $model_runs spec model_balance *]] {
    set corner [file tail $folder]
    dict set model $corner [lmap step {0 1 2 3 4 5 6 7 8} {
        printed [file join $folder command.log] balance_$step
    }]
}

if {[dict size $channel] == 0} {
    fail "$channel_runs holds no balance results"
}
set failures 0
foreach corner [dict keys $channel] {
    set densities {}
    foreach iin $inputs {
        set key [format %.2f $iin]
        if {![dict exists $channel $corner $key]} {
            puts "$corner: no transistor result at $iin uA"
            incr failures
            continue
        }
        lappend densities [dict get $channel $corner $key]
    }
    if {![dict exists $model $corner]} {
        puts "$corner: no model result"
        incr failures
        continue
    }
    if {[llength $densities] != 9} {
        continue
    }
    set model_densities [dict get $model $corner]
    set transistor_fit [endpoint_fit $densities]
    set model_fit [endpoint_fit $model_densities]

    puts "$corner"
    puts [format "  %8s  %12s  %9s  %12s  %9s" "Iin, uA" "transistors" "INL, LSB" "model" "INL, LSB"]
    foreach iin $inputs density $densities fit $transistor_fit \
            model_density $model_densities model_inl $model_fit {
        puts [format "  %8.2f  %12.7f  %9.2f  %12.7f  %9.2f" $iin $density $fit $model_density $model_inl]
    }
    puts [format "  INL after the endpoint fit: transistors %.2f LSB, model %.2f LSB" \
        [worst $transistor_fit] [worst $model_fit]]
}
if {$failures} {
    fail "$failures results missing"
}
