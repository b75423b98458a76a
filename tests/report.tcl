# One line a test case; a case with problems counts as a failure
proc report {name problems} {
    global failures
    if {[llength $problems] == 0} {
        puts "pass  $name"
    } else {
        incr failures
        puts "FAIL  $name: [join $problems {; }]"
    }
}
