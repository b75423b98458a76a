# How the project's scripts fail, read and write files, and find their run folder

# Every failure ends the script with a non-zero exit, so that no figure stands.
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

proc spit {path text} {
    if {[catch {open $path w} channel]} {
        fail "cannot write $path"
    }
    puts -nonewline $channel $text
    close $channel
}

# signoff's run folder, or a new one in /tmp for a run by hand
proc run_folder {} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        return $env(SIGNOFF_DIR)
    }
    set name [file rootname [file tail $::argv0]]
    if {[catch {exec mktemp -d /tmp/$name.XXXXXX} folder]} {
        fail "cannot make a run folder: $folder"
    }
    return $folder
}
