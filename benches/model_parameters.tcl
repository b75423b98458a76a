# Block runs that give the channel model its parameters at the run's corner,
# on the netlist that signoff hands over (the drawn blocks as extracted)

source [file join [file dirname [info script]] dac_units.tcl]

proc run_deck_file {name deck} {
    set lines [expand $deck]
    return [run_block $name [lindex $lines 0] [lrange $lines 1 end]]
}

# Writes the parameter file at path and returns its values as a dict.
proc model_parameters {path} {
    global dir

    # bench values that the blocks were run at
    set values [dict create vref 1.2 sum_hold 1.2 clock_period 1e-6]

    # conveyor copy curve, 41 steps from -1 to +1 uA
    set output [run_deck_file model_conveyor benches/model_conveyor.sp]
    set rows [split [string trim [slurp [file join $dir model_conveyor.txt]]] \n]
    if {[llength $rows] != 41} {
        fail "the conveyor sweep wrote [llength $rows] steps, expected 41"
    }
    set step 0
    foreach row $rows {
        lassign [regexp -all -inline {\S+} $row] iin copy
        if {![string is double -strict $iin] || ![string is double -strict $copy]
                || abs($iin - (-1e-6 + $step * 50e-9)) > 1e-12} {
            fail "the conveyor sweep's step $step reads \"$row\""
        }
        dict set values conveyor_copy_$step $copy
        incr step
    }
    dict set values conveyor_conductance [printed $output conveyor_conductance model_conveyor]

    # integrator
    set output [run_deck_file model_integrator benches/model_integrator.sp]
    foreach name {integrator_offset integrator_gain integrator_cint} {
        dict set values $name [printed $output $name model_integrator]
    }

    # comparator
    set output [run_deck_file model_comparator benches/model_comparator.sp]
    foreach name {comparator_offset comparator_delay} {
        dict set values $name [printed $output $name model_comparator]
    }

    # DAC currents and the charge of each polarity's pulse
    lassign [dac_pulse_deck benches/dac_pulse.sp dac xdac] title body
    set output [run_block dac_pulse $title $body]
    set plus [expr {1e-6 * [printed $output i_plus_ua dac_pulse]}]
    set minus [expr {1e-6 * [printed $output i_minus_ua dac_pulse]}]
    dict set values dac_plus $plus
    dict set values dac_minus $minus
    dict set values dac_charge_plus [expr {1e-15 * [printed $output charge_p_fc dac_pulse]}]
    dict set values dac_charge_minus [expr {1e-15 * [printed $output charge_n_fc dac_pulse]}]

    # Pair charge against run length. At a density of one half, runs of L
    # clocks give a mean current of (I+ - I-)/2 plus the pair charge over 2 L T.
    set output [run_deck_file dac_runs benches/dac_runs.sp]
    foreach length {1 2 4 16} {
        set mean [expr {-1e-9 * [printed $output run${length}_na dac_runs]}]
        dict set values dac_pair_run_$length \
            [expr {2 * $length * 1e-6 * ($mean - ($plus - $minus) / 2)}]
    }

    # DAC output conductance
    set output [run_deck_file model_dac benches/model_dac.sp]
    foreach name {dac_conductance_minus dac_conductance_plus} {
        dict set values $name [printed $output $name model_dac]
    }

    set channel [open $path w]
    dict for {name value} $values {
        puts $channel "$name $value"
    }
    close $channel
    return $values
}
