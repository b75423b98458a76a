#!/usr/bin/env tclsh
# Tests of the error-budget script, run as a subprocess on the budget_* cases

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root budget budget.tcl]
set cases [file join $root tests cases]
set failures 0

# Runs the script and returns {exit stdout stderr}
proc run {args} {
    global script
    set error_file [file tempfile error_path]
    close $error_file
    set status [catch {
        exec [info nameofexecutable] $script {*}$args 2> $error_path
    } output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            file delete $error_path
            return [list -1 "" $output]
        }
        set code [lindex $errorcode 2]
    }
    set channel [open $error_path]
    set errors [read $channel]
    close $channel
    file delete $error_path
    return [list $code $output $errors]
}

source [file join [file dirname [info script]] report.tcl]

proc squeeze {text} {
    return [regsub -all {[ \t]+} $text " "]
}

# Line of the output that names the block and term, with runs of spaces squeezed
proc line_of {output block term} {
    foreach line [split $output \n] {
        set line [string trim [squeeze $line]]
        if {[string match [squeeze "$block $term allotted *"] $line]} {
            return $line
        }
    }
    return ""
}

proc expect_lines {output expected} {
    set problems {}
    foreach {block term tail} $expected {
        set line [line_of $output $block $term]
        if {![string match "* $tail" $line]} {
            lappend problems "$block $term: got \"$line\", expected \"... $tail\""
        }
    }
    return $problems
}

proc expect_failure {name path pattern} {
    lassign [run check $path] code output errors
    set problems {}
    if {$code == 0} {
        lappend problems "exit 0, expected a failure"
    }
    if {![regexp -- $pattern $errors]} {
        lappend problems "stderr \"[string trim $errors]\" does not match $pattern"
    }
    report $name $problems
}

# Print mode
lassign [run] code output errors
set problems {}
if {$code != 0} {
    lappend problems "exit $code"
}
foreach text {
    "total 40 of 50 nA (limit), blocks sum to 40.3 nA"
    "total 4 of 4 LSB (limit)"
    "total 1 of 1 nA (stretch limit)"
    "total 65 of 65 uA (limit)"
} {
    if {[string first $text $output] < 0} {
        lappend problems "no \"$text\""
    }
}
if {![regexp {\n *sum +40\.3 +4 +1 +65\n} $output]} {
    lappend problems "no per-block sum row"
}
report "print mode" $problems

# Known answer
# Worst of each row by hand: largest magnitude over the three corners. The
# conversions are 10 nA per % for branch gain and Iref error, and 6.25 nA per %
# for DAC imbalance (half of Iref). A pulse pair of 5.3 fC leaves a tent of
# 0.4 x 1 MHz x 5.3 fC = 2.12 nA, which is 3.47 LSB of 0.610 nA, and an offset
# of 0.5 MHz x 5.3 fC = 2.65 nA.
lassign [run check [file join $cases budget_known.csv]] code output errors
set problems {}
if {$code != 0} {
    lappend problems "exit $code: [string trim $errors]"
}
lappend problems {*}[expect_lines $output {
    conveyor "branch gain"
        "allotted 0.5 % (5 nA), worst 0.31 % (3.1 nA) at ss_cold, within"
    "DAC and bias" "imbalance"
        "allotted 2 % (12.5 nA), worst 1.1 % (6.88 nA) at ss_cold, within"
    "DAC and bias" "Iref error"
        "allotted 1 % (10 nA), worst -0.9 % (9 nA) at ff_hot, within"
    count "one count in 256"
        "allotted 9.8 nA, 9.77 nA by arithmetic, within"
    conveyor "copy linearity"
        "allotted 1 LSB, worst 1.3 LSB at ss_cold, over"
    conveyor "branch gain difference"
        "allotted 0.15 %, worst 0.11 % at ff_hot, within"
    "DAC and bias" "net charge, positive pulses"
        "allotted 0.9 fC, worst 0.62 fC at ff_hot, within"
    "DAC and bias" "net charge, negative pulses"
        "allotted 0.9 fC, worst -0.85 fC at ss_cold, within"
    "DAC and bias" "pulse pair charge, tent"
        "allotted 1.53 fC (1 LSB), worst -5.3 fC (3.47 LSB) at ss_cold, over"
    conveyor "Iq mismatch"
        "allotted 0.2 nA, worst 0.17 nA at ff_hot, within"
    conveyor ""
        "allotted 8 uA, worst 7.2 uA at tt, within"
    "modulator core" "integrator, comparator, DAC"
        "allotted 26 uA, worst 36.1 uA at tt, over"
    "clock generator" ""
        "allotted 6 uA, worst 4.9 uA at tt, within"
    "whole channel" ""
        "allotted 65 uA, worst 48.2 uA at tt, within"
}]
# Offset section: the same rows against tighter bounds
set offset [string range $output [string first "zero-input offset" $output] end]
lappend problems {*}[expect_lines $offset {
    "DAC and bias" "imbalance"
        "allotted 0.04 % (0.25 nA), worst 1.1 % (6.88 nA) at ss_cold, over"
    "DAC and bias" "net charge, positive pulses"
        "allotted 0.8 fC, worst 0.62 fC at ff_hot, within"
    "DAC and bias" "net charge, negative pulses"
        "allotted 0.8 fC, worst -0.85 fC at ss_cold, over"
    "DAC and bias" "pulse pair charge at 0.5 MHz"
        "allotted 0.8 fC (0.4 nA), worst -5.3 fC (2.65 nA) at ss_cold, over"
}]
foreach {block term} {
    "integrator and comparator" ""
    count "frame-boundary residue"
} {
    set line [line_of $output $block $term]
    if {![string match "*, not yet measured" $line]} {
        lappend problems "$block $term: got \"$line\", expected not yet measured"
    }
}
if {[string first "12 within, 6 over, 4 not yet measured" $output] < 0} {
    lappend problems "summary line is wrong"
}
report "known answer" $problems

