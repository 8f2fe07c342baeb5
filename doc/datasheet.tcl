package require Tcl 8.6
package require csv
package require json
package require sha256

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set output [expr {[llength $argv] ? [lindex $argv 0] : "doc/datasheet.rst"}]

# configurations and the run of each, in table order
set configs {
    ldo      signoff/ldo.toml      build/signoff/ldo
    ldo_core signoff/ldo_core.toml build/signoff/ldo_core
}

# model rows beside the transistor figure that each repeats; the transistor rows of that
# figure get a model column where the condition is the same
set model_rows {
    model_undershoot      step.undershoot_mv
    model_dropout         line.dropout_mv
    model_load_regulation load.load_reg_mv_ma
    model_startup         startup.settle_us
    model_release_overshoot loadstep.release_overshoot_mv
}

# rows whose bench does not resolve the event, printed without their figures
set withdrawn {
    load_edge_undershoot "The loadstep bench's 20 ns maximum time step does not resolve a 100 ns edge and reads the dip too shallow."
}

# main characteristics in both ranges: a line's 2 mA rows and 5 mA rows of signoff/ldo.toml;
# a side of several rows shows the figure nearest its limit
set range_lines {
    "Quiescent current, no load"               iq                   iq_5ma
    "Output at 1.6 V input and full load"      dropout              dropout_5ma
    "Phase margin, 10 uA to full load"         {phase_margin phase_margin_supply} phase_margin_5ma
    "Undershoot of the rated load step"        undershoot           undershoot_5ma
    "Settling after the rated load step"       settling             settling_5ma
    "PSRR at 1 kHz"                            psrr_1k              psrr_1k_5ma
    "PSRR at 100 kHz"                          psrr_100k            psrr_100k_5ma
    "Start-up from EN to within 2%"            startup              startup_5ma
    "Output, no load to full load"             {regulation_light regulation_corners regulation_typical} regulation_5ma
    "Current from VIN into a fault, lowest"    short_current_min    short_current_min_5ma
    "Current from VIN into a fault, highest"   short_current_max    short_current_max_5ma
    "Output peak after a fault is removed"     short_release_peak   short_release_peak_5ma
}

# toml, the subset that signoff's configurations use
proc toml_value {path number text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text - string]} {
        return $string
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^[\[\{].*[\]\}]$} $text]} {
        return $text
    }
    fail "$path:$number: cannot read the value $text"
}

proc read_toml {path} {
    set tables {}
    set table ""
    set number 0
    set include ""
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line - kind]} {
            if {$table ne ""} {
                lappend tables $table
            }
            set table [dict create kind $kind]
            continue
        }
        if {[regexp {^\[([a-z_.]+)\]$} $line]} {
            if {$table ne ""} {
                lappend tables $table
            }
            set table ""
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line - key value]} {
            fail "$path:$number: cannot read the line: $line"
        }
        set value [toml_value $path $number $value]
        if {$table ne ""} {
            dict set table $key $value
        } elseif {$key eq "include"} {
            set include $value
        }
    }
    if {$table ne ""} {
        lappend tables $table
    }
    if {$include ne ""} {
        set tables [concat [read_toml $include] $tables]
    }
    return $tables
}

# signoff's tables
proc read_table {path} {
    set rows {}
    set header {}
    set number 0
    foreach line [split [string trim [slurp $path]] \n] {
        incr number
        if {![regexp {^\|(.*)\|$} [string trim $line] - inner]} {
            fail "$path:$number: not a table line: $line"
        }
        set cells {}
        foreach cell [split $inner |] {
            lappend cells [string trim $cell]
        }
        if {$header eq ""} {
            set header $cells
            foreach column {Row Limit Unit Status} {
                if {$column ni $header} {
                    fail "$path: no column $column in the header"
                }
            }
            continue
        }
        if {[regexp {^[-|\s]+$} $inner]} {
            continue
        }
        if {[llength $cells] != [llength $header]} {
            fail "$path:$number: [llength $cells] cells where the header has [llength $header]"
        }
        set row {}
        foreach column $header cell $cells {
            dict set row $column $cell
        }
        set about [dict get $row Row]
        if {[dict exists $rows $about]} {
            fail "$path:$number: row '$about' appears twice"
        }
        dict set rows $about $row
    }
    if {$header eq ""} {
        fail "$path: empty table"
    }
    return $rows
}

proc read_values {path} {
    set lines [split [string trim [slurp $path]] \n]
    set header [csv::split [lindex $lines 0]]
    set index {}
    foreach column {row where value unit netlist} {
        set position [lsearch -exact $header $column]
        if {$position < 0} {
            fail "$path: no column $column in the header: $header"
        }
        dict set index $column $position
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $header]} {
            fail "$path:$number: cannot read the line: $line"
        }
        set entry {}
        dict for {column position} $index {
            dict set entry $column [lindex $fields $position]
        }
        if {![string is double -strict [dict get $entry value]]} {
            fail "$path:$number: not a number: [dict get $entry value]"
        }
        dict lappend values [dict get $entry row] $entry
    }
    return $values
}

proc read_report {path} {
    if {[catch {json::json2dict [slurp $path]} report]} {
        fail "$path: cannot read: $report"
    }
    foreach key {verdict inputs} {
        if {![dict exists $report $key]} {
            fail "$path: no $key"
        }
    }
    return $report
}

# the run must be of the files in the tree; build outputs are redrawn on every run and are skipped
proc check_inputs {run report} {
    dict for {path digest} [dict get $report inputs] {
        set path [file normalize $path]
        if {[string match "[file normalize build]/*" $path]} {
            continue
        }
        if {![file isfile $path]} {
            fail "$run was run on [file tail $path], which is gone; rerun signoff"
        }
        if {[sha2::sha256 -hex -file $path] ne $digest} {
            fail "$run is older than [string range $path [string length [pwd]]+1 end]; rerun signoff"
        }
    }
}

