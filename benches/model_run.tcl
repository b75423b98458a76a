# Compiling and running the channel model in Icarus

# the model's own files, the package first
set model_sources {
    model/parameters.sv model/conveyor_model.sv model/dac_model.sv
    model/integrator_model.sv model/comparator_model.sv model/channel_model.sv
}

proc compile_model {binary} {
    global root model_sources
    set sources [lmap source [concat $model_sources rtl/decimator.sv benches/model_tb.sv] {
        file join $root $source
    }]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} output]} {
        fail "iverilog failed: $output"
    }
}

# Runs conversions, each a list of input current, settling clocks, frame
# clocks, starting vint and DAC state, and returns one dict per conversion
# with iin, code, ones, vint_start, vint_end and the balance's frame:
# balance_start, balance_frame, balance_ones and balance_volts, the change
# of the voltage across Cint over it.
proc run_model {binary parameters conversions runs} {
    set channel [open $runs w]
    foreach conversion $conversions {
        puts $channel [join $conversion " "]
    }
    close $channel

    if {[catch {exec vvp -n $binary +parameters=$parameters +runs=$runs 2>@1} output]} {
        fail "the model stopped: $output"
    }
    set results {}
    foreach line [split $output \n] {
        if {[string match "conversion *" $line]} {
            set fields [lrange [regexp -all -inline {\S+} $line] 2 end]
            if {[llength $fields] != 18} {
                fail "cannot read the model's line: $line"
            }
            lappend results $fields
        } elseif {[regexp -nocase {error|fatal|warning} $line]} {
            fail "the model reported: $line"
        }
    }
    if {[llength $results] != [llength $conversions]} {
        fail "the model made [llength $results] of [llength $conversions] conversions"
    }
    return $results
}

# Density from the charge balance of a frame of N clocks, whose ends sit in
# the middle of clocks of the same DAC state: every charge into the summing
# node ends on Cint, so N T Iin = (2 count - N) Iref T + Cint dV, where dV is
# the change of vint - vsum. Cint and Iref are taken at their nominal values.
proc balance_density {result} {
    set frame [dict get $result balance_frame]
    return [expr {([dict get $result balance_ones]
        + 5e-12 * [dict get $result balance_volts] / (2 * 1e-6 * 1.25e-6)) / double($frame)}]
}

# The DAC state that the chain printed as dac_start, where the model starts.
# Anything but exactly 0 or 1 is a fault of the chain deck, not a state.
proc dac_start_state {printed} {
    if {![string is double -strict $printed] || ($printed != 0 && $printed != 1)} {
        fail "dac_start must be 0 or 1, the chain printed $printed"
    }
    return [expr {int($printed)}]
}

# a SPICE number such as 0.5u
proc spice_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+0-9.eE]+?)([fpnumk]?)$} $text -> number unit]
            || ![string is double -strict $number]} {
        fail "cannot read the number $text"
    }
    set unit [string tolower $unit]
    return [expr {$unit eq "" ? double($number) : $number * [dict get $scale $unit]}]
}
