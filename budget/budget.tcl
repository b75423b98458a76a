#!/usr/bin/env tclsh
# Error budget of the current channel, per block, for one corner without trim

package require Tcl 8.6
package require csv

# Figures
# name, title, unit, total allotted, limit of its row
set figures {
    error  "equivalent input error at +/-1 uA"        nA  40 50
    inl    "INL, 41 steps, endpoint fit"              LSB 4  4
    offset "zero-input offset current at 85 C"        nA  1  1
    supply "vdda current at 3.3 V, 27 C, zero input"  uA  65 65
}
set stretch_figures {offset}

set block_names {
    conveyor   "conveyor"
    integrator "integrator and comparator"
    dac        "DAC and bias"
    count      "count"
    clock      "clock generator"
    reserve    "reserve"
    core       "modulator core"
    channel    "whole channel"
}

# Pulse charge
# A first-order loop makes one pulse of each polarity for every run of ones,
# and there are min(D, 1 - D) runs a clock, from 0.1 at +-1 uA to 0.5 at zero.
# The net charge q of such a pair is an error current of that rate times q, so
# the endpoint fit over +-1 uA leaves a tent of 0.4 x 1 MHz x q at zero input,
# and an offset of 0.5 MHz x q. An LSB of 12 bits is 2 x 1.25 uA / 4096.
set lsb_na [expr {2.0 * 1250.0 / 4096}]
set tent_lsb_per_fc [expr {0.4e6 * 1e-15 / ($lsb_na * 1e-9)}]
set offset_na_per_fc [expr {0.5e6 * 1e-15 / 1e-9}]
set pair_inl_bound_fc [expr {1.0 / $tent_lsb_per_fc}]
set pair_offset_bound_fc [expr {0.4 / $offset_na_per_fc}]

# Allotments
# Shares are in the unit of their figure and add up to its sum. A share of "-"
# marks a condition inside another share, or a row that covers several shares.
# Measured terms give their values.csv row, its unit, the bound and the factor
# to the figure's unit.
set terms [subst {
    error  conveyor   "branch gain"                  5     conveyor_gain             %   0.5   10
    error  integrator -                              3     model                     -   -     -
    error  dac        "imbalance"                    12.5  dac_imbalance             %   2     6.25
    error  dac        "Iref error"                   10    dac_iref_error            %   1     10
    error  count      "one count in 256"             9.8   arithmetic                -   -     -

    inl    conveyor   "copy linearity"               1     conveyor_copy_inl         LSB 1     1
    inl    conveyor   "branch gain difference"       -     conveyor_gain_difference  %   0.15  -
    inl    integrator -                              0.5   model                     -   -     -
    inl    dac        "pulse pair charge, tent"      1     dac_charge_pair           fC  $pair_inl_bound_fc $tent_lsb_per_fc
    inl    dac        "net charge, positive pulses"  -     dac_charge_p              fC  0.9   -
    inl    dac        "net charge, negative pulses"  -     dac_charge_n              fC  0.9   -
    inl    count      "frame-boundary residue"       1.5   model                     -   -     -

    offset conveyor   "Iq mismatch"                  0.2   conveyor_offset_current   nA  0.2   1
    offset integrator -                              0.15  model                     -   -     -
    offset dac        "imbalance"                    0.25  dac_imbalance             %   0.04  6.25
    offset dac        "pulse pair charge at 0.5 MHz" 0.4   dac_charge_pair           fC  $pair_offset_bound_fc $offset_na_per_fc
    offset dac        "net charge, positive pulses"  -     dac_charge_p              fC  0.8   -
    offset dac        "net charge, negative pulses"  -     dac_charge_n              fC  0.8   -

    supply conveyor   -                              8     supply_conveyor           uA  8     1
    supply integrator "integrator"                   12    -                         -   -     -
    supply integrator "comparator"                   6     -                         -   -     -
    supply dac        -                              8     -                         -   -     -
    supply core       "integrator, comparator, DAC"  -     supply_modulator          uA  26    1
    supply clock      -                              6     supply_clkgen             uA  6     1
    supply reserve    -                              25    -                         -   -     -
    supply channel    -                              -     supply_current            uA  65    1
}]

