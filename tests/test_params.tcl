package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] model params.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] params-test-[pid]]
file mkdir $scratch
configure {*}$argv

source [file join $here helpers.tcl]

# bench logs as ngspice prints them, with meas lines and noise around the figures
proc log {figures} {
    set lines {"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "vi_12u              =  9.9e-01"}
    foreach {name value} $figures {
        lappend lines "$name = $value"
    }
    lappend lines "Note: Simulation executed from .control section"
    join $lines \n
}

set drive {vi_12u 1.2 vi_200u 1.0 vi_2m 0.8 vg_12u 1.3 vg_200u 1.1 vg_2m 0.95 itail_2m 8e-06
    cout 1e-10 cdrive 2e-13}
set drop {drop_12u 1e-04 drop_200u 3e-03 drop_2m 3e-02}
set amp {isink -1.2e-06 isource 1.4e-06 gm 1.5e-05 vos_low 2e-03 vos_mid 1e-03 vos_high 5e-04
    shift_low 0.61 shift_mid 0.655 shift_high 0.73 ccouple 3e-12 cnode 3.5e-12}
set div {beta 0.5 rdiv 3e+05}

proc model {drive amp div {drop {}}} {
    if {$drop eq ""} {
        set drop $::drop
    }
    params::model [spill drive.log [log $drive]] [spill amp.log [log $amp]] [spill drop.log [log $drop]] \
        [spill div.log [log $div]] 1.8
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [expr {[string match "params: *" $message] ? "refused" : "crashed: $message"}]
    }
    return accepted
}

test params-known {parameters from known bench figures} -body {
    set p [model $drive $amp $div]
    set problems {}
    foreach {name want} {VSG_LOW 0.5 VSG_MID 0.7 VSG_HIGH 0.85 VI_MID 1.0 VG_HIGH 0.95
            DROP_HIGH 0.03 BETA 0.5 R_DIV 3e5 GM 1.5e-5 VOS_LOW 2e-3 VOS_HIGH 5e-4
            I_TAIL 1.3e-6 TAIL_RATIO 4e-3 C_OUT 1e-10 C_NODE 3.7e-12 C_COUPLE 3e-12
            SHIFT_LOW 0.61 SHIFT_MID 0.655 SHIFT_HIGH 0.73} {
        if {abs([dict get $p $name] - $want) > 1e-9 * abs($want)} {
            lappend problems "$name = [dict get $p $name], expected $want"
        }
    }
    set problems
} -result {}

test params-tail-from-both-sides {tail is the mean of sink and source, not their sum} -body {
    set p [model $drive [dict replace $amp isink -1e-06 isource 3e-06] $div]
    expr {abs([dict get $p I_TAIL] - 2e-6) < 1e-15}
} -result 1

test params-table-order {node I, gate and drop tables out of order, in either place} -body {
    list [outcome {model [dict replace $drive vi_12u 0.9] $amp $div}] \
        [outcome {model [dict replace $drive vi_2m 1.1] $amp $div}] \
        [outcome {model [dict replace $drive vg_200u 1.4] $amp $div}] \
        [outcome {model $drive $amp $div [dict replace $drop drop_12u 0.05]}] \
        [outcome {model $drive $amp $div [dict replace $drop drop_2m 1e-3]}]
} -result {refused refused refused refused refused}

test params-shift {buffer level shift missing, garbled, out of order or not positive} -body {
    list [outcome {model $drive [dict remove $amp shift_mid] $div}] \
        [outcome {model $drive [dict replace $amp shift_high 0.73V] $div}] \
        [outcome {model $drive [dict replace $amp shift_low 0.7] $div}] \
        [outcome {model $drive [dict replace $amp shift_high 0.64] $div}] \
        [outcome {model $drive [dict replace $amp shift_low -0.1] $div}]
} -result {refused refused refused refused refused}

