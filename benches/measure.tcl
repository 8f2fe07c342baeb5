package require Tcl 8.6

proc fail {message} {
    puts stderr "measure: $message"
    exit 1
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# wrdata reader
proc read_columns {path names} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set text [read $channel]
    close $channel

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set header {}
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $header] == 0} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path:$lineno: [llength $fields] fields where the header has [llength $header]"
        }
        set row {}
        foreach field $fields {
            if {![regexp $number $field] || abs(double($field)) > 1.7976931348623157e308} {
                fail "$path:$lineno: not a finite number: $field"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $header] == 0} {
        fail "$path: empty file"
    }
    if {[llength $rows] < 2} {
        fail "$path: too few data rows ([llength $rows]), at least 2 are needed"
    }

    set columns {}
    foreach name $names {
        set indices [lsearch -all -exact $header $name]
        if {[llength $indices] == 0} {
            fail "$path: no column '$name' in header: $header"
        }
        if {[llength $indices] > 1} {
            fail "$path: column '$name' appears [llength $indices] times"
        }
        set column {}
        foreach row $rows {
            lappend column [lindex $row $indices]
        }
        lappend columns $column
    }
    return $columns
}

proc check_scale {path name values strict} {
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $previous || ($strict && $value == $previous)} {
            fail "$path: $name is not increasing at $value"
        }
        set previous $value
    }
}

# piecewise-linear helpers
proc value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set t1 [lindex $times [expr {$k + 1}]]
        if {$t1 >= $t} {
            set t0 [lindex $times $k]
            set v0 [lindex $values $k]
            set v1 [lindex $values [expr {$k + 1}]]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# samples of [start, stop] with interpolated end points
proc window {times values start stop} {
    set points [list $start [value_at $times $values $start]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend points $t $v
        }
    }
    lappend points $stop [value_at $times $values $stop]
    return $points
}

proc window_mean {times values start stop} {
    set area 0.0
    set points [window $times $values $start $stop]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($stop - $start)}]
}

proc window_values {times values start stop} {
    set result {}
    foreach {t v} [window $times $values $start $stop] {
        lappend result $v
    }
    return $result
}

# first upward crossing of level, or empty
proc rising_edge {times values level} {
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set v0 [lindex $values $k]
        set v1 [lindex $values [expr {$k + 1}]]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times $k]
            set t1 [lindex $times [expr {$k + 1}]]
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return ""
}

