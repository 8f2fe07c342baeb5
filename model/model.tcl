package require Tcl 8.6

# the model bench: block benches at this corner, the model's parameters from them,
# the model in Icarus, and the transistor load step beside it

set root [pwd]
source [file join $root model params.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the model bench runs under signoff"
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
cd $dir

# the kit bins its devices by nf, which needs ngspice's HSPICE mode
set channel [open .spiceinit w]
puts $channel "set ngbehavior=hsa"
close $channel

# a deck made of the corner's header, the cells at this corner, and the body of a bench;
# the body's own includes and supply parameter give way to the header's
proc deck {name body {extra {}}} {
    global env root
    set channel [open $body r]
    set lines [split [read $channel] \n]
    close $channel
    set text [list "* $name at $env(SIGNOFF_CORNER)" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root cells ldo.spice]" \
        ".include [file join $root benches sources.spice]"]
    lappend text {*}$extra
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s} $line] || [regexp {^\.param\s+vdd\s*=} $line]} {
            continue
        }
        lappend text $line
    }
    set channel [open $name.sp w]
    puts $channel [join $text \n]
    close $channel
}

# ngspice exits 0 after most errors, so its log is read as well
proc simulate {name} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        fail "$name: ngspice failed: $message (see $name.log)"
    }
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line] || [regexp {^\s*meas\s.*failed!?\s*$} $line]} {
            fail "$name: $line (see $name.log)"
        }
    }
}

proc measure {kind path} {
    global root
    if {[catch {exec tclsh [file join $root benches measure.tcl] $kind $path 2>@1} output]} {
        fail "measure $kind $path: $output"
    }
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line - name value]} {
            fail "measure $kind $path: unexpected line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# block benches
deck drive [file join $root model drive.sp]
simulate drive
deck div [file join $root model div.sp]
simulate div
if {[catch {params::amp_levels drive.log} levels]} {
    fail $levels
}
set extra {}
foreach {name value} $levels {
    lappend extra [format ".param %s=%.9g" $name $value]
}
deck amp [file join $root model amp.sp] $extra
simulate amp
if {[catch {params::dropout_level amp.log} level]} {
    fail $level
}
deck drop [file join $root model drop.sp] [list [format ".param vi_dropout=%.9g" $level]]
simulate drop

if {[catch {params::model drive.log amp.log drop.log div.log $vdd} parameters]} {
    fail $parameters
}
params::write_header ldo_params.svh $parameters \
    "parameters of ldo_model at $env(SIGNOFF_CORNER), written by model/params.tcl from the block benches of the model bench"

# the model
set sources [list [file join $root model ldo.sv] [file join $root model run.sv]]
if {[catch {exec iverilog -g2012 -I $dir -o ldo_run {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n ldo_run +vdd=$vdd > ldo_run.log 2>@1} message]} {
    fail "vvp: $message (see ldo_run.log)"
}

# the transistor load step, the step bench's own deck
deck step [file join $root benches step.sp]
simulate step

set model [measure step model_step.dat]
set transistors [measure step step.dat]
set model_undershoot [dict get $model undershoot_mv]
set transistor_undershoot [dict get $transistors undershoot_mv]
if {$transistor_undershoot <= 0.0} {
    fail "the transistor undershoot is $transistor_undershoot mV, no dip to compare with"
}

figure undershoot_error_pct [expr {100.0 * abs($model_undershoot - $transistor_undershoot) / $transistor_undershoot}]
figure undershoot_mv $model_undershoot
figure transistor_undershoot_mv $transistor_undershoot
figure dropout_mv [dict get [measure dropout model_dropout.dat] dropout_mv]
figure rout_ohm [dict get [measure regulation model_step.dat] rout_ohm]
figure startup_us [dict get [measure startup model_startup.dat] settle_us]
