# Whole-channel decks on signoff's netlist, with retries
#
# ngspice's Newton iteration on the PSP models sometimes fails where a latch
# flips inside a long time step, and then every smaller step fails too
# ("timestep too small"). Where a run stops depends on the whole sequence of
# steps, so a deck that stops that way is run again from the start with a
# maximum step of 30 ns and then of 20 ns, which change the sequence at the
# cost of an ordinary run, and then of 5 ns and 2 ns, which cost up to twice
# that. A retry step is used only where the deck's own tran line allows a
# larger one. Every attempt is kept in its own log; the figures are those of
# the attempt that completed.

# SPICE times as seconds, for comparing a deck's own maximum step
proc seconds {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([0-9.eE+-]+?)([fpnum]?)s?$} $value -> number unit]} {
        fail "cannot read the time $value"
    }
    set unit [string tolower $unit]
    return [expr {$unit eq "" ? double($number) : $number * [dict get $scale $unit]}]
}

# Runs a whole-channel deck with retries, its .param lines set from
# overrides (a dict) or from signoff's sweep, each attempt as PREFIX1, PREFIX2
# and so on in the run folder. Returns the printed figures as a dict.
proc run_deck {deckPath overrides prefix} {
    global env dir
    set lines [expand $deckPath]
    set title [lindex $lines 0]
    set body [lrange $lines 1 end]

    # sweep parameters that signoff hands over, such as iin, and the caller's own
    set index 0
    foreach line $body {
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*\S+\s*$} $line -> name]} {
            set variable SIGNOFF_[string toupper $name]
            if {[dict exists $overrides $name]} {
                lset body $index ".param $name = [dict get $overrides $name]"
            } elseif {[info exists env($variable)] && $env($variable) ne ""} {
                lset body $index ".param $name = $env($variable)"
            }
        }
        incr index
    }

    set tranIndex [lsearch -regexp $body {^\s*tran\s}]
    if {$tranIndex < 0} {
        fail "$deckPath has no tran line"
    }
    # tran STEP STOP [TSTART [TMAX]] [uic]
    set words [lrange [regexp -all -inline {\S+} [lindex $body $tranIndex]] 1 end]
    set uic [expr {[string tolower [lindex $words end]] eq "uic" ? " uic" : ""}]
    if {$uic ne ""} {
        set words [lrange $words 0 end-1]
    }
    if {[llength $words] < 2 || [llength $words] > 4} {
        fail "$deckPath: cannot read its tran line: [lindex $body $tranIndex]"
    }
    lassign $words step stop start given
    if {$start eq ""} {
        set start 0
    }

    # the deck's own maximum step first, then each retry step that it allows
    set maxima [list $given]
    foreach retry {30n 20n 5n 2n} {
        if {$given eq "" || [seconds $retry] < [seconds $given]} {
            lappend maxima $retry
        }
    }
    set attempt 0
    foreach maximum $maxima {
        incr attempt
        set tran "tran $step $stop $start $maximum$uic"
        set deck [lreplace $body $tranIndex $tranIndex $tran]
        lassign [run_ngspice $prefix$attempt $title $deck] status output

        if {[regexp -nocase {timestep too small} $output]} {
            puts stderr "run_deck: attempt $attempt ($tran) stopped with timestep too small"
            continue
        }
        if {$status || [regexp -line -nocase {aborted|^\s*error} $output]} {
            puts $output
            fail "ngspice failed in attempt $attempt, see $dir/$prefix$attempt.log"
        }
        puts stderr "run_deck: attempt $attempt ($tran) completed"
        set figures {}
        foreach line [split $output \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        return $figures
    }
    fail "every attempt stopped with timestep too small, see $dir"
}
