# Takes channel_logic through the stock ORFS flow for ihp-sg13g2 and prints violations and slack.

source [file join [file dirname [info script]] .. benches basics.tcl]

# run folder
set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} elseif {$argc > 0} {
    set dir [lindex $argv 0]
} else {
    set dir [file join $root build flow]
}
set dir [file normalize $dir]
file mkdir $dir

# kit and sources
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not point at the ORFS flow folder"
}
set flow_home [file normalize $env(FLOW_HOME)]
set lib_dir [file join $flow_home platforms ihp-sg13g2 lib]
set slow_lib [file join $lib_dir sg13g2_stdcell_slow_1p08V_125C.lib]
set fast_lib [file join $lib_dir sg13g2_stdcell_fast_1p32V_m40C.lib]
set sources {}
foreach file {rtl/frame_timer.sv rtl/decimator.sv rtl/channel_logic.sv} {
    lappend sources [file join $root $file]
}
foreach file [list $slow_lib $fast_lib {*}$sources] {
    if {![file exists $file]} {
        fail "$file is missing"
    }
}

# constraints
set sdc [file join $dir channel_logic.sdc]
spit $sdc {# channel_logic at 1 MHz

# Comparator q (bit_in) after the falling clock edge, in ns: 10 ns either
# side of what the comparator bench read at the level-down's output over tt,
# ss_cold and ff_hot when these bounds were set (31.1 to 51.0 ns); it now
# reads 30.8 to 46.9 ns (datasheet, Pins). q inside the channel, deciding
# inputs nearer the threshold, can be later, and no run here measures it.
set bit_in_delay_max 61
set bit_in_delay_min 21

set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -clock_fall -max $bit_in_delay_max [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min $bit_in_delay_min [get_ports bit_in]

# rst_n is released by logic on the same clock
set_input_delay -clock clk -max 100 [get_ports rst_n]
set_input_delay -clock clk -min 5 [get_ports rst_n]

set_output_delay -clock clk [expr {0.2 * $clk_period}] [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
}

# IHP routing settings
# The platform's own tracks miss the cells' grid, so Metal1 to Metal5 get
# 0.48 by 0.42 um tracks and global routing a 0.3 layer adjustment, as
# signoff's closing notes advise (section ihp-sg13g2).
set tracks [file join $dir make_tracks.tcl]
set text {}
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append text "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42\n"
}
append text "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append text "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
spit $tracks $text

set fastroute [file join $dir fastroute.tcl]
spit $fastroute {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

# ORFS configuration
# The Liberty fanout limit of 8 holds on the clock tree too, so the leaf
# clusters have at most 8 sinks and the root is buffered every 100 um. Decap
# cells are left out of the fill, as the same notes advise.
set config [file join $dir config.mk]
spit $config "export DESIGN_NAME = channel_logic
export DESIGN_NICKNAME = channel_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = [join $sources]
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = FRAME_CLOCKS 4096
export SDC_FILE = $sdc

export CORE_UTILIZATION = 20
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.5

export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $tracks
export FASTROUTE_TCL = $fastroute
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
"

# flow
# Old results would let make skip steps, so every run starts empty.
foreach folder {logs objects reports results} {
    file delete -force [file join $dir $folder]
}
set make_log [file join $dir make.log]
if {[catch {exec make -C $dir -f [file join $flow_home Makefile] DESIGN_CONFIG=$config \
        FLOW_HOME=$flow_home WORK_HOME=$dir NUM_CORES=2 >& $make_log}]} {
    fail "make failed, see $make_log"
}

set results [file join $dir results ihp-sg13g2 channel_logic base]
set logs [file join $dir logs ihp-sg13g2 channel_logic base]

# routing violations
set route_metrics [file join $logs 5_2_route.json]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)\s*[,\}]} [slurp $route_metrics] -> violations]} {
    fail "no detailed-route violation count in $route_metrics"
}

# slack at each corner
# The final database is timed again with the SDC above, derates included,
# and one Liberty for each corner. The platform's extraction rules have a
# single corner, so both corners use the same parasitics.
foreach file {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        fail "$file is missing from $results"
    }
}
set timing [file join $dir timing.tcl]
spit $timing "define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_db [file join $results 6_final.odb]
read_sdc $sdc
read_spef [file join $results 6_final.spef]
set_propagated_clock \[all_clocks\]

report_parasitic_annotation
check_setup -verbose
foreach corner {slow fast} {
    report_checks -scenes \$corner -path_delay max -format full_clock_expanded -fields {slew cap}
    report_checks -scenes \$corner -path_delay min -format full_clock_expanded -fields {slew cap}
    puts \"SLACK \$corner max \[sta::worst_slack -max -corner \$corner\]\"
    puts \"SLACK \$corner min \[sta::worst_slack -min -corner \$corner\]\"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
"
set timing_log [file join $dir timing.log]
if {[catch {exec openroad -no_init -no_splash -threads 2 -exit $timing >& $timing_log}]} {
    fail "openroad failed on the timing script, see $timing_log"
}
# With no constrained path OpenSTA gives about 1e30, which is no figure
set text [slurp $timing_log]
foreach corner {slow fast} {
    foreach check {max min} {
        if {![regexp -line "^SLACK $corner $check (\\S+)$" $text -> slack]
                || ![string is double -strict $slack] || abs($slack) > 1e6} {
            fail "no $check slack at the $corner corner in $timing_log"
        }
        lappend slacks($check) $slack
    }
}

# Only the figures go to stdout, because signoff reads every "name = value"
# line there as a figure.
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$slacks(max)]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$slacks(min)]]