# loop gain
proc measure_loop {path} {
    lassign [read_columns $path {frequency v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im}] \
        frequencies v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
    check_scale $path frequency $frequencies 1
    if {[lindex $frequencies 0] <= 0} {
        fail "$path: frequency must be positive"
    }

    # With Tv = -(1+v1)/v1 and Ti = -i2/(1+i2), T = (Tv Ti - 1)/(Tv + Ti + 2) reduces to
    # (v1 - i2)/(1 + i2 - v1). The reduced form is used because 1+i2 keeps few digits at high
    # loop gain. i1 and v2 are not needed but are still required, so an incomplete record is refused.
    set magnitudes {}
    set phases {}
    foreach f $frequencies vr $v1_re vi $v1_im ir $i2_re ii $i2_im {
        set nr [expr {$vr - $ir}]
        set ni [expr {$vi - $ii}]
        set dr [expr {1.0 + $ir - $vr}]
        set di [expr {$ii - $vi}]
        set d2 [expr {$dr * $dr + $di * $di}]
        if {$d2 == 0.0 || ($nr == 0.0 && $ni == 0.0)} {
            fail "$path: loop gain is zero or infinite at $f Hz"
        }
        set tr [expr {($nr * $dr + $ni * $di) / $d2}]
        set ti [expr {($ni * $dr - $nr * $di) / $d2}]
        lappend magnitudes [expr {hypot($tr, $ti)}]
        set raw [expr {atan2($ti, $tr) * 180.0 / acos(-1)}]
        if {[llength $phases] == 0} {
            lappend phases $raw
        } else {
            set previous [lindex $phases end]
            set step [expr {$raw - $previous}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            lappend phases [expr {$previous + $step}]
        }
    }

    set first [lindex $magnitudes 0]
    if {$first <= 1.0} {
        fail "$path: |T| = [format %.4g $first] at the first frequency, no crossover to find"
    }
    if {abs([lindex $phases 0]) >= 90.0} {
        fail "$path: phase of T is [format %.1f [lindex $phases 0]] deg at the first frequency, not a negative-feedback loop"
    }

    # every unity crossing, rising or falling, is a candidate
    set best {}
    set last [expr {[llength $frequencies] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set m0 [lindex $magnitudes $k]
        set m1 [lindex $magnitudes [expr {$k + 1}]]
        if {($m0 >= 1.0) == ($m1 >= 1.0)} {
            continue
        }
        set u [expr {log($m0) / (log($m0) - log($m1))}]
        set f0 [lindex $frequencies $k]
        set f1 [lindex $frequencies [expr {$k + 1}]]
        set crossover [expr {exp(log($f0) + $u * (log($f1) - log($f0)))}]
        set p0 [lindex $phases $k]
        set p1 [lindex $phases [expr {$k + 1}]]
        set margin [expr {180.0 + $p0 + $u * ($p1 - $p0)}]
        if {[llength $best] == 0 || $margin < [lindex $best 0]} {
            set best [list $margin $crossover]
        }
    }
    if {[llength $best] == 0} {
        fail "$path: |T| stays above 1 up to [format %.4g [lindex $frequencies end]] Hz"
    }
    figure pm_deg [lindex $best 0]
    figure crossover_hz [lindex $best 1]
}

# load step
proc measure_step {path} {
    lassign [read_columns $path {time vout iload}] times vout iload
    check_scale $path time $times 0
    set start [lindex $times 0]
    set end [lindex $times end]

    set low [lindex $iload 0]
    set high [tcl::mathfunc::max {*}$iload]
    # the step starts where the load leaves its first value, not at the edge midpoint,
    # because the output dips within the first tenth of a 1 us edge at light-load bias
    set t0 [rising_edge $times $iload [expr {$low + 0.02 * ($high - $low)}]]
    if {$t0 eq ""} {
        fail "$path: iload never rises above its first value [format %.4g $low] A"
    }
    if {$t0 - 2e-6 < $start - 1e-12} {
        fail "$path: less than 2 us of record before the step at [format %.4g $t0] s"
    }
    if {$end < $t0 + 40e-6 - 1e-12} {
        fail "$path: record ends [format %.4g [expr {$end - $t0}]] s after the step, 40 us are needed"
    }

    set before [window_mean $times $vout [expr {$t0 - 2e-6}] $t0]
    set lowest [tcl::mathfunc::min {*}[window_values $times $vout $t0 [expr {$t0 + 10e-6}]]]
    set final [window_mean $times $vout [expr {$end - 2e-6}] $end]
    set worst 0.0
    foreach v [window_values $times $vout [expr {$t0 + 10e-6}] $end] {
        set worst [expr {max($worst, abs($v - $final))}]
    }
    figure undershoot_mv [expr {1000.0 * ($before - $lowest)}]
    figure settle_mv [expr {1000.0 * $worst}]
}

# enable start-up, counted from the rise of en or of another reference column
proc measure_startup {path {reference en}} {
    lassign [read_columns $path [list time vout $reference]] times vout en
    check_scale $path time $times 0
    set start [lindex $times 0]
    set end [lindex $times end]

    set asserted [lindex $en end]
    if {$asserted <= 0.0} {
        fail "$path: $reference ends at [format %.4g $asserted] V, never asserted"
    }
    set t_en [rising_edge $times $en [expr {0.5 * $asserted}]]
    if {$t_en eq ""} {
        fail "$path: $reference never rises through half of its final value"
    }
    if {$end - 2e-6 < $start - 1e-12} {
        fail "$path: record is shorter than 2 us"
    }

    set final [window_mean $times $vout [expr {$end - 2e-6}] $end]
    if {$final <= 0.0} {
        fail "$path: vout ends at [format %.4g $final] V, the output never came up"
    }
    set band [expr {0.02 * $final}]
    if {abs([lindex $vout end] - $final) > $band} {
        fail "$path: vout is outside the 2% band at the end of the record, settling undecided"
    }

    set settle 0.0
    for {set k [expr {[llength $times] - 2}]} {$k >= 0} {incr k -1} {
        set v0 [lindex $vout $k]
        if {abs($v0 - $final) <= $band} {
            continue
        }
        set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
        set v1 [lindex $vout [expr {$k + 1}]]
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k + 1}]]
        set exit [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
        set settle [expr {max(0.0, $exit - $t_en)}]
        break
    }
    figure settle_us [expr {1e6 * $settle}]
}