test params-signs {no sink, a negative capacitance, a zero transconductance} -body {
    list [outcome {model $drive [dict replace $amp isink 1e-06] $div}] \
        [outcome {model [dict replace $drive cout -1e-10] $amp $div}] \
        [outcome {model $drive [dict replace $amp gm 0] $div}]
} -result {refused refused refused}

test params-garbled {missing, repeated or broken figures, and a missing log} -body {
    list [outcome {model $drive $amp $div [dict remove $drop drop_2m]}] \
        [outcome {model $drive $amp [concat $div beta 0.5]}] \
        [outcome {model $drive [dict replace $amp gm 1.5e-05x] $div}] \
        [outcome {model $drive [dict replace $amp gm nan] $div}] \
        [outcome {model $drive [dict replace $amp gm 1e999] $div}] \
        [outcome {params::model [file join $::scratch absent.log] \
            [spill amp.log [log $amp]] [spill drop.log [log $drop]] [spill div.log [log $div]] 1.8}]
} -result {refused refused refused refused refused refused}

# the 5 mA range: the drive and drop benches with RANGE high
set wide_drive {vi_12u 1.22 vi_200u 1.03 vi_5m 0.75 vg_12u 1.33 vg_200u 1.15 vg_5m 0.92
    itail_5m 1.25e-05 tlink 3e-05}
set wide_drop {drop_12u 5e-05 drop_200u 2e-03 drop_5m 6e-02}

proc wide {{wide_drive {}} {wide_drop {}}} {
    if {$wide_drive eq ""} {
        set wide_drive $::wide_drive
    }
    if {$wide_drop eq ""} {
        set wide_drop $::wide_drop
    }
    params::wide [spill drive.log [log $::drive]] [spill drive_wide.log [log $wide_drive]] \
        [spill drop_wide.log [log $wide_drop]] 1.8
}

test params-wide-known {5 mA tables from known bench figures} -body {
    set p [wide]
    set problems {}
    foreach {name want} {WIDE_I_LOW 12e-6 WIDE_I_MID 200e-6 WIDE_I_HIGH 5e-3 WIDE_VSG_LOW 0.47
            WIDE_VSG_MID 0.65 WIDE_VSG_HIGH 0.88 WIDE_VI_LOW 1.22 WIDE_VI_MID 1.03 WIDE_VI_HIGH 0.75
            WIDE_VG_LOW 1.33 WIDE_VG_MID 1.15 WIDE_VG_HIGH 0.92 WIDE_DROP_LOW 5e-5 WIDE_DROP_MID 2e-3
            WIDE_DROP_HIGH 6e-2 WIDE_TAIL_RATIO 2.5e-3 T_LINK 3e-5} {
        if {abs([dict get $p $name] - $want) > 1e-9 * abs($want)} {
            lappend problems "$name = [dict get $p $name], expected $want"
        }
    }
    list [llength [dict keys $p]] $problems
} -result {17 {}}

test params-wide-missing {every 5 mA figure missing, in turn} -body {
    set outcomes {}
    foreach name [dict keys $::wide_drive] {
        lappend outcomes [outcome {wide [dict remove $::wide_drive $name]}]
    }
    foreach name [dict keys $::wide_drop] {
        lappend outcomes [outcome {wide {} [dict remove $::wide_drop $name]}]
    }
    lsort -unique $outcomes
} -result refused

test params-wide-garbled {every 5 mA figure garbled, in turn} -body {
    set outcomes {}
    foreach name [dict keys $::wide_drive] {
        lappend outcomes [outcome {wide [dict replace $::wide_drive $name [dict get $::wide_drive $name]V]}]
        lappend outcomes [outcome {wide [dict replace $::wide_drive $name nan]}]
    }
    foreach name [dict keys $::wide_drop] {
        lappend outcomes [outcome {wide {} [dict replace $::wide_drop $name 1.0.1]}]
        lappend outcomes [outcome {wide {} [dict replace $::wide_drop $name inf]}]
    }
    lsort -unique $outcomes
} -result refused

