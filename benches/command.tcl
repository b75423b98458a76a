# Shared by the command benches (dac_pulse.tcl, run_deck.tcl): how they fail,
# how they read a file, and the settings that signoff gives them.

# Every failure ends the bench with a non-zero exit, so that no figure stands.
proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
