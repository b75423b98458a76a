#!/usr/bin/env tclsh
# model: INL and zero-input offset of the channel model, its parameters from
# block runs at this corner

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] model_parameters.tcl]
source [file join [file dirname [info script]] model_run.tcl]

set parameters [file join $dir parameters.txt]
set values [model_parameters $parameters]
set binary [file join $dir model]
compile_model $binary

# 41 steps across +-1 uA, a long record at zero input, and the input that
# make convert-model asks for
set conversions {}
for {set step 0} {$step <= 40} {incr step} {
    lappend conversions [list [expr {-1e-6 + $step * 50e-9}] 12 4096 1.2 0]
}
set record 65536
lappend conversions [list 0 12 $record 1.2 0]
set single ""
if {[info exists env(SIGNOFF_IIN)] && $env(SIGNOFF_IIN) ne ""} {
    set single [spice_number $env(SIGNOFF_IIN)]
    lappend conversions [list $single 12 4096 1.2 0]
}
set results [run_model $binary $parameters $conversions [file join $dir runs.txt]]

# INL against the line through the end steps, in counts of 4096
set codes [lmap result [lrange $results 0 40] {dict get $result code}]
set first [lindex $codes 0]
set last [lindex $codes 40]
set inl 0.0
set table [open [file join $dir model_codes.csv] w]
puts $table "iin_ua,code,inl_lsb"
for {set step 0} {$step <= 40} {incr step} {
    set deviation [expr {[lindex $codes $step] - ($first + ($last - $first) * $step / 40.0)}]
    if {abs($deviation) > $inl} {
        set inl [expr {abs($deviation)}]
    }
    puts $table [format "%.2f,%d,%.3f" [expr {-1 + $step * 0.05}] [lindex $codes $step] $deviation]
}
close $table

# Offset current as the channel reads it at zero input: the density of the
# long record, with the charge left on Cint counted as a fraction of a one.
set zero [lindex $results 41]
set residue [expr {[dict get $values integrator_cint]
    * ([dict get $zero vint_end] - [dict get $zero vint_start])
    / (([dict get $values dac_plus] + [dict get $values dac_minus]) * [dict get $values clock_period])}]
set density [expr {([dict get $zero ones] + $residue) / double($record)}]
set offset [expr {1.25e-6 * (2 * $density - 1)}]

puts [format "inl_lsb = %.3f" $inl]
puts [format "offset_na = %.4f" [expr {1e9 * abs($offset)}]]
puts [format "offset_signed_na = %.4f" [expr {1e9 * $offset}]]
if {$single ne ""} {
    set conversion [lindex $results 42]
    puts [format "balance_density = %.6f" [balance_density $conversion]]
    puts "code = [dict get $conversion code]"
}