# number formats by unit
proc number {value unit} {
    if {$value != 0 && abs($value) < 1e-3} {
        return "< 0.001"
    }
    set digits [dict create V 4 mV 1 uA 2 nA 1 deg 1 dB 1 us 2 % 3 um2 0 ohm 1 mV/mA 2 mV/V 2]
    if {[dict exists $digits $unit]} {
        return [format %.[dict get $digits $unit]f $value]
    }
    return [format %.4g $value]
}

proc si {text} {
    if {[regexp {^([-0-9.eE+]+)([munp]?)$} $text - mantissa prefix]} {
        return [list $mantissa $prefix]
    }
    return ""
}

proc current_text {value} {
    set parts [si $value]
    if {$parts eq ""} {
        return $value
    }
    lassign $parts mantissa prefix
    if {$mantissa == 0} {
        return "no load"
    }
    return "[format %g $mantissa] [dict get {m mA u uA n nA p pA {} A} $prefix]"
}

proc time_text {value} {
    set parts [si $value]
    if {$parts eq ""} {
        return $value
    }
    lassign $parts mantissa prefix
    return "[format %g $mantissa] [dict get {m ms u us n ns p ps {} s} $prefix]"
}

# settings in reading order, loads first and RANGE last
proc condition_text {condition} {
    set order {iload ilow high istep edge ramp rfault width vdd node_i}
    set settings {}
    foreach setting $condition {
        lassign [split $setting =] name value
        set rank [lsearch -exact $order $name]
        if {$name eq "range"} {
            set rank 99
        } elseif {$rank < 0} {
            set rank 50
        }
        lappend settings [list $rank $name $value]
    }
    set words {}
    foreach setting [lsort -integer -index 0 $settings] {
        lassign $setting rank name value
        switch -- $name {
            iload - high {
                lappend words [current_text $value]
            }
            ilow {
                lappend words "from [current_text $value]"
            }
            istep {
                lappend words "step to [current_text $value]"
            }
            edge {
                lappend words "[time_text $value] edges"
            }
            ramp {
                lappend words "[time_text $value] ramp"
            }
            width {
                lappend words "[time_text $value] wide"
            }
            rfault {
                lappend words "$value Ohm"
            }
            range {
                lappend words [expr {$value != 0 ? "RANGE high" : "RANGE low"}]
            }
            vdd {
                lappend words "VIN $value V"
            }
            node_i {
                lappend words "node I at $value V"
            }
            default {
                lappend words "$name $value"
            }
        }
    }
    return [join $words ", "]
}

# signoff's Where column: the corner, its settings and a mismatch sample
proc place_text {where {leave {}}} {
    set words [split $where]
    set sample ""
    if {[regexp { sample ([0-9]+)$} $where - number]} {
        set sample "sample $number"
        set words [lrange $words 0 end-2]
    }
    set settings {}
    foreach setting [lrange $words 1 end] {
        if {[lindex [split $setting =] 0] ni $leave} {
            lappend settings $setting
        }
    }
    set parts [list [lindex $words 0]]
    foreach part [list [condition_text $settings] $sample] {
        if {$part ne ""} {
            lappend parts $part
        }
    }
    return [join $parts ", "]
}