# One count of a 256-clock density frame, over a density span of 2 x Iref
set iref_na 1250.0
set count_error_na [expr {2.0 * $iref_na / 256}]

set header "row,where,value,unit,netlist"

proc number {value} {
    if {$value == 0} {
        return 0
    }
    set decimals [expr {2 - int(floor(log10(abs($value))))}]
    if {$decimals > 9} {
        return [format %.3g $value]
    }
    if {$decimals < 0} {
        set decimals 0
    }
    set text [format %.*f $decimals $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

proc block_name {key} {
    return [dict get $::block_names $key]
}

proc term_name {term} {
    if {$term eq "-"} {
        return ""
    }
    return $term
}

proc fail {message} {
    puts stderr "budget: $message"
    exit 1
}

# Print mode

proc print_allotments {} {
    global figures terms stretch_figures count_error_na iref_na

    puts "Error budget of the current channel, one corner, no trim"
    set blocks {}
    set sums {}

    foreach {figure title unit total limit} $figures {
        puts ""
        puts "$title ($unit)"
        set sum 0.0
        foreach {term_figure block term share source row_unit bound scale} $terms {
            if {$term_figure ne $figure} {
                continue
            }
            if {$share eq "-"} {
                set amount ""
            } else {
                set amount "[number $share] $unit"
                set sum [expr {$sum + $share}]
                if {$block ni $blocks} {
                    lappend blocks $block
                }
                dict set sums $block $figure [expr {
                    [dict exists $sums $block $figure] ?
                    [dict get $sums $block $figure] + $share : $share
                }]
            }
            switch -- $source {
                model {
                    set basis "behavioural model"
                }
                arithmetic {
                    set basis "2 x [number $iref_na] nA / 256 = [number $count_error_na] nA"
                }
                - {
                    set basis ""
                }
                default {
                    set basis "at most [number $bound] $row_unit ($source)"
                }
            }
            puts [string trimright [format "  %-26s %-30s %10s   %s" \
                [block_name $block] [term_name $term] $amount $basis]]
        }
        set kind [expr {$figure in $stretch_figures ? "stretch limit" : "limit"}]
        set line "  total [number $total] of [number $limit] $unit ($kind), blocks sum to [number $sum] $unit"
        if {[number $sum] ne [number $total]} {
            set excess [expr {$sum - $total}]
            set side [expr {$excess > 0 ? "over" : "under"}]
            append line ", [number [expr {abs($excess)}]] $unit $side the total"
        }
        puts $line
    }

    # Per block
    puts ""
    puts "Per block"
    set line [format "  %-26s" "block"]
    foreach {figure title unit total limit} $figures {
        append line [format " %10s" "$figure $unit"]
    }
    puts $line
    foreach block $blocks {
        set line [format "  %-26s" [block_name $block]]
        foreach {figure title unit total limit} $figures {
            if {[dict exists $sums $block $figure]} {
                append line [format " %10s" [number [dict get $sums $block $figure]]]
            } else {
                append line [format " %10s" -]
            }
        }
        puts $line
    }
    foreach label {sum total limit} {
        set line [format "  %-26s" $label]
        foreach {figure title unit total limit} $figures {
            if {$label eq "sum"} {
                set value 0.0
                dict for {block shares} $sums {
                    if {[dict exists $shares $figure]} {
                        set value [expr {$value + [dict get $shares $figure]}]
                    }
                }
            } else {
                set value [set $label]
            }
            append line [format " %10s" [number $value]]
        }
        puts $line
    }
}

# Check mode

proc parse_number {text} {
    if {![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return -code error "\"$text\" is not a number"
    }
    set value [scan $text %g]
    if {abs($value) > 1.7976931348623157e308} {
        return -code error "\"$text\" is out of range"
    }
    return $value
}

proc expected_rows {} {
    global terms
    set rows {}
    foreach {figure block term share source row_unit bound scale} $terms {
        if {$source ni {model arithmetic -} && ![dict exists $rows $source]} {
            dict set rows $source $row_unit
        }
    }
    return $rows
}

# Worst of each row: largest magnitude, then the larger signed value, then the
# first corner name in sort order, so the pick never depends on the line order.
proc worse {value where best} {
    lassign $best best_value best_where
    set magnitude [expr {abs($value)}]
    set best_magnitude [expr {abs($best_value)}]
    if {$magnitude != $best_magnitude} {
        return [expr {$magnitude > $best_magnitude}]
    }
    if {$value != $best_value} {
        return [expr {$value > $best_value}]
    }
    return [expr {[string compare $where $best_where] < 0}]
}

proc read_values {path} {
    global header
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set first [string trimright [lindex $lines 0] \r]
    if {$first ne $header} {
        if {$first eq ""} {
            fail "$path:1: header missing, expected \"$header\""
        }
        fail "$path:1: header is \"$first\", expected \"$header\""
    }

    set expected [expected_rows]
    set worst {}
    set seen {}
    set errors {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            lappend errors "$path:$line_number: [llength $fields] fields, expected 5"
            continue
        }
        lassign $fields row where text unit netlist
        dict set seen $row 1
        if {[catch {parse_number $text} value]} {
            lappend errors "$path:$line_number: row $row: value $value"
            continue
        }
        if {![dict exists $expected $row]} {
            continue
        }
        if {$unit ne [dict get $expected $row]} {
            lappend errors "$path:$line_number: row $row is in \"$unit\", expected \"[dict get $expected $row]\""
            continue
        }
        if {![dict exists $worst $row] || [worse $value $where [dict get $worst $row]]} {
            dict set worst $row [list $value $where]
        }
    }

    foreach row [dict keys $expected] {
        if {![dict exists $seen $row]} {
            lappend errors "$path: row $row is missing"
        }
    }
    if {[llength $errors] > 0} {
        fail [join $errors "\nbudget: "]
    }
    return $worst
}

proc check_values {path} {
    global figures terms count_error_na

    set worst [read_values $path]
    set counts {within 0 over 0 "not yet measured" 0}
    puts "Error budget of the current channel against $path"

    foreach {figure title unit total limit} $figures {
        puts ""
        puts "$title ($unit)"
        foreach {term_figure block term share source row_unit bound scale} $terms {
            if {$term_figure ne $figure || $source eq "-"} {
                continue
            }
            set label [format "  %-26s %-30s" [block_name $block] [term_name $term]]
            switch -- $source {
                model {
                    puts "$label allotted [number $share] $unit, not yet measured"
                    dict incr counts "not yet measured"
                }
                arithmetic {
                    set status [expr {$count_error_na <= $share ? "within" : "over"}]
                    puts "$label allotted [number $share] $unit, [number $count_error_na] $unit by arithmetic, $status"
                    dict incr counts $status
                }
                default {
                    lassign [dict get $worst $source] value where
                    set status [expr {abs($value) <= $bound ? "within" : "over"}]
                    set allotted "[number $bound] $row_unit"
                    set measured "[number $value] $row_unit"
                    if {$scale ne "-" && $row_unit ne $unit} {
                        append allotted " ([number [expr {$bound * $scale}]] $unit)"
                        append measured " ([number [expr {abs($value) * $scale}]] $unit)"
                    }
                    puts "$label allotted $allotted, worst $measured at $where, $status"
                    dict incr counts $status
                }
            }
        }
    }

    puts ""
    puts "[dict get $counts within] within, [dict get $counts over] over,\
        [dict get $counts {not yet measured}] not yet measured"
}

# Main

switch -- [lindex $argv 0] {
    "" {
        if {[llength $argv] != 0} {
            fail "usage: budget.tcl \[check FILE\]"
        }
        print_allotments
    }
    check {
        if {[llength $argv] != 2} {
            fail "usage: budget.tcl check FILE"
        }
        check_values [lindex $argv 1]
    }
    default {
        fail "usage: budget.tcl \[check FILE\]"
    }
}
exit 0