# Order of lines
set outputs {}
set problems {}
foreach name {budget_order_a.csv budget_order_b.csv} {
    lassign [run check [file join $cases $name]] code output errors
    if {$code != 0} {
        lappend problems "$name: exit $code: [string trim $errors]"
    }
    lappend problems {*}[expect_lines $output {
        conveyor "branch gain"
            "allotted 0.5 % (5 nA), worst 0.2 % (2 nA) at ss_cold, within"
        "DAC and bias" "imbalance"
            "allotted 2 % (12.5 nA), worst 0.6 % (3.75 nA) at ff_hot, within"
        "DAC and bias" "net charge, positive pulses"
            "allotted 0.9 fC, worst 0.5 fC at tt, within"
        "DAC and bias" "net charge, negative pulses"
            "allotted 0.9 fC, worst -0.7 fC at ff_hot, within"
        "DAC and bias" "pulse pair charge, tent"
            "allotted 1.53 fC (1 LSB), worst -0.7 fC (0.459 LSB) at ff_hot, within"
    }]
    lappend outputs [join [lrange [split $output \n] 1 end] \n]
}
if {[lindex $outputs 0] ne [lindex $outputs 1]} {
    lappend problems "the two orders print differently"
}
report "order of lines" $problems

# Broken inputs
expect_failure "garbled value" [file join $cases budget_garbled.csv] \
    {budget_garbled\.csv:17: row dac_imbalance: value "1\.2\.3" is not a number}
expect_failure "missing row" [file join $cases budget_missing_row.csv] \
    {budget_missing_row\.csv: row dac_iref_error is missing}
set absent [file join $cases budget_absent.csv]
if {[file exists $absent]} {
    report "missing file" [list "$absent exists"]
} else {
    expect_failure "missing file" $absent {cannot read .*budget_absent\.csv}
}
expect_failure "wrong header" [file join $cases budget_wrong_header.csv] \
    {budget_wrong_header\.csv:1: header is "row,corner,value,unit,netlist"}
expect_failure "wrong field count" [file join $cases budget_fields.csv] \
    {budget_fields\.csv:11: 4 fields, expected 5}
expect_failure "wrong unit" [file join $cases budget_unit.csv] \
    {budget_unit\.csv:31: row supply_current is in "mA", expected "uA"}

# Other values that are not numbers, each put in place of line 17 of the known answer
set channel [open [file join $cases budget_known.csv]]
set known [split [read $channel] \n]
close $channel
foreach value {"" nan NaN inf -Inf 12mV 1.2.3 0x10 1e999 " 1.1" - 1e} {
    set lines [lreplace $known 16 16 "dac_imbalance,ss_cold,$value,%,extracted"]
    set channel [file tempfile path budget_value.csv]
    puts -nonewline $channel [join $lines \n]
    close $channel
    lassign [run check $path] code output errors
    set problems {}
    if {$code == 0} {
        lappend problems "exit 0, expected a failure"
    }
    if {![string match "*:17: row dac_imbalance: value *" $errors]} {
        lappend problems "stderr \"[string trim $errors]\" names no line 17"
    }
    file delete $path
    report "value \"$value\"" $problems
}

if {$failures > 0} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
