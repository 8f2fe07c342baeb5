package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] benches-test-[pid]]
file mkdir $scratch
configure {*}$argv

source [file join $here helpers.tcl]

# spice lines with continuations joined, comments dropped, in lower case
proc spice_lines {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation with no line before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# the top level's ports and its instances, each as {cell node ...}
proc top_level {text} {
    set ports {}
    set instances [dict create]
    set inside 0
    foreach line [spice_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq "ldo"} {
            set ports [lrange $fields 2 end]
            set inside 1
        } elseif {$inside && [lindex $fields 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $line 0] eq "x"} {
            dict set instances [lindex $fields 0] [concat [lindex $fields end] [lrange $fields 1 end-1]]
        }
    }
    if {[llength $ports] == 0 || $inside} {
        error "no complete subcircuit ldo"
    }
    return [list $ports $instances]
}

# the bench's instances of the top level's cells, with the bench's nets named as the top level's:
# a port's net by the port's name (VSS on ground) and both sides of a loop probe as the net it
# splits: the gate (loop.sp) or the limit's replica current (short_loop.sp)
proc bench_instances {text ports cells} {
    set rename [dict create 0 vss gd gate gp gate tld tapl tlp tapl]
    foreach port $ports {
        if {$port ne "vss"} {
            dict set rename $port $port
        }
    }
    set instances [dict create]
    foreach line [spice_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index $line 0] ne "x" || [lindex $fields end] ni $cells} {
            continue
        }
        set nodes {}
        foreach node [lrange $fields 1 end-1] {
            lappend nodes [expr {[dict exists $rename $node] ? [dict get $rename $node] : $node}]
        }
        dict set instances [lindex $fields 0] [concat [lindex $fields end] $nodes]
    }
    return $instances
}

# differences between the top level and a bench that repeats its connections, one line each
proc drift {top_text bench_text} {
    lassign [top_level $top_text] ports top
    set cells {}
    dict for {name instance} $top {
        lappend cells [lindex $instance 0]
    }
    set bench [bench_instances $bench_text $ports $cells]
    set differences {}
    dict for {name instance} $top {
        if {![dict exists $bench $name]} {
            lappend differences "$name: missing"
        } elseif {[dict get $bench $name] ne $instance} {
            lappend differences "$name: [dict get $bench $name], top level: $instance"
        }
    }
    dict for {name instance} $bench {
        if {![dict exists $top $name]} {
            lappend differences "$name: not in the top level"
        }
    }
    return $differences
}

set top_text [slurp [file join $root cells ldo.spice]]

# benches that place the leaf cells themselves, so that a probe can sit between two of them
foreach bench {loop short_loop} {
    test $bench-follows-top-level "$bench.sp connects the leaf cells as cells/ldo.spice does" -body {
        drift $top_text [slurp [file join $root benches $bench.sp]]
    } -result {}
}

# the comparison itself, on copies with one slip each
set loop_text [slurp [file join $root benches loop.sp]]

test drift-sees-swapped-node "a swapped pair of nodes is reported" -body {
    regsub {(?n)^xdiv vout fb 0 ldo_div$} $loop_text {xdiv fb vout 0 ldo_div} changed
    expr {$changed ne $loop_text && [llength [drift $top_text $changed]] == 1}
} -result 1

test drift-sees-missing-instance "an instance left out of the bench is reported" -body {
    regsub {(?n)^xdiv .*$} $loop_text {} changed
    drift $top_text $changed
} -result {{xdiv: missing}}

test drift-sees-extra-device "an instance added to the top level alone is reported" -body {
    set changed [string map {".ends ldo" "XDIV2 VOUT fb VSS ldo_div\n.ends ldo"} $top_text]
    drift $changed $loop_text
} -result {{xdiv2: missing}}

test drift-needs-top-level "a file without the subcircuit ldo is an error" -body {
    drift "* nothing here\n" $loop_text
} -returnCodes error -result {no complete subcircuit ldo}

file delete -force $scratch
cleanupTests
