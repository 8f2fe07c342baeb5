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
# the body's own includes and supply parameter give way to the header's, and overrides
# (name value ...) replace the values of the body's own parameters
proc deck {name body {extra {}} {overrides {}}} {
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
        if {[regexp {^\.include\s} $line]} {
            continue
        }
        if {[regexp {^\.param\s} $line]} {
            regsub {\mvdd\s*=\s*\S+} $line {} line
            foreach {parameter value} $overrides {
                if {[regsub "\\m$parameter\\s*=\\s*\\S+" $line "$parameter=$value" line]} {
                    dict unset overrides $parameter
                }
            }
            if {[regexp {^\.param\s*$} $line]} {
                continue
            }
        }
        lappend text $line
    }
    if {[dict size $overrides] > 0} {
        fail "$name: [file tail $body] has no parameter [join [dict keys $overrides] {, }]"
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

# block benches, the drive and drop benches once in each range
deck drive [file join $root model drive.sp]
simulate drive
deck drive_wide [file join $root model drive.sp] {} {range 1}
simulate drive_wide
deck div [file join $root model div.sp]
simulate div
if {[catch {params::amp_levels drive.log drive_wide.log} levels]} {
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
if {[catch {params::dropout_level amp.log vi_dropout_5m} level]} {
    fail $level
}
deck drop_wide [file join $root model drop.sp] [list [format ".param vi_dropout=%.9g" $level]] {range 1}
simulate drop_wide

if {[catch {params::model drive.log amp.log drop.log div.log $vdd} parameters]} {
    fail $parameters
}
if {[catch {params::wide drive.log drive_wide.log drop_wide.log $vdd} tables]} {
    fail $tables
}
set parameters [dict merge $parameters $tables]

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

# the transistor load steps: the step bench from 10 uA and from 200 uA, the loadstep
# bench's release at its 1 us edge, and its step to 5 mA with RANGE high
deck step [file join $root benches step.sp]
simulate step
file rename -force step.dat step_low.dat
deck step_200u [file join $root benches step.sp] {} {ilow 200u}
simulate step_200u
file rename -force step.dat step_200u.dat
deck loadstep [file join $root benches loadstep.sp] {} {edge 1u}
simulate loadstep
deck loadstep_5ma [file join $root benches loadstep.sp] {} {range 1 high 5m edge 2.5u}
simulate loadstep_5ma

proc error_pct {model transistors what} {
    if {$transistors <= 0.0} {
        fail "the transistors' $what is $transistors mV, nothing to compare with"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

set model_undershoot [dict get [measure step model_step.dat] undershoot_mv]
set transistor_undershoot [dict get [measure step step_low.dat] undershoot_mv]
set model_step [dict get [measure step model_step_200u.dat] undershoot_mv]
set transistor_step [dict get [measure step step_200u.dat] undershoot_mv]
if {[catch {params::read_figures ldo_run.log release_overshoot_mv} figures]} {
    fail $figures
}
set model_release [dict get $figures release_overshoot_mv]
if {[catch {params::read_figures loadstep.log release_overshoot_mv} figures]} {
    fail $figures
}
set transistor_release [dict get $figures release_overshoot_mv]
if {[catch {params::read_figures ldo_run.log undershoot_5ma_mv} figures]} {
    fail $figures
}
set model_step_5ma [dict get $figures undershoot_5ma_mv]
if {[catch {params::read_figures loadstep_5ma.log undershoot_mv} figures]} {
    fail $figures
}
set transistor_step_5ma [dict get $figures undershoot_mv]

figure undershoot_error_pct [error_pct $model_undershoot $transistor_undershoot undershoot]
figure undershoot_mv $model_undershoot
figure transistor_undershoot_mv $transistor_undershoot
figure step_200u_error_pct [error_pct $model_step $transistor_step "undershoot from 200 uA"]
figure step_200u_undershoot_mv $model_step
figure transistor_step_200u_undershoot_mv $transistor_step
figure release_error_pct [error_pct $model_release $transistor_release "release overshoot"]
figure release_overshoot_mv $model_release
figure transistor_release_overshoot_mv $transistor_release
figure undershoot_5ma_error_pct [error_pct $model_step_5ma $transistor_step_5ma "undershoot to 5 mA"]
figure undershoot_5ma_mv $model_step_5ma
figure transistor_undershoot_5ma_mv $transistor_step_5ma
figure dropout_mv [dict get [measure dropout model_dropout.dat] dropout_mv]
figure rout_ohm [dict get [measure regulation model_step.dat] rout_ohm]
figure startup_us [dict get [measure startup model_startup.dat] settle_us]
