# blocks of the whole regulator as the kit's generators draw them, unwired
# device sizes as in cells/, each multi-finger device as one generated row with its own guard ring
set blocks {
    pass {
        XMP  sky130_fd_pr__pfet_01v8        {w 15 l 0.18 nf 160 guard 1}
        XMRD sky130_fd_pr__pfet_01v8        {w 12 l 0.18 nf 8 guard 1}
        XMRB sky130_fd_pr__pfet_01v8        {w 9.6 l 0.18 nf 1 guard 1}
        XMRA sky130_fd_pr__pfet_01v8        {w 9.6 l 0.18 nf 1 guard 1}
        XRD  sky130_fd_pr__res_high_po_0p69 {w 0.69 l 1.0 guard 1}
        XMRL sky130_fd_pr__pfet_01v8        {w 7.5 l 0.18 nf 1 guard 1}
        XMLK sky130_fd_pr__pfet_01v8_lvt    {w 1 l 0.35 guard 1}
    }
    driver {
        XMD  sky130_fd_pr__pfet_01v8_lvt    {w 25 l 0.35 nf 16 guard 1}
        XMU  sky130_fd_pr__pfet_01v8        {w 14 l 2 nf 2 guard 1}
        XML1 sky130_fd_pr__nfet_01v8        {w 4 l 1 guard 1}
        XML2 sky130_fd_pr__nfet_01v8        {w 2 l 1 guard 1}
        XML3 sky130_fd_pr__pfet_01v8        {w 25 l 2 guard 1}
        XML4 sky130_fd_pr__pfet_01v8        {w 2 l 0.5 guard 1}
        XML5 sky130_fd_pr__pfet_01v8        {w 1 l 0.5 guard 1}
        XML6 sky130_fd_pr__nfet_01v8        {w 1 l 4 guard 1}
        XMLR sky130_fd_pr__nfet_01v8        {w 0.5 l 0.15 guard 1}
        XMLF sky130_fd_pr__nfet_01v8_lvt    {w 20 l 0.15 guard 1}
        XMLC sky130_fd_pr__cap_mim_m3_1     {w 22 l 22}
    }
    divider {
        XRU  sky130_fd_pr__res_high_po_0p69 {w 0.69 l 46.2 nx 12 guard 1}
        XCF  sky130_fd_pr__cap_mim_m3_1     {w 14 l 14}
    }
    bias {
        XMN0 sky130_fd_pr__nfet_01v8        {w 4 l 4 guard 1}
        XMN1 sky130_fd_pr__nfet_01v8        {w 4 l 4 guard 1}
        XMP0 sky130_fd_pr__pfet_01v8        {w 4 l 2 guard 1}
        XMI1 sky130_fd_pr__pfet_01v8        {w 1 l 0.5 guard 1}
        XMI2 sky130_fd_pr__nfet_01v8        {w 0.5 l 0.5 guard 1}
        XMI3 sky130_fd_pr__pfet_01v8        {w 1 l 0.5 guard 1}
        XMI4 sky130_fd_pr__nfet_01v8        {w 0.5 l 0.5 guard 1}
        XMS1 sky130_fd_pr__pfet_01v8        {w 1 l 0.15 guard 1}
        XMS2 sky130_fd_pr__pfet_01v8        {w 2 l 0.15 guard 1}
        XMS3 sky130_fd_pr__pfet_01v8        {w 1 l 0.15 guard 1}
        XMS4 sky130_fd_pr__nfet_01v8        {w 1 l 0.15 guard 1}
    }
}

# output capacitor: 100 pF of cap_mim_m3_1 in tiles of the largest size the generator draws
set target_pf 100.0
set tile 30
set area_ff 2.0
set perimeter_ff 0.19

# spacing between devices and between blocks, in um, for wiring that is not drawn
set device_gap 2.0
set block_gap 5.0

set scale [cif scale out]

proc um {value} {
    format %.3fum $value
}

proc remove {name} {
    select cell $name
    delete
}

