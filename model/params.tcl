package require Tcl 8.6

namespace eval params {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc params::fail {message} {
    return -code error "params: $message"
}

# the "name = value" lines that a block bench prints; every name asked for must be there, once
proc params::read_figures {path names} {
    variable number
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)\s*$} $line - name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![regexp $number $value] || abs(double($value)) > 1.0e300} {
            fail "$path: $name is not a finite number: $value"
        }
        if {[dict exists $found $name]} {
            fail "$path: $name is printed twice"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$path: no value for $name"
        }
    }
    return $found
}

proc params::positive {figures names} {
    foreach name $names {
        if {[dict get $figures $name] <= 0.0} {
            fail "$name is [dict get $figures $name], not positive"
        }
    }
}

# a table's points must run one way, or the model's interpolation folds over
proc params::falling {figures names} {
    set previous ""
    foreach name $names {
        set value [dict get $figures $name]
        if {$previous ne "" && $value >= [dict get $figures $previous]} {
            fail "$name ($value) is not below $previous ([dict get $figures $previous])"
        }
        set previous $name
    }
}

proc params::rising {figures names} {
    falling $figures [lreverse $names]
}

# model parameters from the drive, amp, drop and div benches, at the supply vdd
proc params::model {drive amp drop div vdd} {
    set d [read_figures $drive {vi_12u vi_200u vi_2m vg_12u vg_200u vg_2m itail_2m cout cdrive}]
    set a [read_figures $amp {isink isource gm vos_low vos_mid vos_high shift_low shift_mid shift_high
        ccouple cnode}]
    set d [dict merge $d [read_figures $drop {drop_12u drop_200u drop_2m}]]
    set r [read_figures $div {beta rdiv}]

    falling $d {vi_12u vi_200u vi_2m}
    falling $d {vg_12u vg_200u vg_2m}
    rising $d {drop_12u drop_200u drop_2m}
    rising $a {shift_low shift_mid shift_high}
    positive $d {itail_2m cout cdrive drop_12u}
    positive $a {shift_low}
    positive $a {isource gm ccouple cnode}
    positive $r {beta rdiv}
    if {[dict get $a isink] >= 0.0} {
        fail "isink is [dict get $a isink], the amplifier does not sink"
    }

    set p [dict create]
    dict set p BETA [dict get $r beta]
    dict set p R_DIV [dict get $r rdiv]
    foreach {suffix point} {LOW 12u MID 200u HIGH 2m} {
        dict set p VSG_$suffix [expr {$vdd - [dict get $d vg_$point]}]
        dict set p VI_$suffix [dict get $d vi_$point]
        dict set p VG_$suffix [dict get $d vg_$point]
        dict set p DROP_$suffix [dict get $d drop_$point]
    }

    dict set p GM [dict get $a gm]
    foreach suffix {LOW MID HIGH} {
        dict set p VOS_$suffix [dict get $a vos_[string tolower $suffix]]
    }
    dict set p I_TAIL [expr {0.5 * ([dict get $a isource] - [dict get $a isink])}]
    dict set p TAIL_RATIO [expr {[dict get $d itail_2m] / 2.0e-3}]

    dict set p C_OUT [dict get $d cout]
    dict set p C_NODE [expr {[dict get $a cnode] + [dict get $d cdrive]}]
    dict set p C_COUPLE [dict get $a ccouple]
    foreach suffix {LOW MID HIGH} {
        dict set p SHIFT_$suffix [dict get $a shift_[string tolower $suffix]]
    }
    return $p
}

# the 5 mA range's tables, from the drive and drop benches run with RANGE high, beside the
# drive bench of the 2 mA range; the pass current is that of both segments on one gate
proc params::wide {drive wide_drive wide_drop vdd} {
    set narrow [read_figures $drive {vg_12u}]
    set d [read_figures $wide_drive {vi_12u vi_200u vi_5m vg_12u vg_200u vg_5m itail_5m tlink}]
    set d [dict merge $d [read_figures $wide_drop {drop_12u drop_200u drop_5m}]]

    falling $d {vi_12u vi_200u vi_5m}
    falling $d {vg_12u vg_200u vg_5m}
    rising $d {drop_12u drop_200u drop_5m}
    positive $d {drop_12u itail_5m tlink}

    # two segments pass 12 uA at a smaller source-gate voltage than one
    if {[dict get $d vg_12u] <= [dict get $narrow vg_12u]} {
        fail "the gate at 12 uA is [dict get $d vg_12u] V with RANGE high and\
            [dict get $narrow vg_12u] V with RANGE low; the second segment does not conduct"
    }

    set p [dict create]
    foreach {suffix point current} {LOW 12u 12.0e-6 MID 200u 200.0e-6 HIGH 5m 5.0e-3} {
        dict set p WIDE_I_$suffix $current
        dict set p WIDE_VSG_$suffix [expr {$vdd - [dict get $d vg_$point]}]
        dict set p WIDE_VI_$suffix [dict get $d vi_$point]
        dict set p WIDE_VG_$suffix [dict get $d vg_$point]
        dict set p WIDE_DROP_$suffix [dict get $d drop_$point]
    }
    dict set p WIDE_TAIL_RATIO [expr {[dict get $d itail_5m] / 5.0e-3}]
    dict set p T_LINK [dict get $d tlink]
    return $p
}

# node I's levels and the taps' share at 12 uA, 200 uA and 2 mA, for the amp bench, and the
# taps at 5 mA with RANGE high; both segments' buffer taps have the first one's ratio
proc params::amp_levels {drive wide_drive} {
    set d [read_figures $drive {vi_12u vi_200u vi_2m itail_2m}]
    set tail_wide [dict get [read_figures $wide_drive itail_5m] itail_5m]
    if {$tail_wide <= 0.0} {
        fail "itail_5m is $tail_wide, not positive"
    }
    set ratio [expr {[dict get $d itail_2m] / 2.0e-3}]
    return [list \
        vi_low [dict get $d vi_12u] vi_mid [dict get $d vi_200u] vi_high [dict get $d vi_2m] \
        tap_low [expr {$ratio * 12.0e-6}] tap_mid [expr {$ratio * 200.0e-6}] \
        tap_high [expr {$ratio * 2.0e-3}] buffer_wide [expr {$ratio * 5.0e-3}] tail_wide $tail_wide]
}

# node I at the edge of dropout, for the drop bench: vi_dropout at 2 mA, vi_dropout_5m at 5 mA
# with RANGE high
proc params::dropout_level {amp {name vi_dropout}} {
    set level [dict get [read_figures $amp $name] $name]
    if {$level < 0.0} {
        fail "$name is $level V, below ground"
    }
    return $level
}

# parameter list for ldo_model, as a macro the benches put in its #( )
proc params::write_header {path parameters comment} {
    set lines [list "// $comment" "`define LDO_PARAMETERS \\"]
    set names [dict keys $parameters]
    foreach name $names {
        set tail [expr {$name eq [lindex $names end] ? "" : ", \\"}]
        lappend lines [format "    .%s(%.6g)%s" $name [dict get $parameters $name] $tail]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
