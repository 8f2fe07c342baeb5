package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches measure.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir $scratch
configure {*}$argv
set pi [expr {acos(-1)}]

source [file join $here helpers.tcl]

# running measure.tcl
proc run {kind path args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::measure $kind $path {*}$args >$out 2>$err} message options]} {
        lassign [dict get $options -errorcode] class - status
        if {$class ne "CHILDSTATUS"} {
            return -options $options $message
        }
    }
    list $status [slurp $out] [slurp $err]
}

# figures against name, value, tolerance triples; returns the problems found
proc expect {kind path args} {
    lassign [run $kind $path] status out err
    if {$status != 0} {
        return "exit $status: $err"
    }
    set figures {}
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line - name value] || ![string is double -strict $value]} {
            return "unparsed line: $line"
        }
        dict set figures $name $value
    }
    set problems {}
    if {[dict size $figures] != [llength $args] / 3} {
        lappend problems "figures printed: [dict keys $figures]"
    }
    foreach {name want tolerance} $args {
        if {![dict exists $figures $name]} {
            lappend problems "no $name"
        } elseif {abs([dict get $figures $name] - $want) > $tolerance} {
            lappend problems "$name = [dict get $figures $name], expected $want"
        }
    }
    return $problems
}

proc refuse {kind path} {
    lassign [run $kind $path] status out err
    if {$status == 0 || $out ne "" || [string trim $err] eq ""} {
        return "exit $status, stdout '[string trim $out]', stderr '[string trim $err]'"
    }
    return refused
}

