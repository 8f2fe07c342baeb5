# device sizes, named as in the schematic
# w is the total width in um, drawn as n equal fingers; for XCC, n is the number of tiles
set sizes {
    XM1   400  0.25  8
    XM2   400  0.25  8
    XM3A   32  1     4
    XM4A   32  1     4
    XM3B    8  2     4
    XM4B    8  2     4
    XM5A   32  1     4
    XM6A   32  1     4
    XM5B    8  2     4
    XM6B    8  2     4
    XM7    24  3     4
    XM8    24  3     4
    XMT     6  2     1
    XMB     5  0.5   1
    XMSEN  10  1     2
    XMF     1  2     1
    XMR1    2  1     1
    XMR2    2  1     1
    XMS     1  0.15  1
    XMD     1  0.5   1
    XMM     8  0.5   1
    XMK     4  0.35  1
    XMNS 0.42  18    1
    XMND 0.42  8     1
    XMPX  1.4  1     1
    XCN     8  8     1
    XCC    21  21    4
}
foreach {name w l n} $sizes {
    set size($name) [list $w $l $n]
}

# drawing rules, in um
set ring_width 0.34
set margin 0.6
set row_pitch 0.6
set trunk_pitch 0.8
set group_gap 1.5
set device_gap 1.0
set run_gap 0.4

# painting
proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts are painted last, so that no later wire paints over one
set cuts {}

proc cut {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
}