proc status_text {status} {
    set stretch [string match "*(stretch)" $status]
    switch -glob -- $status {
        "not measured*" { return "not measured" }
        "met*"          { return [expr {$stretch ? "goal met" : "met"}] }
        "missed*"       { return [expr {$stretch ? "goal missed" : "**unmet**"}] }
        "measured*"     { return "reported" }
    }
    fail "unknown status '$status'"
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# runs, rows and corners
set rows {}
set corners {}
set runs {}
foreach {config path run} $configs {
    set table [read_table $run/spec/table.md]
    set values [read_values $run/spec/values.csv]
    set report [read_report $run/report.json]
    check_inputs $run $report

    set core_netlist [lindex [split [slurp $run/netlists/ldo_core.spice] \n] 0]
    set extracted [string match "*extracted*" $core_netlist]
    if {$config eq "ldo"} {
        set netlist_source [expr {$extracted ? "extracted core" : "schematic"}]
    } else {
        set netlist_source [expr {$extracted ? "extracted core alone" : "core schematic"}]
    }
    dict set runs $config [dict create path $path run $run report $report \
        time [file mtime $run/report.json] source $netlist_source]

    foreach entry [read_toml $path] {
        set kind [dict get $entry kind]
        if {$kind eq "corner"} {
            set name [dict get $entry name]
            if {$name ni $corners} {
                lappend corners $name
                set corner_table($name) $entry
            }
            continue
        }
        if {$kind ne "spec"} {
            continue
        }
        foreach key {name figure about} {
            if {![dict exists $entry $key]} {
                fail "$path: a \[\[spec\]\] row has no $key"
            }
        }
        set about [dict get $entry about]
        if {![dict exists $table $about]} {
            fail "$run/spec/table.md has no row '$about'; rerun signoff run $path"
        }
        set name [dict get $entry name]
        set figure [dict get $entry figure]
        if {[string match model.* $figure]} {
            set source model
        } elseif {[string match *.area_um2 $figure]} {
            set source "drawn layout"
        } else {
            set source $netlist_source
        }
        set row [dict merge $entry [dict get $table $about]]
        dict set row config $config
        dict set row source $source
        dict set row values [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        if {[dict get $row values] eq {} && ![string match "not measured*" [dict get $row Status]]} {
            fail "$run/spec/values.csv has no value of $name, which table.md reports as [dict get $row Status]"
        }
        dict set rows $config:$name $row
    }
}
foreach name {tt ss_cold ff_hot sf_cold fs_hot} {
    if {$name ni $corners} {
        fail "no corner $name in the configurations"
    }
}

# lines of the characteristics: a row's values by condition, over the locked corners
proc lines_of {row} {
    set conditions {}
    foreach entry [dict get $row values] {
        set where [dict get $entry where]
        if {[string match *.area_um2 [dict get $row figure]]} {
            dict lappend conditions $where [list tt [dict get $entry value]]
            continue
        }
        set words [split $where]
        set corner [lindex $words 0]
        if {$corner ni $::corners} {
            continue
        }
        regsub { sample [0-9]+$} [join [lrange $words 1 end]] {} condition
        dict lappend conditions $condition [list $corner [dict get $entry value]]
    }
    if {[dict size $conditions] == 0 && [dict get $row values] ne {}} {
        fail "[dict get $row name] has no value at the corners [join $::corners {, }]"
    }
    return $conditions
}

set model_of {}
foreach {model figure} $model_rows {
    set found 0
    dict for {key row} $rows {
        if {[dict get $row figure] eq $figure} {
            dict lappend model_of $key $model
            set found 1
        }
    }
    if {!$found} {
        puts stderr "datasheet: no row prints $figure, so $model has no transistor row beside it"
    }
}

proc model_value {key condition} {
    if {![dict exists $::model_of $key]} {
        return ""
    }
    foreach model [dict get $::model_of $key] {
        if {![dict exists $::rows ldo:$model]} {
            return "not measured"
        }
        set lines [lines_of [dict get $::rows ldo:$model]]
        if {[dict exists $lines $condition]} {
            set typical {}
            foreach pair [dict get $lines $condition] {
                lassign $pair corner value
                if {$corner eq "tt"} {
                    lappend typical $value
                }
            }
            if {$typical ne {}} {
                return [number [mean $typical] [dict get $::rows ldo:$model Unit]]
            }
        }
    }
    return "not measured"
}

# a side of the range summary: its worst figure, where, and the verdict over its rows
proc limit_text {row} {
    set limit [dict get $row Limit]
    if {$limit eq "no limit"} {
        return $limit
    }
    return "$limit [dict get $row Unit]"
}

proc margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {$margins eq {}} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc range_cell {line names} {
    set limits {}
    set worst ""
    set closest 0.0
    set verdicts {}
    foreach name $names {
        if {![dict exists $::rows ldo:$name]} {
            fail "signoff/ldo.toml has no row $name for the summary line '$line'"
        }
        set row [dict get $::rows ldo:$name]
        lappend limits [limit_text $row]
        set verdict [status_text [dict get $row Status]]
        lappend verdicts $verdict
        if {$verdict eq "not measured"} {
            continue
        }
        set value [dict get $row Worst]
        if {![string is double -strict $value]} {
            fail "row $name: its worst figure '$value' is not a number"
        }
        set distance [margin $row $value]
        if {$worst eq "" || $distance < $closest} {
            set worst $row
            set closest $distance
        }
    }
    set limits [lsort -unique $limits]
    if {[llength $limits] > 1} {
        fail "the summary line '$line' joins rows of different limits: [join $limits {; }]"
    }
    if {$worst eq ""} {
        return [list [lindex $limits 0] "not measured"]
    }
    foreach verdict {**unmet** "goal missed" "not measured" "goal met" met reported} {
        if {$verdict in $verdicts} {
            break
        }
    }
    set unit [dict get $worst Unit]
    set place [place_text [dict get $worst Where] range]
    return [list [lindex $limits 0] "[number [dict get $worst Worst] $unit] $unit at $place, $verdict"]
}

# the document
set ldo_run [dict get $runs ldo]
set core_run [dict get $runs ldo_core]
set revision [string trim [exec git rev-parse --short HEAD]]
proc run_date {run} {
    clock format [dict get $run time] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC
}

set text {}
proc put {args} {
    lappend ::text [join $args ""]
}

put ".. This file is generated by doc/datasheet.tcl (make datasheet) from the tables of the"
put "   last sign-off run. Edit the generator, not this file."
put ""
put "natron-ldo datasheet"
put "===================="
put ""
put "natron-ldo is a capless 1.2 V low-dropout regulator for SKY130, delivered as hard IP for an always-on domain such as a crystal oscillator and its wake-up logic. It regulates 1.2 V from a 1.6 to 1.95 V input at loads up to 2 mA, or up to 5 mA with RANGE high, from -20 to 85 C, with its 100 pF output capacitor on chip and no external capacitor."
put ""
put "Description"
put "-----------"
put ""
put "The error amplifier (ldo_ea) and the pass device (ldo_pass) form a two-stage Miller loop. Its compensation capacitor Cc (3.6 pF) is driven by an NMOS source follower (ldo_cbuf) that senses VOUT, so Cc carries the feedback current but not the feedforward current. The right-half-plane zero at gm/Cc of a plain Miller loop is therefore replaced by a left-half-plane zero at 1/(Ro Cc), where Ro is the follower's output resistance (Lecture X: RHP Zero, section Actual Implementation of Buffer-Based Zero Cancellation). A PMOS source follower (ldo_drv) drives the wide pass gate, so the amplifier output (node I) stays a small node."
put ""
put "Three replica taps of the pass device feed the driver, the buffer's sink and the amplifier's tail a share of the load current, so each stage is biased for the load that it sees. The feedback divider (ldo_div) is 2:1 in res_high_po and draws 4.5 uA. The bias block (ldo_bias) mirrors IBIAS and decodes EN and RANGE."
put ""
put "RANGE high selects the 5 mA range, in which a second pass segment of the same size (2400 um at L = 0.18 um, 160 fingers) joins the first. Its gate follows the live gate through a link of about 13 MOhm (res_high_po), whose corner with the segment's 4 pF of gate lies near 3 kHz. Both segments therefore share the gate at dc and at 1 kHz, while at the loop's crossover the loop sees one segment's gate and gm, as in the 2 mA range. The segment has its own taps to the buffer's sink (1:250) and the amplifier's tail (1:1000), and three quarters of the first segment's driver tap are switched out in this range, so that node I stays as high at 5 mA as at 2 mA. The driver's standing pull-up gains 12 uA. The segment's current-limit replica joins the first one, the limit's threshold rises 2.2 times, a foldback replica cascoded from VOUT brings a fault's current back down, and while the limit acts a further pull-up lifts the gate. A release detector in ldo_pass ties the segment's gate to the live gate when the live gate rises about 50 mV above it (a load release), so that both segments turn off together, and a rejoin detector, its mirror, puts about 1 MOhm beside the link while the segment's gate stands more than about 50 mV above the live gate (about 4 us with the segment's gate), so that the segment joins within about 15 us of RANGE rising rather than about 80 us. While the limit acts, the segment's gate is held at VIN, so the first segment alone carries a fault and alone must turn off when it is removed. The output capacitor stays 100 pF. Because the driver lifts both gates on a load release, the release at 1.6 V overshoots past its 200 mV limit at the cold corners (pending list, release_overshoot_5ma). There a release from 2 mA in 1 us overshoots further than the release from 5 mA in 2.5 us that the row runs, and the output then falls well below 1.2 V before it settles."
put ""
put "Two circuits act only on large disturbances. The buffer carries a recovery sink: part of its follower is sensed through a diode and a mirror, and once the follower starves, because X sits above its rest level after VOUT has fallen fast, an lvt sink pulls X down with VOUT. The path through Cc then acts both ways. The mirror works against a pull-down that the sense node boosts through a 130 fF capacitor as the follower starves, so the sink trips before VOUT has fallen far. Without the sink and its boost, a fast supply edge or a power-up with EN tied to VIN can set off an oscillation that lasts as long as the input stays high. A 100 ns input edge leaves no ring of several cycles at any load of the supply rows. From 500 uA to 2 mA the output overshoots once and settles within about 1.5 us; at 10 uA it rises to about 1.5 V during the edge, falls back slowly at the light load and dips once, to between 1.05 V and 1.19 V over the corners, before it settles about 7 us after the edge (rows supply_step_lowest and supply_step_highest, and supply_step_lowest_mid_load and supply_step_highest_mid_load at 1 mA to 1.5 mA). A current limit senses a 1:320 replica of the pass device whose drain a cascode holds near VOUT. Once the replica's current passes its threshold, the limit lifts node I, and with it the gate, through a follower, so a short or an overload on VOUT draws 4 to 7 mA from VIN."
put ""
put "Block diagram"
put "-------------"
put ""
put "::"
put ""
foreach line {
    { VREF ──► ┌──────────┐ node I ┌──────────┐ gate ┌───────────┐}
    {          │ ldo_ea   ├───┬───►│ ldo_drv  ├─────►│ ldo_pass  ├──┬──► VOUT}
    {   FB ──► │ pmos pair│   │    │ lvt      │◄─────┤ 2400 um,  │  │}
    {    ▲     │ mirrors  │◄──┼─┐  │ follower │ tap  │ taps,     │  │}
    {    │     └──────────┘   │ │  │          │      │ second    │  │}
    {    │                    │ │  │          │      │ 2400 um   │  │}
    {    │                    │ │  └──────────┘      │ segment,  │  │}
    {    │                    │ │                    │ 100 pF    │  │}
    {    │          Cc 3.6 pF ═ └──── tail taps ─────┤           │  │}
    {    │                    │ X  ┌──────────┐ taps └───────────┘  │}
    {    │                    └────┤ ldo_cbuf │◄────────────────────┤}
    {    │                         │ nmos     │◄── VOUT             │}
    {    │    ┌──────────┐         └──────────┘                     │}
    {    └────┤ ldo_div  │◄─────────────────────────────────────────┘}
    {         └──────────┘}
    { EN, RANGE, IBIAS ──► ldo_bias (bias mirrors, enable, shutdown pull-ups, range decode)}
    {                      SEL ──► ldo_drv (added pull-up, limit threshold, gate pull-up in a fault)}
    {                      SEL ──► ldo_pass (segment gate link, hold, release and rejoin detectors, driver tap)}
} {
    put "   " $line
}
put ""
put "ldo_ea, ldo_cbuf and Cc make up ldo_core, the drawn block. The driver, the pass device with both segments and its output capacitor, the divider and the bias block are schematics."
put ""

put "Ports"
put "-----"
put ""
put ".. list-table::"
put "   :header-rows: 1"
put ""
foreach {port direction level description} {
    Port Direction Level Description
    VIN supply "1.6 to 1.95 V" "Input, and supply of every block"
    VSS ground "0 V" "Ground and substrate"
    VOUT output "1.2 V" "Regulated output, 0 to 2 mA, or 0 to 5 mA with RANGE high, 100 pF on chip"
    EN input "CMOS on VIN" "High enables the regulator, low shuts it down"
    RANGE input "CMOS on VIN" "High selects the 5 mA range by joining the second pass segment. With EN low the segment is off whatever RANGE is"
    VREF input "0.6 V" "Reference, drives a gate only"
    IBIAS input "1 uA into the pin" "Bias current, sunk by an NMOS diode to VSS"
} {
    put "   * - " $port
    put "     - " $direction
    put "     - " $level
    put "     - " $description
}
put ""
put "In shutdown (EN low) the pass gate, the second segment's gate and node I are pulled to VIN, the buffer output is held at VSS and the bias mirrors are off. VOUT then discharges through the divider and the load."
put ""
put "Range change"
put "------------"
put ""
put "SEL is high while EN and RANGE are both high. When RANGE rises, the second segment's gate is released from VIN and comes down through its link and the rejoin detector to within about 70 mV of the live gate in about 15 us (tt, 2 mA, schematic), and the link, with a time constant of about 50 us, closes the rest while the loop takes up the segment's current; the segment carries its full share about 150 us after RANGE or EN rises, and a load above 2 mA should wait that long. Until then the first segment carries the load with three quarters of its driver tap switched out, where the loop has less margin (pending list, phase_margin_joining). When RANGE falls, the link opens and the segment's gate is lifted to VIN by a hold whose gate falls at about 0.19 uA on 1 pF, so its current fades over some microseconds while the first segment takes it up. EN low pulls the segment's gate to VIN at once."
put ""
set changes {}
foreach {name edge} {range_enter_peak "the segment joins" range_exit_peak "it leaves"} {
    if {![dict exists $rows ldo:$name]} {
        fail "signoff/ldo.toml has no row $name"
    }
    set row [dict get $rows ldo:$name]
    set verdict [status_text [dict get $row Status]]
    if {$verdict eq "not measured"} {
        lappend changes "not measured while $edge"
        continue
    }
    set unit [dict get $row Unit]
    set sentence "[number [dict get $row Worst] $unit] $unit while $edge"
    if {$verdict eq "**unmet**"} {
        append sentence " ([place_text [dict get $row Where]]), which misses the limit of [dict get $row Limit] $unit"
    }
    lappend changes $sentence
}
put "In the sign-off run named under Electrical characteristics, with the " [dict get $ldo_run source] \
    ", the largest distance of the output from 1.2 V at 1 mA and 2 mA is " [join $changes ", and "] \
    " (rows range_enter_peak and range_exit_peak)."
put ""

put "Operating conditions"
put "--------------------"
put ""
put ".. list-table::"
put "   :header-rows: 1"
put ""
foreach {parameter minimum typical maximum unit note} {
    Parameter Min Typ Max Unit Notes
    "Input voltage, VIN" 1.6 1.8 1.95 V ""
    "Junction temperature" -20 27 85 C ""
    "Load current, RANGE low" 0 "" 2 mA "The undershoot limit holds for steps from 10 uA; from no load it is larger"
    "Load current, RANGE high" 0 "" 5 mA "The undershoot limit holds for steps from 10 uA at up to 2 mA/us"
    "Load capacitance beside the on-chip 100 pF" "" 20 "" pF "Characterised with 20 pF"
    "Reference, VREF" "" 0.6 "" V "Characterised behind 20 kOhm with 1 pF at the pin"
    "Bias current into IBIAS" "" 1 "" uA "Characterised with 50 MOhm and 0.5 pF across the source"
    "EN high level" "" VIN "" V "Characterised with 10 ns edges through 1 kOhm, and tied to VIN through 1 kOhm"
    "RANGE high level" "" VIN "" V "Characterised tied to VIN through 1 kOhm, and with 10 ns edges through 1 kOhm for the range change"
} {
    put "   * - " $parameter
    put "     - " $minimum
    put "     - " $typical
    put "     - " $maximum
    put "     - " $unit
    put "     - " $note
}
put ""
put "VREF and IBIAS are not generated inside the regulator. The output accuracy below is untrimmed and includes the amplifier's offset but not the error of VREF, which appears at VOUT doubled."
put ""
put "EN may be tied to VIN. A power-up with input ramps from 1 us to 100 us, and input steps between 1.6 V and 1.95 V with edges of 100 ns or 1 us, settle at every corner and load up to 2 mA (rows power_up, supply_step and supply_step_return; power-up at ss_cold and 1.95 V with 1 mA to 1.2 mA, row power_up_mid_load; power-up with no load at tt, -20 C and 1.95 V, row power_up_tt_cold; steps with 100 ns edges at 1 mA to 1.5 mA, row supply_step_mid_load). A 100 ns rising edge first throws the output up by 0.25 V to 0.35 V (row supply_step_highest). A short or an overload on VOUT is held between 3 mA and 10 mA from VIN, and the output returns without overshoot past 1.32 V (short rows)."
put ""
put "RANGE may be tied to VIN together with EN (row power_up_5ma). With RANGE high the current limit's threshold doubles, and a fault is held between 6 mA and 15 mA (rows short_current_min_5ma and short_current_max_5ma). RANGE may change only while the load is at most 2 mA, which the 2 mA range carries. The range rows judge a change in either direction at 1 mA and 2 mA, through which the output must stay within 60 mV of 1.2 V and, from 10 us after the edge, within 12 mV of its settled level."
put ""

# characteristics
put "Electrical characteristics"
put "--------------------------"
put ""
put "The figures come from the whole sign-off run ``signoff run " [dict get $ldo_run path] "`` of " [run_date $ldo_run] \
    " (SIGNOFF " [dict get $ldo_run report verdict] "), and from ``signoff run " [dict get $core_run path] "`` of " [run_date $core_run] \
    " (SIGNOFF " [dict get $core_run report verdict] ") for the amplifier's own gain. The inputs of both runs match the cells and benches of revision " $revision "."
put ""
if {[dict get $ldo_run source] eq "extracted core"} {
    put "Every regulator row runs with the extracted core (ldo_core drawn by ``make layout`` and extracted by Magic) beside the schematic driver, pass device, divider and bias. signoff's own tables call these figures schematic figures, since four of the five cells have no layout."
} else {
    put "Every regulator row of this run comes from the schematics, since the core was not extracted."
}
put "Rows whose source is the model come from the real-number model, and the area comes from the drawn layout."
put "Beyond these five corners, ``make crossings`` ran every row of both ranges at 24 crossing corners on the cells of revision 8b013f9 (the run of 2026-12-26, started 06:24 UTC, extracted core). 17 rows miss there, each on the pending list. The Crossings record gives their worst figures, and it names the 94 runs whose operating point converged only by ngspice's transient fallback, whose figures are not trusted. The recovery sink's pull-down and the divider have changed since, and the crossings were not run again on the present cells."
put ""
put "The main characteristics of both ranges follow. Each cell gives the worst figure of its rows over the five corners and their loads and supplies, where it occurs, and whether the rows meet their limit. Full load is 2 mA with RANGE low and 5 mA with RANGE high. The rated load step rises from 10 uA at 2 mA/us, to 2 mA in 1 us or to 5 mA in 2.5 us. Its settling is read from 10 us after the step, and with RANGE high from 10 us after each edge of the step and its release. With RANGE high the output at 1.6 V and the PSRR rows also hold at 2 mA, and the quiescent current runs at every corner, where the specification's row with RANGE low runs at tt alone."
put ""
put ".. list-table::"
put "   :header-rows: 1"
put "   :widths: 22 18 30 30"
put ""
put "   * - Characteristic"
put "     - Limit"
put "     - 2 mA range (RANGE low)"
put "     - 5 mA range (RANGE high)"
foreach {line low high} $range_lines {
    lassign [range_cell $line $low] low_limit low_text
    lassign [range_cell $line $high] high_limit high_text
    set limit [expr {$low_limit eq $high_limit ? $low_limit : "$low_limit with RANGE low, $high_limit with RANGE high"}]
    put "   * - " $line
    put "     - " $limit
    put "     - " $low_text
    put "     - " $high_text
}
put ""
put "Min and Max are taken over the five corners below, and Typ is the figure at tt. A row without a VIN condition runs at each corner's own supply. The mismatch row gives the lowest, mean and highest of its samples at tt. The Model column gives the model's figure at tt for the same condition. A row that the run did not measure is printed as not measured."
put ""
put ".. list-table::"
put "   :header-rows: 1"
put ""
put "   * - Corner"
put "     - Process"
put "     - VIN (V)"
put "     - Temperature (C)"
put "     - Resistors and capacitors"
foreach name $corners {
    set entry $corner_table($name)
    put "   * - " $name
    put "     - " [dict get $entry process]
    put "     - " [dict get $entry vdd]
    put "     - " [dict get $entry temp]
    put "     - " [expr {[dict exists $entry res] ? "[dict get $entry res]" : "typical"}]
}
put ""
put ".. list-table::"
put "   :header-rows: 1"
put "   :widths: 24 14 8 8 8 6 14 8 12 8"
put ""
foreach column {Parameter Conditions Min Typ Max Unit Limit Model Source Status} {
    put [expr {$column eq "Parameter" ? "   * - " : "     - "}] $column
}
foreach name [dict keys $withdrawn] {
    if {![dict exists $rows ldo:$name]} {
        fail "signoff/ldo.toml has no row $name, whose figures the datasheet withdraws"
    }
    if {[status_text [dict get $rows ldo:$name Status]] ne "reported"} {
        fail "row $name has a limit, so its figures can't be withdrawn"
    }
}
set unmet {}
set previous ""
dict for {key row} $rows {
    set unit [dict get $row Unit]
    set status [status_text [dict get $row Status]]
    set figures_withdrawn [expr {[dict get $row config] eq "ldo" && [dict exists $withdrawn [dict get $row name]]}]
    if {$figures_withdrawn} {
        set status "figures withdrawn"
    }
    if {$status eq "**unmet**"} {
        lappend unmet $row
    }
    set limit [dict get $row Limit]
    if {$limit ne "no limit"} {
        set limit "$limit $unit"
    }
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
    if {$stretch && $limit ne "no limit"} {
        set limit "goal: $limit"
    }
    set lines [lines_of $row]
    if {[dict size $lines] == 0} {
        dict set lines "" {}
    }

    # a goal on the figures of the row before it takes one line
    if {$stretch && !$figures_withdrawn && $previous ne "" && [lines_of $previous] eq $lines && [dict get $row values] ne {}} {
        set all {}
        dict for {condition pairs} $lines {
            foreach pair $pairs {
                lappend all [lindex $pair 1]
            }
        }
        put "   * - " [dict get $row about]
        put "     - as the row above"
        put "     - " [number [tcl::mathfunc::min {*}$all] $unit]
        put "     - "
        put "     - " [number [tcl::mathfunc::max {*}$all] $unit]
        put "     - " $unit
        put "     - " $limit
        put "     - "
        put "     - " [dict get $row source]
        put "     - " $status
        set previous $row
        continue
    }
    set previous $row
    set tt_only [expr {[dict exists $row corners] && [dict get $row corners] eq {["tt"]}}]
    set first 1
    dict for {condition pairs} $lines {
        set all {}
        set typical {}
        foreach pair $pairs {
            lassign $pair corner value
            lappend all $value
            if {$corner eq "tt"} {
                lappend typical $value
            }
        }
        if {$figures_withdrawn} {
            lassign {"" "" ""} low middle high
        } elseif {$all eq {}} {
            lassign {"not measured" "not measured" "not measured"} low middle high
        } elseif {[string match *.area_um2 [dict get $row figure]]} {
            lassign [list "" [number [lindex $all 0] $unit] ""] low middle high
            set condition_words "bounding box of the drawn core"
        } else {
            set low [number [tcl::mathfunc::min {*}$all] $unit]
            set high [number [tcl::mathfunc::max {*}$all] $unit]
            set middle [expr {$typical eq {} ? "not run at tt" : [number [mean $typical] $unit]}]
        }
        if {![string match *.area_um2 [dict get $row figure]]} {
            set condition_words [condition_text $condition]
            if {[dict exists $row samples]} {
                set condition_words [join [list $condition_words "[llength $pairs] mismatch samples"] ", "]
            }
            if {$tt_only} {
                set condition_words [string trimleft "$condition_words, tt only" ", "]
            }
        }
        put "   * - " [expr {$first ? [dict get $row about] : ""}]
        put "     - " $condition_words
        put "     - " $low
        put "     - " $middle
        put "     - " $high
        put "     - " $unit
        put "     - " [expr {$first ? $limit : ""}]
        put "     - " [model_value $key $condition]
        put "     - " [dict get $row source]
        put "     - " [expr {$first ? $status : ""}]
        set first 0
    }
}
put ""
dict for {name reason} $withdrawn {
    put "The figures of the row " [dict get $rows ldo:$name about] " are withdrawn. " $reason
    put ""
}
if {$unmet ne {}} {
    put "These rows miss their limit at one or more corners in this run and stand on the project's pending list, so the regulator is not signed off:"
    put ""
    foreach row $unmet {
        set unit [dict get $row Unit]
        set place [place_text [dict get $row Where]]
        put "- [dict get $row about]: [number [dict get $row Worst] $unit] $unit at $place, where the limit is [dict get $row Limit] $unit."
    }
    put ""
}

# curves
put "Typical curves"
put "--------------"
put ""
put "The curves are drawn by ``make plots``, which runs ``signoff sim signoff/ldo.toml`` on each bench at tt (1.8 V, 27 C) with the extracted core beside the schematic driver, pass device, divider and bias, and then the gnuplot scripts beside the images in doc/. Each plot's title names the revision that it was made at. None of them comes from the model."
put ""
foreach {image caption} {
    loadstep.png "Load step at tt, 1.8 V, extracted core. The loadstep bench steps the load from 10 uA to 2 mA and back in 1 us. Where the title names the step bench instead, the load steps up only."
    loop.png "Loop gain and phase at tt, 1.8 V, extracted core, with the loop broken at the pass gate (loop bench at 10 uA and 2 mA). The phase margin is 180 degrees plus the phase where the gain crosses 0 dB."
    psrr.png "Supply rejection against frequency at tt, 1.8 V, extracted core (psrr bench at 10 uA, 200 uA and 2 mA). The specification's limits hold at 2 mA. At light load the amplifier's tail runs at its standing current, so the rejection at 100 kHz is lower."
    startup.png "Start-up from EN at tt, 1.8 V, extracted core (startup bench at 10 uA and 2 mA). EN rises at 5 us with the supply already up."
    load.png "Output against load at tt, extracted core, from the dc bench run at nine loads from no load to 2 mA at each of 1.6, 1.8 and 1.95 V (the output averaged over the last 10 us of a 40 us transient)."
    supply.png "Input step from 1.6 V to 1.95 V and back with 100 ns edges at tt and 2 mA, extracted core (supply bench). After the rising edge the output overshoots to about 1.46 V and settles within about 0.5 us; after the falling edge it dips to about 0.86 V."
    loadstep_5ma.png "Load step with RANGE high at tt, 1.8 V, extracted core. The loadstep bench steps the load from 10 uA to 5 mA and back with 2.5 us edges, the rated 2 mA/us of the 2 mA range."
    loop_5ma.png "Loop gain and phase with RANGE high at tt, 1.8 V, extracted core, with the loop broken at the gate that both segments share (loop bench at 10 uA and 5 mA)."
    psrr_5ma.png "Supply rejection against frequency with RANGE high at tt, 1.8 V and 5 mA, extracted core (psrr bench). The limits of the 5 mA rows are those of the 2 mA range."
    ldo_core.png "Layout of ldo_core, drawn by layout/ldo_core.tcl and plotted by ``make plot`` from the GDS that signoff writes. The input pair is at the left, the PMOS output mirror with the tail, the NMOS mirrors and the buffer are stacked in the middle, with the recovery sink's coupling capacitor over the buffer and its boosted pull-down below it, and the four Cc tiles are at the right."
} {
    if {![file isfile doc/$image]} {
        fail "doc/$image: no such file; run make plots"
    }
    put ".. figure:: " $image
    put "   :width: 640"
    put ""
    put "   " $caption
    put ""
}

# area
set area_path build/area/area.txt
set blocks {}
set capacitor ""
set whole ""
set number 0
foreach line [split [string trim [slurp $area_path]] \n] {
    incr number
    if {[regexp {^block (\S+) ([0-9.]+) ([0-9.]+) ([0-9.]+)$} $line - name width height area]} {
        dict set blocks $name [list $width $height $area]
    } elseif {[regexp {^capacitor ([0-9]+) ([0-9]+) ([0-9]+) ([0-9.]+)$} $line - columns lines tile picofarad]} {
        set capacitor [list $columns $lines $tile $picofarad]
    } elseif {[regexp {^whole ([0-9.]+) ([0-9.]+) ([0-9.]+)$} $line - width height area]} {
        set whole [list $width $height $area]
    } else {
        fail "$area_path:$number: cannot read the line: $line"
    }
}
foreach name {core pass driver divider bias output_cap} {
    if {![dict exists $blocks $name]} {
        fail "$area_path: no block $name"
    }
}
if {$capacitor eq "" || $whole eq ""} {
    fail "$area_path: no capacitor or whole line"
}
lassign $capacitor columns lines tile picofarad
set core_area [lindex [dict get $blocks core] 2]
if {[dict exists $rows ldo:core_area]} {
    set reported [lindex [dict get $rows ldo:core_area values] 0]
    if {$reported ne "" && abs([dict get $reported value] - $core_area) > 1.0} {
        fail "$area_path: the core measures $core_area um2 there and [dict get $reported value] um2 in the sign-off run"
    }
}

put "Area"
put "----"
put ""
put "The drawn core (ldo_core) measures [number $core_area um2] um2 (row core_area of the sign-off run). The rest of the regulator is not drawn yet, so its area is an estimate. ``make area`` runs layout/area.tcl in Magic, which places the kit's generated devices of each block at the sizes in cells/, each multi-finger device as one row with its own guard ring, beside the drawn core, and prints each block's bounding box. The pass device is drawn as 160 fingers of 15 um at L = 0.18 um next to its three replica taps. The output capacitor is [expr {$columns * $lines}] cap_mim_m3_1 tiles of $tile um in an array of $columns by $lines, about $picofarad pF at the generator's 2 fF/um2 and 0.19 fF/um, since the generator draws no tile larger than 30 um a side. Blocks sit 5 um apart in a row above the capacitor array, whose shape is chosen for the smallest bounding box."
put ""
put ".. list-table::"
put "   :header-rows: 1"
put ""
put "   * - Block"
put "     - Width (um)"
put "     - Height (um)"
put "     - Area (um2)"
set labels {core "ldo_core, drawn" pass "Pass device and replica taps" driver "Driver" divider "Divider and lead capacitor" bias "Bias and enable" output_cap "Output capacitor, 100 pF"}
set total 0.0
foreach name {core pass driver divider bias output_cap} {
    lassign [dict get $blocks $name] width height area
    set total [expr {$total + $area}]
    put "   * - " [dict get $labels $name]
    put "     - " [format %.1f $width]
    put "     - " [format %.1f $height]
    put "     - " [format %.0f $area]
}
lassign $whole width height area
put "   * - Sum of the blocks"
put "     - "
put "     - "
put "     - " [format %.0f $total]
put "   * - Whole regulator, bounding box"
put "     - " [format %.1f $width]
put "     - " [format %.1f $height]
put "     - " [format %.0f $area]
put ""
put "The estimate of the whole regulator is [format %.3f [expr {$area / 1e6}]] mm2, of which the output capacitor takes [format %.0f [expr {100.0 * [lindex [dict get $blocks output_cap] 2] / $area}]]%. It leaves out the wiring between the blocks and any routing channel beyond the 2 um between devices and 5 um between blocks. The MIM capacitor sits between metal3 and metal4, so it could be placed over the pass device and save up to [format %.0f [lindex [dict get $blocks pass] 2]] um2 where the pass device is wired below metal3. The core already uses metal3 and metal4 for its trunks and Cc."
put ""

# views
put "Views"
put "-----"
put ""
put ".. list-table::"
put "   :header-rows: 1"
put ""
put "   * - View"
put "     - Where"
put "     - Use"
foreach {view where use} {
    "SPICE netlist" "cells/ldo.spice and the cells it instantiates"
    "Subcircuit ldo with the ports VIN VSS VOUT EN VREF IBIAS RANGE, in that order. Include every file in cells/ and the kit's models for ngspice 45. The benches in benches/ show the sources and loads that the figures assume."
    "Layout of the core" "build/layout/ldo_core.mag, from ``make layout``"
    "Drawn by layout/ldo_core.tcl from the kit's device generators. signoff writes its GDS (build/extracted/ldo_core.gds through ``make plot`` or ``signoff extract signoff/ldo_core.toml``) and checks it with Magic and KLayout DRC and netgen LVS. No GDS is kept in the repository."
    "Area estimate" "build/area/area.txt, from ``make area``"
    "Bounding boxes of the blocks as placed above, for floor planning."
} {
    put "   * - " $view
    put "     - " $where
    put "     - " $use
}
if {[file isdirectory model]} {
    set model_use "Module ldo_model in model/ldo.sv, with real inputs vin, vref and iload (A), logic en and range and a real output vout, for chip simulation in Icarus Verilog 13 (iverilog -g2012). Its parameters at tt are the macro LDO_PARAMETERS in model/ldo_tt.svh, written by the model bench (make model-params), and C_LOAD adds load capacitance beside the on-chip 100 pF. VOUT is held at ground while EN is low; after EN rises the model waits while node I slews down, then ramps VOUT at the amplifier's slew limit. In regulation it steps VOUT and node I every 1 ns from the pass current and gate tabulated against node I, unity coupling through the buffer and Cc, a further lift of node I as the buffer's level shift shrinks with a falling pass current, and an amplifier current limited by a tanh of its error, and VOUT never exceeds VIN less the tabulated drop. Range high selects a second set of pass, driver and drop tables for the 5 mA range, which by default pass twice the current at every gate voltage. model/ldo_tb.sv is its self-checking testbench (make model-test). The model bench takes the parameters from block benches at each corner, and its figures are the rows whose source is the model."
} else {
    set model_use "A SystemVerilog model of enable, dropout, load regulation and the load step for chip simulation, with a bench that takes its parameters from block benches at the same corner. It is not in this revision, so its rows and the Model column read not measured."
}
put "   * - Real-number model"
put "     - model/"
put "     - " $model_use
put ""
put "``make`` simulates every bench at tt and prints the results table. ``make check`` runs the sign-off on both configurations, ``make plots`` redraws the curves, ``make area`` repeats the area estimate and ``make datasheet`` regenerates this file."

# written whole, so that a failure leaves the last datasheet in place
set temporary $output.new
set channel [open $temporary w]
puts -nonewline $channel [join $text \n]
puts $channel ""
close $channel
file rename -force $temporary $output
