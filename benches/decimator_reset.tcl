# Reset test of the channel logic in Icarus, printing unknown_outputs.

source [file join [file dirname [info script]] basics.tcl]

set root [pwd]
set dir [run_folder]

set sources {}
foreach file {benches/reset_tb.sv rtl/frame_timer.sv rtl/decimator.sv rtl/channel_logic.sv} {
    if {![file exists [file join $root $file]]} {
        fail "$file is missing"
    }
    lappend sources [file join $root $file]
}

# compile
set binary [file join $dir reset_tb]
if {[catch {exec iverilog -g2012 -o $binary {*}$sources >& [file join $dir iverilog.log]}]} {
    fail "iverilog failed, see [file join $dir iverilog.log]"
}

# run
set log [file join $dir vvp.log]
set status [catch {exec vvp -n $binary >& $log}]
if {[catch {open $log r} channel]} {
    fail "cannot read $log"
}
set output [read $channel]
close $channel

set figures [regexp -all -inline -line {^unknown_outputs = (\d+)$} $output]
if {[llength $figures] != 2} {
    fail "the testbench printed [expr {[llength $figures] / 2}] unknown_outputs lines, see $log"
}
set unknown [lindex $figures 1]

# The testbench stops with an error when outputs were unknown. That count is
# still printed, so that the row fails on its figure rather than as a crash.
# Nothing else goes to stdout, because signoff reads every "name = value" line
# there as a figure.
if {$status != 0 && $unknown == 0} {
    fail "vvp failed, see $log"
}
puts "unknown_outputs = $unknown"
