#!/usr/bin/env tclsh
# Every sg13_hv MOS of the analog blocks and the testbenches inside the range
# that the kit's PSP model card gives in its header: L 0.45 to 10 um (nMOS),
# 0.40 to 10 um (pMOS), W 0.30 to 10 um a finger. signoff does not look at
# device geometry, so this is the project's own check.

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set failures 0
source [file join [file dirname [info script]] report.tcl]

set ranges {
    sg13_hv_nmos {0.45 10}
    sg13_hv_pmos {0.40 10}
}
set width_range {0.30 10}

# a size in um, from 1.5u, 1.5e-6 or 1500n; empty if it cannot be read
proc micrometres {text} {
    set scale {f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number unit]
            && [string is double -strict $number]} {
        if {$unit eq ""} {
            return [expr {$number * 1e6}]
        }
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    return ""
}

# Problems of every sg13_hv device in one netlist: a device outside the
# range, or one whose size cannot be read. Returns a list of
# "INSTANCE: problem" and the number of devices read.
proc range_problems {path} {
    global ranges width_range
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # continuation lines joined, comments and end-of-line notes dropped
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }

    set problems {}
    set devices 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]]} continue
        set model [string tolower [lindex $fields 5]]
        if {![dict exists $ranges $model]} continue
        incr devices
        set name [lindex $fields 0]
        set size [dict create ng 1]
        foreach field [lrange $fields 6 end] {
            if {[regexp {^(\w+)=(.*)$} $field -> key value]} {
                dict set size [string tolower $key] $value
            }
        }
        if {![dict exists $size w] || ![dict exists $size l]} {
            lappend problems "$name: no w or l"
            continue
        }
        set width [micrometres [dict get $size w]]
        set length [micrometres [dict get $size l]]
        set fingers [dict get $size ng]
        if {$width eq "" || $length eq "" || ![string is integer -strict $fingers] || $fingers < 1} {
            lappend problems "$name: cannot read w=[dict get $size w] l=[dict get $size l] ng=$fingers"
            continue
        }
        lassign [dict get $ranges $model] lmin lmax
        lassign $width_range wmin wmax
        set finger [expr {$width / $fingers}]
        # a hundredth of a nanometre either way, for sizes written in metres
        if {$length < $lmin - 1e-5 || $length > $lmax + 1e-5} {
            lappend problems [format "%s: L %.3g um outside %s to %s um" $name $length $lmin $lmax]
        }
        if {$finger < $wmin - 1e-5 || $finger > $wmax + 1e-5} {
            lappend problems [format "%s: W %.3g um a finger outside %s to %s um" $name $finger $wmin $wmax]
        }
    }
    return [list $problems $devices]
}

# the planted netlist: exactly its eight bad devices are refused
lassign [range_problems [file join $cases device_range_planted.spice]] problems devices
set refused [lsort -unique [lmap problem $problems {lindex [split $problem :] 0}]]
set expected [lsort {xlong_n xlong_p xwide xwide_fingers xshort_n xnarrow_p xcontinued xmeters}]
set case_problems {}
if {$refused ne $expected} {
    lappend case_problems "refused {$refused}, expected {$expected}"
}
if {$devices != 13} {
    lappend case_problems "read $devices devices, expected 13"
}
report "planted netlist refused" $case_problems

# a size that cannot be read is a problem, not a pass
lassign [range_problems [file join $cases device_range_garbled.spice]] problems devices
set case_problems {}
if {[llength $problems] != 2} {
    lappend case_problems "found [llength $problems] problems, expected 2: [join $problems {; }]"
}
report "unreadable sizes refused" $case_problems

# the project's netlists and testbenches
set netlists [lsort [concat \
    [glob -directory [file join $root analog] *.spice] \
    [glob -nocomplain -directory [file join $root benches] *.sp *.inc]]]
set total 0
foreach path $netlists {
    lassign [range_problems $path] problems devices
    incr total $devices
    if {$devices == 0} continue
    report "[file join [file tail [file dirname $path]] [file tail $path]], $devices devices" $problems
}
if {$total == 0} {
    report "devices read" [list "no sg13_hv device found in analog/ or benches/"]
}

puts "$failures failed"
exit [expr {$failures > 0}]
