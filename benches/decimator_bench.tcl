# Self-checking decimator bench in Verilator, printing failures

source [file join [file dirname [info script]] basics.tcl]
source [file join [file dirname [info script]] model_run.tcl]

set root [pwd]
set dir [run_folder]

set sources {}
foreach file [concat $model_sources rtl/decimator.sv benches/decimator_bench.sv] {
    if {![file exists [file join $root $file]]} {
        fail "$file is missing"
    }
    lappend sources [file join $root $file]
}
set parameters [file join $root tests/cases/model_ideal.txt]
if {![file exists $parameters]} {
    fail "tests/cases/model_ideal.txt is missing"
}

# compile
set build [file join $dir verilator]
set log [file join $dir verilator.log]
if {[catch {exec verilator --binary --timing -Wno-fatal -j 1 --top-module decimator_bench \
        -Mdir $build -o decimator_bench {*}$sources >& $log}]} {
    fail "verilator failed, see $log"
}

# run
set log [file join $dir bench.log]
set status [catch {exec [file join $build decimator_bench] +parameters=$parameters >& $log}]
if {[catch {open $log r} channel]} {
    fail "cannot read $log"
}
set output [read $channel]
close $channel
if {$status != 0} {
    fail "the bench stopped, see $log"
}

set figures [regexp -all -inline -line {^failures = (\d+)$} $output]
if {[llength $figures] != 2} {
    fail "the bench printed [expr {[llength $figures] / 2}] failures lines, see $log"
}
if {![regexp -line {^checks = (\d+)$} $output -> checks] || $checks == 0} {
    fail "the bench made no checks, see $log"
}
puts "failures = [lindex $figures 1]"
