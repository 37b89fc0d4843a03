# HELPERS
# Coordinates are in um, on the 5 nm grid.

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc centered {x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    box [um [expr {$x - $w}]] [um [expr {$y - $h}]] [um [expr {$x + $w}]] [um [expr {$y + $h}]]
}

proc mcon {x y} {
    centered $x $y 0.17 0.17
    sky130::mcon_draw
}

proc via1 {x y {height 0.26}} {
    centered $x $y 0.26 $height
    sky130::via1_draw
}

proc via2 {x y} {
    centered $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centered $x $y 0.32 0.32
    sky130::via3_draw
}

# metal1 to metal3, the two cuts offset in y
proc drop13 {x y {up 1}} {
    set offset [expr {$up ? 0.32 : -0.32}]
    via1 $x $y
    via2 $x [expr {$y + $offset}]
    vwire metal2 $x $y [expr {$y + $offset}] 0.3
}

# DEVICES
# Every device is its own cell from the kit's generator, centred on its origin.

proc device {cell generator parameters} {
    load $cell
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

proc place {cell name x y} {
    load nirs_core
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# MOS geometry of the generator: contact pitch, strips and gate pads
proc pitch {length} {
    return [expr {$length < 0.26 ? $length + 0.33 : $length + 0.29}]
}

proc strip {name j} {
    lassign $::mos($name) x y w l nf kind
    return [expr {$x + ($j - $nf / 2.0) * [pitch $l]}]
}

proc finger {name i} {
    lassign $::mos($name) x y w l nf kind
    return [expr {$x + ($i - ($nf - 1) / 2.0) * [pitch $l]}]
}

proc padline {name side} {
    lassign $::mos($name) x y w l nf kind
    set offset [expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# Metal1 bar over the gate pads on one side. Short gates alternate their pads
# between top (odd fingers) and bottom (even fingers).
proc gatebar {name side {reach ""}} {
    lassign $::mos($name) x y w l nf kind
    set half [expr {$l < 0.26 ? 0.145 : $l / 2.0 - 0.02}]
    set xs {}
    for {set i 0} {$i < $nf} {incr i} {
        if {$l < 0.26 && $nf > 1 && (($i % 2 == 1) != ($side eq "top"))} continue
        lappend xs [finger $name $i]
    }
    set yc [padline $name $side]
    set left [expr {[lindex $xs 0] - $half}]
    set right [expr {[lindex $xs end] + $half}]
    if {$reach ne ""} {
        set left [expr {min($left, $reach - 0.115)}]
    }
    rect metal1 $left [expr {$yc - 0.115}] $right [expr {$yc + 0.115}]
    return $yc
}

# Metal2 strap over the source or drain strips of one parity
proc strap {name parity y {height 0.36} {extend_left 0} {extend_right 0}} {
    lassign $::mos($name) x yc w l nf kind
    set xs {}
    for {set j $parity} {$j <= $nf} {incr j 2} {
        lappend xs [strip $name $j]
        via1 [lindex $xs end] $y
    }
    set left [expr {[lindex $xs 0] - 0.13 - $extend_left}]
    set right [expr {[lindex $xs end] + 0.13 + $extend_right}]
    rect metal2 $left [expr {$y - $height / 2.0}] $right [expr {$y + $height / 2.0}]
}

proc mosfet {name generator x y w l nf} {
    set kind [string match *pfet* $generator]
    set ::mos($name) [list $x $y $w $l $nf [expr {$kind ? "p" : "n"}]]
    device cell_$name sky130_fd_pr__$generator [list w $w l $l nf $nf]
    place cell_$name $name $x $y
}

# Resistor rows: unit centres and end-pad centres
proc unit {name k} {
    lassign $::res($name) x y l count pitch
    return [expr {$x + ($k - ($count - 1) / 2.0) * $pitch}]
}

proc pad {name side} {
    lassign $::res($name) x y l count pitch
    set offset [expr {$l / 2.0 + 1.0}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

proc resistors {name generator x y l count} {
    set pitch [expr {[string match *1p41 $generator] ? 1.89 : 0.83}]
    set ::res($name) [list $x $y $l $count $pitch]
    device cell_$name sky130_fd_pr__$generator [list l $l nx $count]
    place cell_$name $name $x $y
}

# Metal1 jumper between two pads of a row
proc jumper {name a b side} {
    lassign $::res($name) x y l count pitch
    set half [expr {$pitch > 1 ? 0.655 : 0.125}]
    set yc [pad $name $side]
    rect metal1 [expr {[unit $name $a] - $half}] [expr {$yc - 0.3}] [expr {[unit $name $b] + $half}] [expr {$yc + 0.3}]
}

# Dummy unit: both pads and the body under one metal1 column
proc dummy {name k} {
    lassign $::res($name) x y l count pitch
    set half [expr {$pitch > 1 ? 0.655 : 0.125}]
    set xc [unit $name $k]
    rect metal1 [expr {$xc - $half}] [expr {[pad $name bottom] - 1.05}] [expr {$xc + $half}] [expr {[pad $name top] + 1.05}]
    return $xc
}

proc ringtie {x y} {
    mcon $x $y
}

# CELLS
load nirs_core

# Filter capacitor and bias resistor, left column
device cell_cf sky130_fd_pr__cap_mim_m3_1 {w 22.5 l 22.5 nx 2 ny 2}
place cell_cf xcf 24.96 24.1
resistors rf res_high_po_0p35 55.41 24.835 43.85 8

# Mirror, enable and header, top left
mosfet xminvn nfet_01v8 1.055 57.0 0.5 0.15 1
mosfet xminvp pfet_01v8 5.165 57.0 1 0.15 1
mosfet xmph pfet_01v8 8.975 57.0 5 0.15 8
mosfet xmpm pfet_01v8 14.855 57.0 8 2 2
mosfet xmpd pfet_01v8 21.105 57.0 8 2 2

# Degeneration array with a dummy at each end, and the booster's units
resistors rsb res_high_po_1p41 76.375 4.91 4 13
resistors rs2 res_high_po_1p41 95.37 4.91 1.2 4

# Mb halves with the diode finger between them
mosfet xmba nfet_01v8 70.06 19.37 12 2 5
mosfet xmdl nfet_01v8 79.6 19.37 12 2 1
mosfet xmbb nfet_01v8 89.14 19.37 12 2 5

# Signal row
resistors r2 res_high_po_1p41 65.035 34.16 4.66 1
mosfet xmxoff nfet_01v8 68.625 34.16 1 0.15 1
mosfet xmclamp nfet_01v8 71.735 34.16 2 0.15 1
mosfet xm1 nfet_01v8_lvt 75.585 34.16 5 0.15 4
mosfet xm2 nfet_01v8_lvt 84.975 34.16 5 0.15 24
mosfet xm3 nfet_01v8 94.55 34.16 1 2 1
resistors r3 res_high_po_0p35 100.195 34.16 3.82 5
device cell_c3 sky130_fd_pr__cap_mim_m3_1 {w 2.5 l 2.5}
place cell_c3 xc3 105.99 34.16

# Load and replica row, R1 in the middle, and the two unit copies of nb
resistors rrep res_high_po_1p41 79.21 48.99 8.36 16
mosfet xmrep nfet_01v8 97.9 48.99 8 2 1
mosfet xmcp nfet_01v8 102.86 48.99 8 2 1

load nirs_core

# GUARD RING
# P-tap on vss around the block, metal1 on top
set ring_left -2.5
set ring_bottom -2.5
set ring_right 110.6
set ring_top 64.6
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
    rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect li [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect metal1 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}
foreach {x1 y1 x2 y2} [list \
        [expr {$ring_left + 0.5}] $ring_bottom [expr {$ring_right - 0.5}] $ring_bottom \
        [expr {$ring_left + 0.5}] $ring_top [expr {$ring_right - 0.5}] $ring_top \
        $ring_left [expr {$ring_bottom + 0.5}] $ring_left [expr {$ring_top - 0.5}] \
        $ring_right [expr {$ring_bottom + 0.5}] $ring_right [expr {$ring_top - 0.5}]] {
    rect psc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# SUPPLY
set vdd_rail 63.2
hwire metal2 4.5 95.0 $vdd_rail 0.8

# pfet sources and n-well ties
foreach name {xmpm xmpd} {
    strap $name 0 60.3
    vwire metal2 [strip $name 0] 60.3 $vdd_rail 0.3
}
strap xmph 0 58.6
vwire metal2 [strip xmph 0] 58.6 $vdd_rail 0.3
foreach {name x} {xmpd 22.3 xmph 8.0} {
    lassign $::mos($name) cx cy w l nf kind
    set y [expr {$cy + $w / 2.0 + 0.83}]
    ringtie $x $y
    vwire metal1 $x [expr {$y - 0.1}] $vdd_rail 0.3
    via1 $x $vdd_rail
}
rect metal1 4.29 56.9 5.0 57.1
ringtie 4.375 57.0
set y [expr {57.0 + 0.5 + 0.83}]
ringtie 5.165 $y
vwire metal1 5.165 [expr {$y - 0.1}] $vdd_rail 0.3
via1 5.165 $vdd_rail

# Load and replica tops on vdd
foreach k {1 7} {
    set x [unit rrep $k]
    vwire metal1 $x [pad rrep top] $vdd_rail 0.6
    via1 $x $vdd_rail
}

# vss ties of the small nfets to their own p-tap rings
foreach {name ring} {xminvn 0.265 xmxoff 67.835 xmclamp 70.945 xmrep 96.185 xmcp 101.145} {
    lassign $::mos($name) cx cy w l nf kind
    rect metal1 [expr {$ring - 0.1}] [expr {$cy - 0.1}] [strip $name 0] [expr {$cy + 0.1}]
    ringtie $ring $cy
}

# LVS refuses a source that reaches vss only through the substrate, so the rings
# of these nfets are joined to the guard ring in metal as well.
rect metal1 [expr {$ring_left - 0.3}] 56.85 0.3 57.15
rect metal1 67.6 31.75 72.8 32.05
foreach {x y} {68.1 32.875 71.2 32.375} {
    ringtie $x $y
    vwire metal1 $x 31.9 $y 0.3
}
set x_tie 68.2
via1 $x_tie 31.9
via2 $x_tie 31.58
vwire metal2 $x_tie 31.58 31.9 0.3
vwire metal3 $x_tie 31.58 [expr {$ring_bottom + 0.32}] 0.4
drop13 $x_tie $ring_bottom
foreach x {99.615 104.575} {
    ringtie $x 48.99
}
hwire metal1 99.615 101.145 48.99 0.3
hwire metal1 104.575 [expr {$ring_right + 0.3}] 48.99 0.3

# unused gate pads below the metal1 minimum area
foreach name {xminvn xminvp xmxoff xmclamp} {
    set x [lindex $::mos($name) 0]
    set y [padline $name bottom]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.115}] [expr {$x + 0.3}] [expr {$y + 0.115}]
}

# Degeneration units and the booster's units to the ring
foreach k {1 11} {
    vwire metal1 [unit rsb $k] [expr {$ring_bottom - 0.3}] [pad rsb bottom] 1.2
}
foreach k {0 12} {
    set x [dummy rsb $k]
    vwire metal1 $x [expr {$ring_bottom - 0.3}] [pad rsb bottom] 1.2
}
rect metal1 [expr {[unit rs2 0] - 0.655}] 2.5 [expr {[unit rs2 3] + 0.655}] 3.0
vwire metal1 [unit rs2 1] [expr {$ring_bottom - 0.3}] 3.0 1.2
vwire metal1 [unit rs2 2] [expr {$ring_bottom - 0.3}] 3.0 1.2

# Load row dummies
foreach k {0 15} {
    set x [dummy rrep $k]
    set y [expr {48.99 - 7.09 + 0.265}]
    vwire metal1 $x $y [pad rrep bottom] 0.6
    ringtie $x $y
}

# Filter plates: bottom plates joined under the array and taken to the ring
rect metal4 23.84 -1.0 24.36 0.0
rect metal4 49.4 -1.0 49.92 0.0
rect metal4 23.84 -1.0 49.92 -0.45
vwire metal4 30.0 -1.0 $ring_bottom 0.6
via3 30.0 $ring_bottom
hwire metal3 30.0 31.0 $ring_bottom 0.4
via2 31.0 $ring_bottom
hwire metal2 31.0 32.0 $ring_bottom 0.4
via1 32.0 $ring_bottom

# vss rail in the right of the signal row: R3 and C3
set vss_rail 28.0
hwire metal2 101.5 $ring_right $vss_rail 0.8
via1 [expr {$ring_right - 0.2}] $vss_rail
via1 [unit r3 4] [pad r3 bottom]
vwire metal2 [unit r3 4] [pad r3 bottom] $vss_rail 0.3
rect metal3 106.4 27.7 107.2 33.0
via2 106.8 $vss_rail

# RESISTOR CHAINS
# Replica: units 1 to 6, bridge over R1, units 8 to 14
foreach {a b side} {1 2 bottom 2 3 top 3 4 bottom 4 5 top 5 6 bottom 8 9 bottom 9 10 top 10 11 bottom 11 12 top 12 13 bottom 13 14 top} {
    jumper rrep $a $b $side
}
via1 [unit rrep 6] [pad rrep top]
via1 [unit rrep 8] [pad rrep top]
hwire metal2 [unit rrep 6] [unit rrep 8] [pad rrep top] 0.4

# Mb degeneration: unit 1 alone, units 2 to 11 in series
foreach {a b side} {2 3 top 3 4 bottom 4 5 top 5 6 bottom 6 7 top 7 8 bottom 8 9 top 9 10 bottom 10 11 top} {
    jumper rsb $a $b $side
}

# Filter resistor, eight straight segments in series. The generator's snake
# extracts 1% short of l, while LVS merges a straight string exactly.
foreach {a b side} {0 1 bottom 1 2 top 2 3 bottom 3 4 top 4 5 bottom 5 6 top 6 7 bottom} {
    jumper rf $a $b $side
}

# R3, five segments to fit the height of the signal row
foreach {a b side} {0 1 bottom 1 2 top 2 3 bottom 3 4 top} {
    jumper r3 $a $b $side
}

# Booster units in parallel
rect metal1 90.8 6.26 [expr {[unit rs2 3] + 0.655}] 6.76
rect metal1 90.8 5.6 91.6 7.5

# CHANNEL CROSSINGS ON THE LEFT
set x_nbf 60.0
set x_rtop 60.9
set x_enb 61.8
set x_nbl 62.7

# NET NBF
set y_nbf 25.645
vwire metal3 $x_nbf $y_nbf 49.1 0.4
via2 $x_nbf $y_nbf
hwire metal2 $x_nbf 94.0 $y_nbf 0.36
foreach name {xmba xmbb} {
    gatebar $name top
    via1 [lindex $::mos($name) 0] $y_nbf
}
rect metal1 [unit rf 7] 47.5 [expr {$x_nbf + 0.2}] 48.0
via1 $x_nbf 47.5
via2 $x_nbf 48.0
vwire metal2 $x_nbf 47.5 48.0 0.3
rect metal4 11.19 48.2 11.71 49.15
rect metal4 36.75 48.2 37.27 49.15
rect metal4 11.19 48.55 [expr {$x_nbf + 0.2}] 49.15
via3 $x_nbf 48.85

# NET NBL
set y_nbl_top 54.0
strap xmpm 1 $y_nbl_top
hwire metal2 [strip xmpm 1] $x_nbl $y_nbl_top 0.36
via1 [unit rf 0] [pad rf top]
vwire metal2 [unit rf 0] [pad rf top] $y_nbl_top 0.3
via2 $x_nbl $y_nbl_top
vwire metal3 $x_nbl $y_nbl_top 27.0 0.4
via2 $x_nbl 27.0
set x_mdl [strip xmdl 0]
hwire metal2 $x_nbl $x_mdl 27.0 0.36
via2 $x_mdl 27.0
vwire metal3 $x_mdl 27.0 20.32 0.4
via2 $x_mdl 20.32
via1 $x_mdl 20.0
vwire metal2 $x_mdl 20.0 20.32 0.3
# Diode: drain strip to its own gate pad
gatebar xmdl top
rect metal1 [expr {$x_mdl - 0.115}] 25.2 [expr {$x_mdl + 0.45}] 25.76

# NET PD1
set y_pd1 57.0
via1 [strip xmpd 1] $y_pd1
set x_pd1 [strip xmcp 1]
hwire metal2 [strip xmpd 1] $x_pd1 $y_pd1 0.36
vwire metal2 $x_pd1 $y_pd1 51.5 0.3
via1 $x_pd1 51.5
rect metal1 [expr {[finger xmpm 0] - 0.98}] [expr {[padline xmpd top] - 0.115}] [expr {[finger xmpd 1] + 0.98}] [expr {[padline xmpd top] + 0.115}]
rect metal1 [expr {[strip xmpd 1] - 0.115}] 60.9 [expr {[strip xmpd 1] + 0.115}] [padline xmpd top]

# NET EN AND ENB
set y_en_low [padline xminvn top]
set y_en_high [padline xminvp top]
rect metal1 0.91 [expr {$y_en_low - 0.115}] 4.6 [expr {$y_en_low + 0.115}]
rect metal1 4.4 [expr {$y_en_high - 0.115}] 5.31 [expr {$y_en_high + 0.115}]
rect metal1 4.4 [expr {$y_en_low - 0.115}] 4.6 [expr {$y_en_high + 0.115}]
via1 [strip xminvn 1] 57.0
via1 [strip xminvp 1] 57.0
set x_join [expr {[strip xmph 0] - 0.6}]
hwire metal2 [strip xminvn 1] $x_join 57.0 0.36
set top [gatebar xmph top $x_join]
set bottom [gatebar xmph bottom $x_join]
vwire metal1 $x_join [expr {$bottom - 0.115}] [expr {$top + 0.115}] 0.23
via1 $x_join 57.0
set y_enb 56.2
via1 $x_join $y_enb
hwire metal2 $x_join $x_enb $y_enb 0.36
via2 $x_enb $y_enb
vwire metal3 $x_enb $y_enb 41.0 0.4
via2 $x_enb 41.0
hwire metal2 $x_enb 71.735 41.0 0.36
foreach name {xmxoff xmclamp} {
    set x [lindex $::mos($name) 0]
    set y [padline $name top]
    vwire metal2 $x $y 41.0 0.3
    via1 $x $y
}

# NET RTOP
strap xmph 1 55.4
hwire metal2 [strip xmph 7] $x_rtop 55.4 0.36
via2 $x_rtop 55.4
vwire metal3 $x_rtop 55.4 40.2 0.4
via2 $x_rtop 40.2
hwire metal2 $x_rtop [unit r2 0] 40.2 0.36
vwire metal2 [unit r2 0] 40.2 [pad r2 top] 0.3
via1 [unit r2 0] [pad r2 top]

# NET X
set y_x 28.3
hwire metal2 [unit r2 0] 78.3 $y_x 0.4
via1 [unit r2 0] [expr {[pad r2 bottom] - 0.7}]
vwire metal2 [unit r2 0] [expr {[pad r2 bottom] - 0.7}] $y_x 0.3
via1 [strip xmxoff 1] 34.16
vwire metal2 [strip xmxoff 1] 34.16 $y_x 0.3
set x_gate [expr {[strip xm1 0] - 0.6}]
set top [gatebar xm1 top $x_gate]
set bottom [gatebar xm1 bottom $x_gate]
vwire metal1 $x_gate $y_x [expr {$top + 0.115}] 0.23
via1 $x_gate $y_x
strap xm2 1 35.4 0.36 1.4 3.2
via2 78.3 35.4
vwire metal3 78.3 35.4 $y_x 0.4
via2 78.3 $y_x
via1 [strip xm3 0] 34.16
vwire metal2 [strip xm3 0] 34.16 35.4 0.3

# NET IN
set y_in 29.6
hwire metal2 71.6 79.0 $y_in 0.8
strap xmba 0 24.3 0.6
strap xmbb 0 24.3 0.6
hwire metal2 [strip xmba 0] [strip xmbb 4] 24.3 0.6
foreach x {73.0 77.0} {
    via2 $x 24.3
    vwire metal3 $x 24.3 $y_in 0.6
    via2 $x $y_in
}
via1 [strip xmclamp 1] 34.16
vwire metal2 [strip xmclamp 1] 34.16 $y_in 0.3
strap xm1 0 32.4
vwire metal2 [strip xm1 2] 32.4 $y_in 0.3
set x_gate [expr {[strip xm2 0] - 0.6}]
set top [gatebar xm2 top $x_gate]
set bottom [gatebar xm2 bottom $x_gate]
vwire metal1 $x_gate $y_in [expr {$top + 0.115}] 0.23
via1 $x_gate $y_in

# NET VO
set y_vo 40.6
strap xm1 1 36.2
vwire metal2 [strip xm1 3] 36.2 $y_vo 0.3
hwire metal2 [strip xm1 3] [lindex $::mos(xm3) 0] $y_vo 0.4
vwire metal2 [unit rrep 7] $y_vo [pad rrep bottom] 0.3
via1 [unit rrep 7] [pad rrep bottom]
vwire metal2 [lindex $::mos(xm3) 0] $y_vo [padline xm3 top] 0.3
via1 [lindex $::mos(xm3) 0] [padline xm3 top]

# NET VSET
set x_vset [strip xmrep 1]
via1 [unit rrep 14] [pad rrep bottom]
hwire metal2 [unit rrep 14] $x_vset [pad rrep bottom] 0.36
vwire metal2 $x_vset [pad rrep bottom] 46.0 0.3
via1 $x_vset 46.0

# NET NB
rect metal1 [expr {[lindex $::mos(xmrep) 0] - 0.98}] [expr {[padline xmrep bottom] - 0.115}] [expr {[lindex $::mos(xmcp) 0] + 0.98}] [expr {[padline xmrep bottom] + 0.115}]

# NET SB
strap xmba 1 15.0
strap xmbb 1 15.0
hwire metal2 [strip xmba 1] [strip xmbb 5] 15.0 0.36
set x_sb 67.3
via2 $x_sb 15.0
vwire metal3 $x_sb 15.0 [expr {[pad rsb top] + 0.32}] 0.4
drop13 $x_sb [pad rsb top]

# NET SL
set x_sl [strip xmdl 1]
drop13 $x_sl 17.0
vwire metal3 $x_sl 17.32 11.0 0.4
via2 $x_sl 11.0
hwire metal2 69.0 $x_sl 11.0 0.36
via2 69.0 11.0
vwire metal3 69.0 11.0 [expr {[pad rsb bottom] + 0.32}] 0.4
drop13 69.0 [pad rsb bottom]

# NET S2
strap xm2 0 32.9 0.36 0 0.6
set x_s2 91.2
via2 $x_s2 32.9
vwire metal3 $x_s2 32.9 6.95 0.4
via2 $x_s2 6.95
via1 $x_s2 5.85
vwire metal2 $x_s2 5.85 6.95 0.3

# NET S3
via1 [strip xm3 1] 34.16
hwire metal2 [strip xm3 1] 102.3 34.16 0.36
vwire metal2 [unit r3 0] 34.16 [pad r3 top] 0.3
via1 [unit r3 0] [pad r3 top]
# C3's top plate is reached over R3, to keep metal3 clear of its bottom plate
via2 102.3 34.16
vwire metal3 102.3 34.16 34.8 0.4
via3 102.3 34.8
rect metal4 102.1 34.55 104.6 35.05

# PORTS
proc pin {name layer x y index direction} {
    centered $x $y 0.2 0.2
    label $name c $layer
    port make $index
    port class $direction
    port use [expr {$name eq "vdd" ? "power" : ($name eq "vss" ? "ground" : "signal")}]
}

pin vdd metal2 50.0 $vdd_rail 1 inout
pin vss metal1 50.0 $ring_bottom 2 inout
pin in metal2 75.0 $y_in 3 inout
pin vo metal2 85.0 $y_vo 4 output
pin vset metal2 95.0 [pad rrep bottom] 5 output
pin nb metal1 100.0 [padline xmrep bottom] 6 input
pin en metal1 2.5 $y_en_low 7 input

# WRITE
select top cell
gds write nirs_core.gds
quit -noprompt