proc via {level x y} {
    set stack {{m1 m2 via1 0.32 0.26} {m2 m3 via2 0.40 0.28} {m3 m4 via3 0.44 0.32}}
    lassign [lindex $stack [expr {$level - 1}]] lower upper layer pad side
    square $lower $x $y $pad
    square $upper $x $y $pad
    set half [expr {$side / 2.0}]
    cut $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# devices from the kit's generators, fingers centred on x y
# With gate contacts on top only, the generator centres the cell on its bounding box, which
# puts the fingers below the cell's origin by half the difference of the two overhangs.
proc device {name model w l nf x y} {
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set contacts [expr {$alternate ? {} : {topc 1 botc 0}}]
    set gate [expr {[string match p* $model] ? 0.32 : 0.275}]
    set shift [expr {$alternate ? 0 : ($gate + 0.165 - 0.13) / 2.0}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 {*}$contacts
    set cell [instance list celldef]
    delete
    getcell $cell child 0 0 parent [um $x] [um [expr {$y + $shift}]]
    identify $name
    set ::device($name) [dict create x $x y $y w $w l $l nf $nf pitch [expr {$l + 0.29}] \
        pad [expr {$w / 2.0 + $gate}] alternate $alternate]
}

proc field {name key} {
    dict get $::device($name) $key
}

proc strip_x {name i} {
    expr {[field $name x] + ($i - [field $name nf] / 2.0) * [field $name pitch]}
}

proc finger_x {name j} {
    expr {[field $name x] + ($j - ([field $name nf] + 1) / 2.0) * [field $name pitch]}
}

proc half_width {nf l} {
    expr {$nf * ($l + 0.29) / 2.0 + 0.145}
}

# alternating gate contacts put odd fingers' contacts below, even ones above
proc pad_side {name j} {
    expr {[field $name alternate] && $j % 2 ? -1 : 1}
}

proc pad_y {name j} {
    expr {[field $name y] + [pad_side $name $j] * [field $name pad]}
}

# group extents, for the rings
proc extent {group x1 y1 x2 y2} {
    if {![info exists ::extent($group)]} {
        set ::extent($group) {1e9 1e9 -1e9 -1e9}
    }
    lassign $::extent($group) a b c d
    set ::extent($group) [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
        [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}

proc enclose {group name} {
    set half [half_width [field $name nf] [field $name l]]
    set x [field $name x]
    set y [field $name y]
    set pad [expr {[field $name pad] + 0.165}]
    set low [expr {[field $name alternate] ? $pad : [field $name w] / 2.0 + 0.13}]
    extent $group [expr {$x - $half}] [expr {$y - $low}] [expr {$x + $half}] [expr {$y + $pad}]
}

# rows: horizontal metal2, each joined to the trunk of its net
proc row {group id net y} {
    set ::row($id) [list $net $y]
    set ::row_x($id) {}
    extent $group 1e9 [expr {$y - 0.16}] -1e9 [expr {$y + 0.16}]
}

proc row_y {id} {
    lindex $::row($id) 1
}

# a row that taps devices of another group is enclosed by that group's ring as well
proc share {group id} {
    set y [row_y $id]
    extent $group 1e9 [expr {$y - 0.16}] -1e9 [expr {$y + 0.16}]
}

proc tap {id x} {
    via 1 $x [row_y $id]
    lappend ::row_x($id) $x
}

# rows below the diffusion are reached down the strip, away from the gate contacts
proc strip {name i id} {
    set x [strip_x $name $i]
    set y [row_y $id]
    set bottom [expr {[field $name y] - [field $name w] / 2.0}]
    set reach [expr {[field $name w] / 2.0 - 0.16}]
    if {$y < $bottom} {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    } elseif {abs($y - [field $name y]) > $reach} {
        error "row $id misses the diffusion of $name"
    }
    tap $id $x
}

proc gate {name j id} {
    set x [finger_x $name $j]
    rect m1 [expr {$x - 0.13}] [pad_y $name $j] [expr {$x + 0.13}] [row_y $id]
    tap $id $x
}

# a finger's gate tied to a strip beside it, for dummies and diodes
proc tie {name j i} {
    set side [pad_side $name $j]
    set edge [expr {[field $name y] + $side * ([field $name w] / 2.0 - 0.2)}]
    set top [expr {[pad_y $name $j] + $side * 0.115}]
    set outer [expr {[strip_x $name $i] + ($i ? 0.115 : -0.115)}]
    rect m1 $outer $edge [finger_x $name $j] $top
}

# gate rows of one device, stacked outwards from its contacts
proc gate_rows {group name nets} {
    set k 0
    foreach net $nets {
        set offset [expr {[field $name pad] + 0.55 + $k * $::row_pitch}]
        row $group $name.top.$net $net [expr {[field $name y] + $offset}]
        if {[field $name alternate]} {
            row $group $name.bottom.$net $net [expr {[field $name y] - $offset}]
        }
        incr k
    }
}

proc gate_row {name j net} {
    expr {[pad_side $name $j] > 0 ? "$name.top.$net" : "$name.bottom.$net"}
}

# two matched devices in one generated row: fingers in pairs that share a drain,
# ordered ABBA, and a dummy finger at each end
proc matched {group model a b x y source drain_a drain_b gate_a gate_b} {
    lassign $::size($a) w l n
    if {$::size($b) ne $::size($a)} {
        error "$a and $b must be drawn alike"
    }
    if {$n % 4} {
        error "$a needs a multiple of 4 fingers"
    }
    set nf [expr {2 * $n + 2}]
    set name $a$b
    device $name $model [expr {double($w) / $n}] $l $nf $x $y
    enclose $group $name

    row $group $name.s $source [expr {$y - $::row_pitch}]
    row $group $name.a $drain_a $y
    row $group $name.b $drain_b [expr {$y + $::row_pitch}]
    gate_rows $group $name [lsort -unique [list $gate_a $gate_b]]

    for {set i 1} {$i < $nf} {incr i 2} {
        strip $name $i $name.s
    }
    strip $name 0 $name.s
    strip $name $nf $name.s
    for {set unit 1} {$unit <= $n} {incr unit} {
        set i [expr {2 * $unit}]
        set first [expr {($unit - 1) % 4 in {0 3}}]
        strip $name $i [expr {$first ? "$name.a" : "$name.b"}]
        foreach j [list $i [expr {$i + 1}]] {
            gate $name $j [gate_row $name $j [expr {$first ? $gate_a : $gate_b}]]
        }
    }
    tie $name 1 0
    tie $name $nf $nf
    return $name
}

# two matched devices that share no net, in the order and with the dummies of matched
# Each run of one device's fingers is a generated cell of its own, so the diffusion breaks where
# the device changes. The sources tap the rows given, and the row is drawn rightwards from x.
# Both end runs belong to a, so both dummies sit on a's source.
proc matched_runs {group model a b x y source_a source_b drain_a drain_b gate_a gate_b} {
    lassign $::size($a) w l n
    if {$::size($b) ne $::size($a)} {
        error "$a and $b must be drawn alike"
    }
    if {$n % 4} {
        error "$a needs a multiple of 4 fingers"
    }
    set name $a$b
    row $group $name.a $drain_a [expr {$y - 2 * $::row_pitch}]
    row $group $name.b $drain_b [expr {$y - 3 * $::row_pitch}]

    set runs [regexp -all -inline {a+|b+} [string repeat abba [expr {$n / 4}]]]
    set k 0
    foreach run $runs {
        incr k
        set side [string index $run 0]
        set fingers [expr {2 * [string length $run]}]
        set lead [expr {$k == 1}]
        set nf [expr {$fingers + $lead + ($k == [llength $runs])}]
        set cell $name$k
        set half [half_width $nf $l]
        device $cell $model [expr {double($w) / $n}] $l $nf [expr {$x + $half}] $y
        enclose $group $cell
        if {$k == 1} {
            gate_rows $group $cell [lsort -unique [list $gate_a $gate_b]]
            set first $cell
        }

        for {set i 0} {$i <= $nf} {incr i} {
            set j [expr {$i - $lead}]
            set source [expr {$j < 0 || $j > $fingers || $j % 2 == 0}]
            strip $cell $i [expr {$source ? [set source_$side] : "$name.$side"}]
        }
        for {set j 1} {$j <= $fingers} {incr j} {
            gate $cell [expr {$j + $lead}] $first.top.[set gate_$side]
        }
        if {$lead} {
            tie $cell 1 0
        }
        if {$k == [llength $runs]} {
            tie $cell $nf $nf
        }
        set x [expr {$x + 2 * $half + $::run_gap}]
    }
}

# a single device: even strips drain, odd strips source
proc single {group model name x y drain source gate} {
    lassign $::size($name) w l n
    device $name $model [expr {double($w) / $n}] $l $n $x $y
    if {[field $name alternate]} {
        error "$name: alternating gate contacts are not wired for single devices"
    }
    enclose $group $name
    for {set i 0} {$i <= $n} {incr i} {
        strip $name $i [expr {$i % 2 ? $source : $drain}]
    }
    for {set j 1} {$j <= $n} {incr j} {
        gate $name $j $gate
    }
}

# tap ring around a group
proc ring {group tap} {
    set contact [dict get {psd psc nsd nsc} $tap]
    set width $::ring_width
    lassign $::extent($group) x1 y1 x2 y2
    set x1 [expr {$x1 - $::margin - $width}]
    set y1 [expr {$y1 - $::margin - $width}]
    set x2 [expr {$x2 + $::margin + $width}]
    set y2 [expr {$y2 + $::margin + $width}]
    foreach layer [list $tap li m1] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
        rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
        rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    }
    set a [expr {($width - 0.17) / 2.0}]
    set b [expr {$width - $a}]
    foreach layer [list $contact mcon] {
        cut $layer [expr {$x1 + $width}] [expr {$y1 + $a}] [expr {$x2 - $width}] [expr {$y1 + $b}]
        cut $layer [expr {$x1 + $width}] [expr {$y2 - $b}] [expr {$x2 - $width}] [expr {$y2 - $a}]
        cut $layer [expr {$x1 + $a}] [expr {$y1 + $width + 0.2}] [expr {$x1 + $b}] [expr {$y2 - $width - 0.2}]
        cut $layer [expr {$x2 - $b}] [expr {$y1 + $width + 0.2}] [expr {$x2 - $a}] [expr {$y2 - $width - 0.2}]
    }
    set ::ring($group) [list $x1 $y1 $x2 $y2]
}

# a ring is tied where a source row crosses its sides
proc ring_tap {group id} {
    lassign $::ring($group) x1 y1 x2 y2
    set half [expr {$::ring_width / 2.0}]
    tap $id [expr {$x1 + $half}]
    tap $id [expr {$x2 - $half}]
}

proc well {group} {
    lassign $::ring($group) x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}

proc ring_edge {group side} {
    lindex $::ring($group) [dict get {left 0 bottom 1 right 2 top 3} $side]
}

load ldo_core -force
box values 0 0 0 0

# input pair, in its own well on the tail
matched pair pfet_01v8 XM1 XM2 0 0 TAPA d1 d2 VREF FB
ring pair nsd
ring_tap pair XM1XM2.s
well pair

# channel A, right of the pair
set x [expr {[ring_edge pair right] + 0.18 + 1.0}]
foreach net {VREF FB TAPA PB d1 d2} {
    set trunk($net) $x
    set x [expr {$x + $trunk_pitch}]
}
set left [expr {$x + 0.7}]

# nmos mirrors: loads above the pair's centre, output mirrors below them
# Each self-cascode is a lower pair on VSS with its upper pair to the right, whose sources tap
# the lower pair's drain rows. The loads are raised 6.5 um, so that the column of mirrors and
# buffer fits within the pair's height.
lassign $size(XM3B) w l n
set half [half_width [expr {2 * $n + 2}] $l]
set x [expr {$left + $ring_width + $margin + $half}]
set x_upper [expr {$x + $half + $device_gap}]
set y 6.5
matched nmos nfet_01v8 XM3B XM4B $x $y VSS s3 s4 d1 d2
matched_runs nmos nfet_01v8 XM3A XM4A $x_upper $y XM3BXM4B.a XM3BXM4B.b d1 d2 d1 d2
lassign $size(XM3A) w l n
lassign $size(XM5A) w5 l5 n5
set y [expr {$y - (double($w) / $n / 2.0 + 0.13 + 0.5 + double($w5) / $n5 / 2.0 + 0.275 \
    + 0.55 + $row_pitch + 0.16)}]
matched nmos nfet_01v8 XM5B XM6B $x $y VSS s5 s6 d1 d2
matched_runs nmos nfet_01v8 XM5A XM6A $x_upper $y XM5BXM6B.a XM5BXM6B.b dp OUT d1 d2
ring nmos psd
ring_tap nmos XM3BXM4B.s
ring_tap nmos XM5BXM6B.s

# pmos output mirror and tail, in one well on VIN
lassign $size(XM7) w l n
lassign $size(XMT) wt lt nt
set low [expr {max(double($w) / $n, double($wt) / $nt) / 2.0 + 0.13}]
set y [expr {[ring_edge nmos top] + $group_gap + 0.18 + $ring_width + $margin + $low}]
set tail_x [expr {$left + $ring_width + $margin + [half_width $nt $lt]}]
set x [expr {$tail_x + [half_width $nt $lt] + $device_gap + [half_width [expr {2 * $n + 2}] $l]}]
matched pmos pfet_01v8 XM7 XM8 $x $y VIN dp OUT dp dp
row pmos tail TAPA $y
row pmos tail_gate PB [expr {[row_y XM7XM8.top.dp] + $row_pitch}]
single pmos pfet_01v8 XMT $tail_x $y tail XM7XM8.s tail_gate
ring pmos nsd
ring_tap pmos XM7XM8.s
well pmos

# compensation buffer: follower halves side by side, sink floor,
# load-tracking mirror and shutdown clamp
set buffer {
    XMR1  TAPB   VSS  TAPB
    XMR2  X      VSS  TAPB
    XMS   X      VSS  ENB
    XMF   X      VSS  NB
    XMB   VIN    X    VOUT
    XMSEN sense  X    VOUT
}
set gates {VOUT NB TAPB ENB}
set pad 0
foreach {name drain source gate} $buffer {
    lassign $size($name) w l n
    set pad [expr {max($pad, double($w) / $n / 2.0 + 0.275)}]
}
set y [expr {[ring_edge nmos bottom] - $group_gap - $ring_width - $margin \
    - ($pad + 0.55 + ([llength $gates] - 1) * $row_pitch + 0.16)}]

# the rows cross the 1 um strips of XMF and XMS, so X and VSS sit close to the centre
row buffer X X [expr {$y + 0.27}]
row buffer VSS VSS [expr {$y - 0.27}]
row buffer TAPB TAPB [expr {$y + 0.8}]
row buffer sense sense [expr {$y + 1.4}]
row buffer pull pull [expr {$y - 0.97}]
row buffer VIN VIN [expr {$y - 2.07}]
set k 0
foreach net $gates {
    row buffer gate.$net $net [expr {$y + $pad + 0.55 + $k * $row_pitch}]
    incr k
}
set x [expr {$left + $ring_width + $margin}]
foreach {name drain source gate} $buffer {
    lassign $size($name) w l n
    set half [half_width $n $l]
    single buffer nfet_01v8 $name [expr {$x + $half}] $y $drain $source gate.$gate
    set x [expr {$x + 2 * $half + $device_gap}]
}
ring buffer psd
ring_tap buffer VSS

# recovery mirror, right of the buffer, side by side in one well on VIN
# Each device is one finger, as in the schematic. In unit fingers of 0.5 or 1 um, XMM falls in
# another model bin, and the sink then misses a 100 ns supply edge at fs_hot and 2 mA.
# The diode's drain is tied to its gate over the contact, and a strap above the output's
# diffusion joins the two gates.
set half_diode [half_width [lindex $size(XMD) 2] [lindex $size(XMD) 1]]
set half_output [half_width [lindex $size(XMM) 2] [lindex $size(XMM) 1]]
set x [expr {[ring_edge buffer right] + $group_gap + 0.18 + $ring_width + $margin + $half_diode}]
set x_output [expr {$x + $half_diode + $device_gap + $half_output}]
foreach {name x} [list XMD $x XMM $x_output] {
    lassign $size($name) w l n
    device $name pfet_01v8_lvt $w $l $n $x $y
    enclose mirror $name
}
foreach id {VIN pull sense} {
    share mirror $id
}
strip XMD 0 VIN
tie XMD 1 1
gate XMD 1 sense
strip XMM 0 pull
strip XMM 1 VIN
set top [pad_y XMM 1]
set x [finger_x XMD 1]
rect m1 [expr {$x - 0.13}] [pad_y XMD 1] [expr {$x + 0.13}] [expr {$top + 0.13}]
rect m1 [expr {$x - 0.13}] [expr {$top - 0.13}] [finger_x XMM 1] [expr {$top + 0.13}]
ring mirror nsd
ring_tap mirror VIN
well mirror

# recovery sink, in a well of its own on X
lassign $size(XMK) w l n
set x [expr {[ring_edge mirror right] + 0.18 + $group_gap + 0.18 + $ring_width + $margin \
    + [half_width $n $l]}]
share sink X
share sink VSS
# its gate row is placed above the buffer's gate rows, which cross the sink to channel B
row sink sink.gate pull [expr {$y + $pad + 0.55 + [llength $gates] * $row_pitch}]
single sink pfet_01v8_lvt XMK $x $y VSS X sink.gate
ring sink nsd
ring_tap sink X
well sink

# sense and pull stay out of channel B: a few femtofarads on either delay the sink's trip
# after a supply edge. sense is one row, and pull joins its two rows over the sink.
set trunk(pull) [field XMK x]

# boosted pull-down, below the buffer: the bias source in a well of its own on VIN, and the diode
# and its mirror onto pull in a ring on VSS, all on one baseline. Rows below the narrow devices are
# reached down their strips; pull joins its trunk, nbp and the supplies run to channel B.
set low_top [expr {min([ring_edge buffer bottom], [ring_edge mirror bottom] - 0.18, \
    [ring_edge sink bottom] - 0.18)}]
lassign $size(XMPX) w l n
set pad [expr {double($w) / $n / 2.0 + 0.275}]
set y [expr {$low_top - 0.18 - $group_gap - $ring_width - $margin - ($pad + 0.55 + 0.16)}]
row boost nbp.drain nbp [expr {$y - 1.05}]
row boost VSS.boost VSS [expr {$y - 0.45}]
row boost pull.boost pull [expr {$y - 1.65}]
row boost gate.nbp nbp [expr {$y + $pad + 0.55}]
lassign $size(XMNS) w l n
row bias VIN.bias VIN [expr {$y - 2.25}]
row bias gate.PB PB [expr {$y + double($w) / $n / 2.0 + 0.32 + 0.55}]
share bias nbp.drain
set x [expr {$left + $ring_width + $margin + [half_width $n $l]}]
single bias pfet_01v8 XMNS $x $y nbp.drain VIN.bias gate.PB
ring bias nsd
ring_tap bias VIN.bias
well bias
set x [expr {[ring_edge bias right] + 0.18 + $group_gap + $ring_width + $margin}]
foreach {name drain source} {XMND nbp.drain VSS.boost XMPX pull.boost VSS.boost} {
    lassign $size($name) w l n
    set half [half_width $n $l]
    single boost nfet_01v8 $name [expr {$x + $half}] $y $drain $source gate.nbp
    set x [expr {$x + 2 * $half + $device_gap}]
}
ring boost psd
ring_tap boost VSS.boost

# channel B, right of the middle column
set x [expr {max([ring_edge pmos right] + 0.18, [ring_edge nmos right], \
    [ring_edge sink right] + 0.18, [ring_edge boost right]) + 1.0}]
foreach net {dp OUT VIN VSS TAPB VOUT NB ENB nbp} {
    set trunk($net) $x
    set x [expr {$x + $trunk_pitch}]
}
set trunk(X) [expr {$x + 0.4}]

# Cc: four tiles in two columns, the left column mirrored so that every tile's bottom-plate
# contact faces outwards and the top plates meet in the middle
# The generator draws that contact 1.2 um to the right of the cap, so the cap sits 0.73 um left
# of the tile's origin and the tile's metal3 reaches w/2 + 0.93 um either side.
lassign $size(XCC) w l n
if {$n != 4} {
    error "Cc is drawn as four tiles"
}
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC1 w $w l $l
set tile [instance list celldef]
delete
set offset 0.73
set plate [expr {$w / 2.0 + 0.93}]
set cap_gap 1.5
set x_left [expr {$trunk(X) + 0.6 + $plate}]
set x_right [expr {$x_left + $w + 2 * $offset + $cap_gap}]
set y_top [expr {($l + $cap_gap) / 2.0}]
set index 1
foreach y [list $y_top [expr {-$y_top}]] {
    foreach {x flip} [list $x_left h $x_right 0] {
        getcell $tile child 0 0 parent [um $x] [um $y] $flip
        identify XCC$index
        incr index
    }
}

# bottom plates: one metal3 plate under all four tiles, joined to the X trunk
set block [expr {$y_top + $l / 2.0 + 0.2}]
rect m3 [expr {$x_left - $plate}] [expr {-$block}] [expr {$x_right + $plate}] $block
rect m3 [expr {$trunk(X) - 0.2}] [expr {-$block}] [expr {$x_left - $plate}] $block
set reach(X) [list [expr {-$block}] $block]

# top plates: metal4 bridges between the tiles, and a strap over the block to the OUT trunk
set middle [expr {$x_left + $offset}]
set right_middle [expr {$x_right - $offset}]
foreach y [list $y_top [expr {-$y_top}]] {
    rect m4 [expr {$x_left + $w / 2.0}] [expr {$y - 1.0}] [expr {$x_right - $w / 2.0}] [expr {$y + 1.0}]
}
foreach x [list $middle $right_middle] {
    rect m4 [expr {$x - 1.0}] [expr {-$y_top + $l / 2.0 - 1.0}] [expr {$x + 1.0}] \
        [expr {$y_top - $l / 2.0 + 1.0}]
}
set strap [expr {$block + 1.5}]
rect m4 [expr {$middle - 0.5}] [expr {$y_top + $l / 2.0 - 1.0}] [expr {$middle + 0.5}] [expr {$strap + 0.5}]
rect m4 $trunk(OUT) [expr {$strap - 0.5}] [expr {$middle + 0.5}] [expr {$strap + 0.5}]
via 3 $trunk(OUT) $strap
set reach(OUT) $strap

# coupling capacitor over the buffer: bottom plate on sense, reached from its row by a via,
# top plate strapped in metal4 over the tile's top edge to the nbp trunk, clear of the
# bottom plate's contact on the right
lassign $size(XCN) w l n
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCN w $w l $l
set cell [instance list celldef]
delete
set x [expr {$left + $ring_width + $margin + $w / 2.0 + 0.93}]
set y [row_y sense]
getcell $cell child 0 0 parent [um $x] [um $y]
identify XCN
rect m3 [expr {$x - $w / 2.0 - 0.93}] [expr {$y - $l / 2.0 - 0.2}] [expr {$x + $w / 2.0 + 0.93}] \
    [expr {$y + $l / 2.0 + 0.2}]
set contact [expr {$x + $w / 2.0}]
via 2 $contact $y
lappend row_x(sense) $contact
set middle [expr {$x - 0.73}]
set strap [expr {$y + $l / 2.0 + 1.5}]
rect m4 [expr {$middle - 0.5}] $y [expr {$middle + 0.5}] [expr {$strap + 0.5}]
rect m4 [expr {$middle - 0.5}] [expr {$strap - 0.5}] $trunk(nbp) [expr {$strap + 0.5}]
via 3 $trunk(nbp) $strap
lappend reach(nbp) $strap

# rows to their trunks, where the net has one
foreach id [array names row] {
    lassign $row($id) net y
    set xs $row_x($id)
    if {[info exists trunk($net)]} {
        lappend xs $trunk($net)
        via 2 $trunk($net) $y
        lappend reach($net) $y
    }
    rect m2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.16}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.16}]
}

# trunks, with the ports run down to pins along the bottom edge
set ports {VIN VSS PB NB ENB VREF FB VOUT TAPB TAPA OUT}
set pin [expr {min([ring_edge pair bottom], [ring_edge bias bottom] - 0.18, \
    [ring_edge boost bottom]) - 0.18 - 1.0}]
foreach port $ports {
    lappend reach($port) $pin
}
foreach net [array names trunk] {
    set x $trunk($net)
    rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$reach($net)] [expr {$x + 0.2}] \
        [tcl::mathfunc::max {*}$reach($net)]
}
set index 1
foreach port $ports {
    set x $trunk($port)
    rect m3 [expr {$x - 0.2}] $pin [expr {$x + 0.2}] [expr {$pin + 0.4}]
    label $port c metal3
    port make $index
    incr index
}

foreach cut $cuts {
    rect {*}$cut
}

writeall force ldo_core {*}[cellname list children ldo_core]
quit -noprompt