proc bounds {name} {
    select cell $name
    set result {}
    foreach value [box values] {
        lappend result [expr {$value * $::scale}]
    }
    select clear
    return $result
}

proc generate {name generator parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    set cell [instance list celldef]
    delete
    return $cell
}

# getcell's own reference points do not follow the bounding box of every generated cell,
# so a cell is placed once at the origin, measured and placed again by the offset
proc place {cell name x y} {
    getcell $cell child 0 0 parent 0 0
    identify $name
    lassign [bounds $name] x1 y1
    remove $name
    getcell $cell child 0 0 parent [um [expr {$x - $x1}]] [um [expr {$y - $y1}]]
    identify $name
    bounds $name
}

proc merge {a b} {
    if {$a eq ""} {
        return $b
    }
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]
}

proc size {box} {
    lassign $box x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

load area -force
addpath .
addpath ../layout

# top row: the drawn core, then the generated blocks, bottoms aligned
set row {}
set x 0.0
set extent(core) [place ldo_core core $x 0.0]
set row [merge $row $extent(core)]
set x [expr {[lindex $extent(core) 2] + $::block_gap}]
foreach {block devices} $blocks {
    set extent($block) {}
    foreach {name generator parameters} $devices {
        set box [place [generate $name $generator $parameters] $name $x 0.0]
        set extent($block) [merge $extent($block) $box]
        set x [expr {[lindex $box 2] + $device_gap}]
    }
    set row [merge $row $extent($block)]
    set x [expr {[lindex $extent($block) 2] + $block_gap}]
}
lassign [size $row] row_width row_height

# tile pitch, from arrays of one and two tiles
set single [generate XPROBE1 sky130_fd_pr__cap_mim_m3_1 [list w $tile l $tile]]
set one [size [place $single XPROBE1 0 0]]
remove XPROBE1
set double [generate XPROBE2 sky130_fd_pr__cap_mim_m3_1 [list w $tile l $tile nx 2 ny 2]]
set two [size [place $double XPROBE2 0 0]]
remove XPROBE2
set pitch_x [expr {[lindex $two 0] - [lindex $one 0]}]
set pitch_y [expr {[lindex $two 1] - [lindex $one 1]}]

# tiles needed, and the array shape that gives the smallest whole bounding box under the row
set tile_ff [expr {$area_ff * $tile * $tile + $perimeter_ff * 4 * $tile}]
set needed [expr {int(ceil(1000.0 * $target_pf / $tile_ff))}]
set best {}
for {set nx 1} {$nx <= $needed} {incr nx} {
    set ny [expr {($needed + $nx - 1) / $nx}]
    set width [expr {max($row_width, [lindex $one 0] + ($nx - 1) * $pitch_x)}]
    set height [expr {$row_height + $block_gap + [lindex $one 1] + ($ny - 1) * $pitch_y}]
    set area [expr {$width * $height}]
    if {$best eq "" || $area < [lindex $best 0]} {
        set best [list $area $nx $ny]
    }
}
lassign $best - nx ny

set array [generate XCO sky130_fd_pr__cap_mim_m3_1 [list w $tile l $tile nx $nx ny $ny]]
lassign [size [place $array XCO 0 0]] array_width array_height
remove XCO
set bottom [expr {[lindex $row 1] - $block_gap - $array_height}]
set extent(output_cap) [place $array XCO [lindex $row 0] $bottom]
set whole [merge $row $extent(output_cap)]

# report
set tiles [expr {$nx * $ny}]
set channel [open area.txt w]
foreach block {core pass driver divider bias output_cap} {
    lassign [size $extent($block)] width height
    puts $channel [format "block %s %.2f %.2f %.1f" $block $width $height [expr {$width * $height}]]
}
puts $channel [format "capacitor %d %d %d %.2f" $nx $ny $tile [expr {$tiles * $tile_ff / 1000.0}]]
lassign [size $whole] width height
puts $channel [format "whole %.2f %.2f %.1f" $width $height [expr {$width * $height}]]
close $channel

quit -noprompt
