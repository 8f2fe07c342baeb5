package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

# listed misses
set misses [dict create]
set channel [open [file join $here misses.txt] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne ""} {
        regexp {^(\S+)\s*(.*)$} $line - name reason
        dict set misses $name $reason
    }
}
close $channel

set passed 0
set failed {}
set blocks [dict create]

foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    set status [catch {exec $tclsh $file -verbose pse 2>@1} output]
    set summary 0
    set name ""
    foreach line [split $output \n] {
        if {$name ne ""} {
            dict append blocks $name $line\n
            if {$line eq "==== $name FAILED"} {
                set name ""
            }
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED} $line - test]} {
            incr passed
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line - test]} {
            # a skipped test did not run, so it counts as failed
            lappend failed $test
            dict set blocks $test $line\n
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line - test]} {
            lappend failed $test
            set name $test
            dict set blocks $name $line\n
        } elseif {[regexp {^\S+:\s+Total\s+\d+} $line]} {
            set summary 1
        }
    }

    # a file that crashed or never reported counts as one failed test
    if {$status || !$summary} {
        set test [file tail $file]
        lappend failed $test
        dict set blocks $test "$output\n"
    }
}

set unlisted 0
foreach test $failed {
    if {[dict exists $misses $test]} {
        puts "listed miss: $test ([dict get $misses $test])"
    } else {
        puts "FAILED: $test"
        puts -nonewline [dict get $blocks $test]
        incr unlisted
    }
}
puts "tests: $passed passed, [llength $failed] failed"
exit [expr {$unlisted > 0}]