# dropout: VIN swept down at a fixed load; the drop is read where VOUT has fallen 1%
# below its value at the highest VIN
proc measure_dropout {path} {
    lassign [read_columns $path {vin vout}] vin vout
    set top [lsearch -exact $vin [tcl::mathfunc::max {*}$vin]]
    set reference [lindex $vout $top]
    if {$reference <= 0.0} {
        fail "$path: vout is [format %.4g $reference] V at the highest vin, the output is not up"
    }
    set level [expr {0.99 * $reference}]

    # walk down from the highest vin
    set order [lsort -real -decreasing -indices $vin]
    set previous [lindex $order 0]
    foreach k [lrange $order 1 end] {
        set v1 [lindex $vout $k]
        if {$v1 < $level} {
            set v0 [lindex $vout $previous]
            set u [expr {($level - $v0) / ($v1 - $v0)}]
            set at [expr {[lindex $vin $previous] + $u * ([lindex $vin $k] - [lindex $vin $previous])}]
            figure dropout_mv [expr {1000.0 * ($at - $level)}]
            return
        }
        set previous $k
    }
    fail "$path: vout stays within 1% down to vin = [format %.4g [tcl::mathfunc::min {*}$vin]] V"
}

# load regulation across the step: the output before the step against the end of the record
proc measure_regulation {path} {
    lassign [read_columns $path {time vout iload}] times vout iload
    check_scale $path time $times 0
    set end [lindex $times end]
    set low [lindex $iload 0]
    set high [lindex $iload end]
    if {$high - $low <= 0.0} {
        fail "$path: iload ends at [format %.4g $high] A, not above its first value"
    }
    set t0 [rising_edge $times $iload [expr {$low + 0.02 * ($high - $low)}]]
    if {$t0 eq "" || $t0 - 2e-6 < [lindex $times 0] - 1e-12} {
        fail "$path: no 2 us of record at the first load"
    }
    set before [window_mean $times $vout [expr {$t0 - 2e-6}] $t0]
    set after [window_mean $times $vout [expr {$end - 2e-6}] $end]
    figure rout_ohm [expr {($before - $after) / ($high - $low)}]
}

# only startup takes a third argument, the column whose rise starts the count
set usage "usage: tclsh measure.tcl loop|step|dropout|regulation FILE, or startup FILE ?COLUMN?"
if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail $usage
}
lassign $argv kind path
if {[llength $argv] == 3 && $kind ne "startup"} {
    fail $usage
}
switch -- $kind {
    loop    { measure_loop $path }
    step    { measure_step $path }
    startup { measure_startup $path {*}[lrange $argv 2 end] }
    dropout { measure_dropout $path }
    regulation { measure_regulation $path }
    default { fail "unknown measurement '$kind', expected loop, step, startup, dropout or regulation" }
}