# broken copies of a good record, each paired with its outcome
proc garbled {kind path column} {
    set lines [split [string trim [slurp $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set index [lsearch -exact $header $column]
    set row [regexp -all -inline {\S+} [lindex $lines 3]]
    set dropped {}
    foreach line $lines {
        lappend dropped [join [lreplace [regexp -all -inline {\S+} $line] $index $index]]
    }
    set variants [dict create \
        misspelt [lreplace $lines 0 0 [join [lreplace $header $index $index ${column}x]]] \
        missing $dropped \
        word [lreplace $lines 3 3 [join [lreplace $row $index $index 1.2v]]] \
        infinite [lreplace $lines 3 3 [join [lreplace $row $index $index 1e999]]] \
        short [lreplace $lines 3 3 [join [lrange $row 0 end-1]]] \
        few [lrange $lines 0 1] \
        empty {}]
    set outcomes [list absent [refuse $kind [file join $::scratch absent.dat]]]
    dict for {name content} $variants {
        lappend outcomes $name [refuse $kind [spill $kind-$name.dat [join $content \n]\n]]
    }
    return $outcomes
}

# rows whose time passes a test, header kept
proc keep_rows {path condition} {
    set lines [split [string trim [slurp $path]] \n]
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set t [lindex $line 0]
        if $condition {
            lappend kept $line
        }
    }
    return [join $kept \n]\n
}

# loop records
proc cdiv {ar ai br bi} {
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc two_pole {a0 p1 p2 f} {
    lassign [cdiv $a0 0.0 [expr {1.0 - $f * $f / ($p1 * $p2)}] [expr {$f / $p1 + $f / $p2}]] re im
    list $re $im
}

proc pwl {knots x} {
    foreach {x0 y0} [lrange $knots 0 end-2] {x1 y1} [lrange $knots 2 end] {
        if {$x <= $x1 + 1e-9} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $knots end]
}

proc bode {decibels degrees f} {
    set magnitude [expr {10 ** ([pwl $decibels [expr {log10($f)}]] / 20.0)}]
    set phase [expr {[pwl $degrees [expr {log10($f)}]] * $::pi / 180.0}]
    list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]
}

# The break is modelled as a driver of gain A and output impedance Zo = 3 Zi into a load of Zi,
# so T = A Zi / (Zi + Zo) = A / 4 while Tv = A + 3 and Ti = (1 + A) / 3 are both wrong on their own.
proc write_loop {name gain {columns {frequency v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im}}} {
    set lines [list [join $columns]]
    for {set n 0} {$n <= 280} {incr n} {
        set f [expr {100.0 * 10 ** ($n / 40.0)}]
        lassign [{*}$gain $f] tr ti
        set ar [expr {4.0 * $tr}]
        set ai [expr {4.0 * $ti}]
        lassign [cdiv -1.0 0.0 [expr {4.0 + $ar}] $ai] v1_re v1_im
        lassign [cdiv [expr {-1.0 - $ar}] [expr {-$ai}] [expr {4.0 + $ar}] $ai] i2_re i2_im
        set row [dict create frequency $f v1_re $v1_re v1_im $v1_im \
            i1_re [expr {$v1_re / 1e3}] i1_im [expr {$v1_im / 1e3}] \
            v2_re [expr {1e3 * (1.0 + $i2_re)}] v2_im [expr {1e3 * $i2_im}] i2_re $i2_re i2_im $i2_im]
        set fields {}
        foreach column $columns {
            lappend fields [format %.10e [dict get $row $column]]
        }
        lappend lines [join $fields]
    }
    spill $name [join $lines \n]\n
}

proc two_pole_margin {a0 p1 p2} {
    # |T| = 1 is a quadratic in f^2
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $a0 * $a0}]
    set crossover [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    list [expr {180.0 - (atan($crossover / $p1) + atan($crossover / $p2)) * 180.0 / $::pi}] $crossover
}

# loop
test loop-two-pole {60 dB loop with poles at 1 kHz and 1 MHz} -body {
    # f^2 = 6.18033e11 from (1 + f^2/p1^2)(1 + f^2/p2^2) = 1e6, PM = 180 - atan(786.15) - atan(0.78615)
    expect loop [write_loop two-pole.dat {two_pole 1000.0 1e3 1e6}] \
        pm_deg 51.9002 0.05 crossover_hz 786151 1500
} -result {}

test loop-columns-by-name {columns in reverse order} -body {
    expect loop [write_loop reversed.dat {two_pole 1000.0 1e3 1e6} \
        {i2_im i2_re v2_im v2_re i1_im i1_re v1_im v1_re frequency}] \
        pm_deg 51.9002 0.05 crossover_hz 786151 1500
} -result {}

# unity crossings at 10^3.6 (falling), 10^4.5 (rising) and 10^5.667 Hz (falling)
set decibels {2 40 4 -10 5 10 7 -20 9 -40}

test loop-worst-first {three crossings, smallest margin at the first} -body {
    expect loop [write_loop worst-first.dat [list bode $decibels \
        {2 -30 3.4 -150 3.8 -150 4.3 -100 4.7 -100 5.4 -120 5.9 -120 9 -170}]] \
        pm_deg 30 0.01 crossover_hz [expr {10 ** 3.6}] 1
} -result {}

test loop-worst-last {three crossings, smallest margin at the last} -body {
    expect loop [write_loop worst-last.dat [list bode $decibels \
        {2 -30 3.4 -125 3.8 -125 4.3 -100 4.7 -100 5.4 -145 5.9 -145 9 -170}]] \
        pm_deg 35 0.01 crossover_hz [expr {10 ** (17.0 / 3)}] 100
} -result {}

test loop-worst-rising {three crossings, smallest margin where the gain rises again} -body {
    expect loop [write_loop worst-rising.dat [list bode $decibels \
        {2 -30 3.4 -125 3.8 -125 4.3 -160 4.7 -160 5.4 -145 5.9 -145 9 -170}]] \
        pm_deg 20 0.01 crossover_hz [expr {10 ** 4.5}] 10
} -result {}

test loop-refused {positive feedback, no gain at the start, no crossover} -body {
    list [refuse loop [write_loop positive.dat {two_pole -1000.0 1e3 1e6}]] \
        [refuse loop [write_loop small.dat {two_pole 0.5 1e3 1e6}]] \
        [refuse loop [write_loop endless.dat {two_pole 1e9 1e3 1e12}]]
} -result {refused refused refused}

test loop-garbled {missing or broken input} -body {
    garbled loop [write_loop garbled.dat {two_pole 1000.0 1e3 1e6}] i2_im
} -result {absent refused misspelt refused missing refused word refused infinite refused short refused few refused empty refused}

test loop-ngspice-deck {ngspice run of the loaded two-pole loop in tian_loop.sp} -body {
    set dir [file join $scratch ngspice]
    file mkdir $dir
    file copy -force [file join $cases tian_loop.sp] $dir
    set previous [pwd]
    cd $dir
    try {
        exec ngspice -b tian_loop.sp >& ngspice.log
    } finally {
        cd $previous
    }

    # element values of the deck, with ro || co and ri || ci merged at the closed node
    set rp [expr {20e3 * 20e3 / (20e3 + 20e3)}]
    set a0 [expr {1e-3 * 100e3 * 1e-3 * $rp}]
    set p1 [expr {1.0 / (2.0 * $pi * 100e3 * 1.5915494e-9)}]
    set p2 [expr {1.0 / (2.0 * $pi * $rp * (5e-12 + 10.9154943e-12))}]
    lassign [two_pole_margin $a0 $p1 $p2] margin crossover
    expect loop [file join $dir loop.dat] pm_deg $margin 0.05 crossover_hz $crossover [expr {0.002 * $crossover}]
} -result {}

# step
test step-ring-first {30 mV dip below 1.17 V, largest ringing excursion first and above} -body {
    # the step starts at 4.9904 us, where the load has risen 2% of its swing, so the lead-in
    # mean over 2.9904 to 4.9904 us is 1.199904 V
    expect step [file join $cases step_ring_first.dat] undershoot_mv 29.904 0.01 settle_mv 12 0.01
} -result {}

test step-ring-last {30 mV dip below 1.17 V, largest ringing excursion last and deeper than the dip} -body {
    expect step [file join $cases step_ring_last.dat] undershoot_mv 29.904 0.01 settle_mv 40 0.01
} -result {}

test step-early-dip {200 mV dip inside the first fifth of a 1 us load edge} -body {
    expect step [file join $cases step_early_dip.dat] undershoot_mv 200 0.5 settle_mv 3 0.01
} -result {}

test step-refused {falling step, short lead-in, short record} -body {
    set path [file join $cases step_ring_first.dat]
    list [refuse step [spill falling.dat [string map {1.00000000e-05 2.00000000e-03 2.00000000e-03 1.00000000e-05} [slurp $path]]]] \
        [refuse step [spill lead-in.dat [keep_rows $path {$t >= 3.5e-6}]]] \
        [refuse step [spill short.dat [keep_rows $path {$t <= 40e-6}]]]
} -result {refused refused refused}

test step-garbled {missing or broken input} -body {
    garbled step [file join $cases step_ring_first.dat] iload
} -result {absent refused misspelt refused missing refused word refused infinite refused short refused few refused empty refused}

# startup
proc write_startup {name shape {enable {expr {min(1.8, max(0.0, 1.8 * ($t - 10.0)))}}}} {
    set lines [list "time vout en"]
    for {set n 0} {$n <= 1000} {incr n} {
        set t [expr {$n * 0.1}]
        lappend lines [format "%.10e %.10e %.10e" [expr {$t * 1e-6}] \
            [apply [list t $shape] $t] [apply [list t $enable] $t]]
    }
    spill $name [join $lines \n]\n
}

test startup-first-order {5 us rise after en at 10.5 us, 2% reached after 5 ln 50 us} -body {
    expect startup [write_startup first-order.dat {expr {$t <= 10.5 ? 0.0 : 1.2 * (1.0 - exp(-($t - 10.5) / 5.0))}}] \
        settle_us 19.5601 0.01
} -result {}

test startup-ring-late {large overshoot, then a small late dip out of the band} -body {
    expect startup [file join $cases startup_ring_late.dat] settle_us 10.9 0.001
} -result {}

test startup-ring-early {large overshoot, then a dip that stays in the band} -body {
    expect startup [file join $cases startup_ring_early.dat] settle_us 2.1 0.001
} -result {}

test startup-inside {output already in the band at enable} -body {
    expect startup [write_startup inside.dat {expr {1.2}}] settle_us 0 0
} -result {}

test startup-refused {still ringing at the end, en never asserted, en high throughout} -body {
    set first_order {expr {$t <= 10.5 ? 0.0 : 1.2 * (1.0 - exp(-($t - 10.5) / 5.0))}}
    list [refuse startup [write_startup ringing.dat {expr {1.2 + 0.1 * sin($::pi * ($t - 10.5))}}]] \
        [refuse startup [write_startup low.dat $first_order {expr {0.0}}]] \
        [refuse startup [write_startup high.dat $first_order {expr {1.8}}]]
} -result {refused refused refused}

test startup-garbled {missing or broken input} -body {
    garbled startup [file join $cases startup_ring_late.dat] en
} -result {absent refused misspelt refused missing refused word refused infinite refused short refused few refused empty refused}

# a power-up record whose count starts at the end of the input ramp, 20 us after en
proc write_ramp_end {name} {
    set lines [list "time vout en start"]
    for {set n 0} {$n <= 1000} {incr n} {
        set t [expr {$n * 0.1}]
        set vout [expr {$t <= 30.5 ? 0.0 : 1.2 * (1.0 - exp(-($t - 30.5) / 5.0))}]
        set en [expr {min(1.8, max(0.0, 1.8 * ($t - 10.0)))}]
        set start [expr {min(1.8, max(0.0, 1.8 * ($t - 30.0)))}]
        lappend lines [format "%.10e %.10e %.10e %.10e" [expr {$t * 1e-6}] $vout $en $start]
    }
    spill $name [join $lines \n]\n
}

test startup-reference {the same record counted from start and from en, 20 us apart} -body {
    set path [write_ramp_end ramp-end.dat]
    list [string trim [lindex [run startup $path start] 1]] [string trim [lindex [run startup $path] 1]]
} -result {{settle_us = 19.5601} {settle_us = 39.5601}}

test startup-reference-refused {absent reference column, a column given to another measurement} -body {
    set path [write_ramp_end ramp-end.dat]
    lassign [run startup $path finish] status out err
    lassign [run step [file join $cases step_ring_first.dat] start] status2 out2 err2
    list $status [expr {$out eq ""}] $status2 [expr {$out2 eq ""}]
} -result {1 1 1 1}

# dropout
proc write_dropout {name shape {start 1.6} {stop 1.1}} {
    set lines [list "vin vout"]
    for {set n 0} {$n <= 500} {incr n} {
        set vin [expr {$start + ($stop - $start) * $n / 500.0}]
        lappend lines [format "%.10e %.10e" $vin [apply [list vin $shape] $vin]]
    }
    spill $name [join $lines \n]\n
}

test dropout-clamp {1.2 V held until VIN less 50 mV falls below it} -body {
    # VOUT is 1.2 V at 1.6 V and falls 1% to 1.188 V where VIN is 1.238 V
    expect dropout [write_dropout clamp.dat {expr {min(1.2, $vin - 0.05)}}] dropout_mv 50 0.01
} -result {}

test dropout-rising-sweep {the same record with VIN swept up} -body {
    expect dropout [write_dropout rising.dat {expr {min(1.2, $vin - 0.05)}} 1.1 1.6] dropout_mv 50 0.01
} -result {}

test dropout-reference {the reference is VOUT at the highest VIN, not 1.2 V} -body {
    # 1.21 V at 1.6 V; 1% below is 1.1979 V, reached at VIN = 1.1979 + 0.1 V
    expect dropout [write_dropout slope.dat {expr {min(1.21, $vin - 0.1)}}] dropout_mv 100 0.01
} -result {}

test dropout-refused {no drop within the sweep, output never up} -body {
    list [refuse dropout [write_dropout flat.dat {expr {1.2}}]] \
        [refuse dropout [write_dropout down.dat {expr {0.0}}]]
} -result {refused refused}

test dropout-garbled {missing or broken input} -body {
    garbled dropout [write_dropout good.dat {expr {min(1.2, $vin - 0.05)}}] vout
} -result {absent refused misspelt refused missing refused word refused infinite refused short refused few refused empty refused}

# load regulation
proc write_regulation {name rout {low 10e-6} {high 2e-3}} {
    set lines [list "time vout iload"]
    for {set n 0} {$n <= 650} {incr n} {
        set t [expr {$n * 0.1e-6}]
        set i [expr {$t < 20e-6 ? $low : ($t < 21e-6 ? $low + ($high - $low) * ($t - 20e-6) / 1e-6 : $high)}]
        lappend lines [format "%.10e %.10e %.10e" $t [expr {1.2 - $rout * $i}] $i]
    }
    spill $name [join $lines \n]\n
}

test regulation-known {2 ohm: 3.98 mV from 10 uA to 2 mA} -body {
    expect regulation [write_regulation two.dat 2.0] rout_ohm 2.0 0.001
} -result {}

test regulation-sign {output rising with load reads negative} -body {
    expect regulation [write_regulation rising.dat -1.5] rout_ohm -1.5 0.001
} -result {}

test regulation-refused {load falling instead of rising} -body {
    refuse regulation [write_regulation falling.dat 2.0 2e-3 10e-6]
} -result {refused}

test regulation-garbled {missing or broken input} -body {
    garbled regulation [write_regulation good.dat 2.0] iload
} -result {absent refused misspelt refused missing refused word refused infinite refused short refused few refused empty refused}

cleanupTests
file delete -force $scratch
