#!/usr/bin/env tclsh
# Tests of the channel model in Icarus, on the model_* parameter cases

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set failures 0

# model_run.tcl stops through fail; a test that reaches it has failed
proc fail {message} {
    puts "FAIL  $message"
    exit 1
}
source [file join $root benches model_run.tcl]

source [file join [file dirname [info script]] report.tcl]

# parameter file from the ideal case with some values changed
proc variant {name changes} {
    global cases dir
    set lines {}
    foreach line [split [string trim [slurp [file join $cases model_ideal.txt]]] \n] {
        set key [lindex $line 0]
        if {[dict exists $changes $key]} {
            set line "$key [dict get $changes $key]"
        }
        lappend lines $line
    }
    set path [file join $dir $name.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# codes of 4096-clock conversions at the inputs
proc codes {parameters inputs} {
    global binary dir
    set conversions [lmap iin $inputs {list $iin 12 4096 1.2 0}]
    set results [run_model $binary $parameters $conversions [file join $dir runs.txt]]
    return [lmap result $results {dict get $result code}]
}

# problems where a code is more than one count from 4096 (1 + Iin/Iref)/2
proc ideal_problems {inputs codes} {
    set problems {}
    foreach iin $inputs code $codes {
        set expected [expr {min(4095.0, 4096 * (1 + $iin / 1.25e-6) / 2)}]
        if {abs($code - $expected) > 1} {
            lappend problems "code $code at $iin A, expected $expected"
        }
    }
    return $problems
}

set dir [file join [pwd] build model_test]
file mkdir $dir
set binary [file join $dir model]
compile_model $binary

# Ideal parameters
set inputs {-0.9e-6 -0.4e-6 0 0.25e-6 0.625e-6 0.9e-6}
set ideal [file join $cases model_ideal.txt]
report "ideal parameters, (1+Iin/Iref)/2 within a count" [ideal_problems $inputs [codes $ideal $inputs]]

# DAC imbalance of +-1 % of Iref at zero input: the density becomes
# I-/(I+ + I-), 0.4975 for +1 %, which moves the code by -10.24 counts.
set zero [lindex [codes $ideal {0}] 0]
foreach {sign plus minus} {+1 1.25625e-6 1.24375e-6 -1 1.24375e-6 1.25625e-6} {
    set path [variant imbalance$sign [dict create dac_plus $plus dac_minus $minus]]
    set shift [expr {[lindex [codes $path {0}] 0] - $zero}]
    set expected [expr {4096 * $minus / ($plus + $minus) - 2048}]
    set problems {}
    if {abs($shift - $expected) > 1} {
        lappend problems "zero-input code moved by $shift, expected $expected"
    }
    report "DAC imbalance $sign %, zero-input code moves by [format %.2f $expected]" $problems
}

# Charge balance with ideal parameters and the nominal Cint: over a 256-clock
# frame the count alone is off by up to 1/256, the balance by nothing.
set path [variant nominal_cint [dict create integrator_cint 5e-12]]
set inputs {0.3173e-6 -0.3173e-6 0.8111e-6 -0.8111e-6}
set results [run_model $binary $path [lmap iin $inputs {list $iin 12 256 1.2 0}] \
    [file join $dir runs.txt]]
set problems {}
set count_misses 0
foreach iin $inputs result $results {
    set expected [expr {(1 + $iin / 1.25e-6) / 2}]
    set density [balance_density $result]
    if {abs($density - $expected) > 1e-6} {
        lappend problems "balance density $density at $iin A, expected $expected"
    }
    set count [expr {[dict get $result balance_ones] / double([dict get $result balance_frame])}]
    if {abs($count - $expected) > 1e-6} {
        incr count_misses
    }
}
if {$count_misses == 0} {
    lappend problems "the count alone met every expected density, so the inputs test nothing"
}
report "charge balance, ideal parameters, +-0.3173 and +-0.8111 uA within 1e-6" $problems

# A DAC of the wrong sign must fail the ideal check
set path [variant wrong_sign [dict create dac_plus -1.25e-6 dac_minus -1.25e-6]]
set problems {}
if {[llength [ideal_problems $inputs [codes $path $inputs]]] == 0} {
    lappend problems "the ideal check passed a DAC of the wrong sign"
}
report "DAC of the wrong sign caught" $problems

# Broken parameter files stop the model
foreach {name path} [list \
        "missing file" [file join $cases model_absent.txt] \
        "garbled line" [file join $cases model_garbled.txt] \
        "missing parameter" [file join $cases model_missing_parameter.txt] \
        "parameter given twice" [file join $cases model_twice.txt]] {
    set runs [file join $dir runs.txt]
    set channel [open $runs w]
    puts $channel "0 12 64 1.2 0"
    close $channel
    set problems {}
    if {![catch {exec vvp -n $binary +parameters=$path +runs=$runs 2>@1} output]} {
        lappend problems "the model ran"
    } elseif {![regexp {model: } $output]} {
        lappend problems "stopped without the model's message: [string range $output 0 200]"
    }
    report "$name stops the model" $problems
}

if {$failures} {
    puts "$failures model tests failed"
    exit 1
}
puts "model tests passed"