test params-wide-refused {5 mA figures out of order, not positive, or read with one segment} -body {
    list [outcome {wide [dict replace $::wide_drive vi_200u 1.3]}] \
        [outcome {wide [dict replace $::wide_drive vg_200u 0.9]}] \
        [outcome {wide {} [dict replace $::wide_drop drop_5m 1e-3]}] \
        [outcome {wide {} [dict replace $::wide_drop drop_12u 0]}] \
        [outcome {wide [dict replace $::wide_drive itail_5m -1.25e-05]}] \
        [outcome {wide [dict replace $::wide_drive tlink 0]}] \
        [outcome {wide [dict replace $::wide_drive vg_12u 1.3]}] \
        [outcome {params::wide [spill drive.log [log $::drive]] [file join $::scratch absent.log] \
            [spill drop_wide.log [log $::wide_drop]] 1.8}]
} -result {refused refused refused refused refused refused refused refused}

test params-amp-levels {node I's levels and the taps for the amp bench, in both ranges} -body {
    set levels [params::amp_levels [spill drive.log [log $::drive]] [spill drive_wide.log [log $::wide_drive]]]
    set problems {}
    foreach {name want} {vi_low 1.2 vi_mid 1.0 vi_high 0.8 tap_low 4.8e-8 tap_mid 8e-7 tap_high 8e-6
            buffer_wide 2e-5 tail_wide 1.25e-5} {
        if {abs([dict get $levels $name] - $want) > 1e-9 * abs($want)} {
            lappend problems "$name = [dict get $levels $name], expected $want"
        }
    }
    list [llength $levels] $problems
} -result {16 {}}

test params-amp-levels-refused {the 5 mA tail tap missing, garbled or not positive} -body {
    set narrow [spill drive.log [log $::drive]]
    list [outcome {params::amp_levels $narrow [spill drive_wide.log [log [dict remove $::wide_drive itail_5m]]]}] \
        [outcome {params::amp_levels $narrow [spill drive_wide.log [log [dict replace $::wide_drive itail_5m 1e-5A]]]}] \
        [outcome {params::amp_levels $narrow [spill drive_wide.log [log [dict replace $::wide_drive itail_5m 0]]]}] \
        [outcome {params::amp_levels [spill drive.log [log [dict remove $::drive itail_2m]]] \
            [spill drive_wide.log [log $::wide_drive]]}]
} -result {refused refused refused refused}

test params-dropout-level {node I for the drop bench, refused below ground or missing} -body {
    list [params::dropout_level [spill amp.log [log {vi_dropout 0.07}]]] \
        [outcome {params::dropout_level [spill amp.log [log {vi_dropout -0.07}]]}] \
        [outcome {params::dropout_level [spill amp.log [log {vi_drop 0.07}]]}]
} -result {0.07 refused refused}

test params-dropout-level-5ma {node I for the drop bench at 5 mA, beside the 2 mA level} -body {
    set levels [spill amp.log [log {vi_dropout 0.07 vi_dropout_5m 0.09}]]
    list [params::dropout_level $levels] [params::dropout_level $levels vi_dropout_5m] \
        [outcome {params::dropout_level [spill amp.log [log {vi_dropout 0.07}]] vi_dropout_5m}] \
        [outcome {params::dropout_level [spill amp.log [log {vi_dropout_5m 0.09x}]] vi_dropout_5m}] \
        [outcome {params::dropout_level [spill amp.log [log {vi_dropout_5m -0.01}]] vi_dropout_5m}]
} -result {0.07 0.09 refused refused refused}

test params-header {the macro lists every parameter once, and the last without a comma} -body {
    set path [file join $::scratch ldo_params.svh]
    params::write_header $path [dict create BETA 0.5 R_DIV 300000.0] "test"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result "// test\n`define LDO_PARAMETERS \\\n    .BETA(0.5), \\\n    .R_DIV(300000)\n"

cleanupTests
file delete -force $scratch
