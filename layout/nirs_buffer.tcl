# HELPERS
# Coordinates are in um, on the 5 nm grid.

source [file join [file dirname [info script]] geometry.tcl]

proc mcon {x y} {
    centered $x $y 0.17 0.17
    sky130::mcon_draw
}

proc via1 {x y} {
    centered $x $y 0.26 0.26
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

# metal1 to metal3 in one place
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# metal2 to metal4, the metal3 pad grown to the area rule
proc stack24 {x y} {
    via2 $x $y
    via3 $x $y
    centered $x $y 0.5 0.5
    paint metal3
}

# DEVICES
# Every device is its own cell from the kit's generator, centred on its origin.

proc device {cell generator parameters} {
    load $cell
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

proc place {cell name x y} {
    load nirs_buffer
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
    if {$nf == 1} {
        return [expr {$j ? $x + 0.22 : $x - 0.22}]
    }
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
        set left [expr {min($left, $reach - 0.13)}]
    }
    rect metal1 $left [expr {$yc - 0.115}] $right [expr {$yc + 0.115}]
    return $yc
}

# Metal2 strap over the source or drain strips of one parity
proc strap {name parity y height {extend_left 0} {extend_right 0}} {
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

proc mosfet {name generator x y w l nf {guard 1}} {
    set kind [string match *pfet* $generator]
    set ::mos($name) [list $x $y $w $l $nf [expr {$kind ? "p" : "n"}]]
    set cell cell_$name
    device $cell sky130_fd_pr__$generator [list w $w l $l nf $nf guard $guard]
    place $cell $name $x $y
}

# Resistor row: unit centres and end-pad centres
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
    set ::res($name) [list $x $y $l $count 0.83]
    device cell_$name sky130_fd_pr__$generator [list l $l nx $count]
    place cell_$name $name $x $y
}

proc jumper {name a b side} {
    set yc [pad $name $side]
    rect metal1 [expr {[unit $name $a] - 0.125}] [expr {$yc - 0.3}] [expr {[unit $name $b] + 0.125}] [expr {$yc + 0.3}]
}

# FLOORPLAN
# Guard ring centre lines, then the rows from the bottom: logic, its m2 channel,
# the filter (MIM on the left, resistor on the right), follower and sink.

set ring_left 0.0
set ring_bottom 0.0
set ring_right 42.6
set ring_top 47.0

set row_top 4.0
set tap_y 5.6
set vdd_x 1.3

set xf 4.1
set ys 41.0
set xs [expr {$xf + 12.9}]
set xm 15.65
set ym 24.0
set xr 35.4
set yr 24.0

# CHANNEL TRACKS
# Each logic terminal rises on a metal3 stub at its own x to its net's metal2 track.

set tracks {en enable_n enable nbuf gate gate_filtered}
set index 0
foreach net $tracks {
    set track_y($net) [expr {6.8 + 0.6 * $index}]
    set track_left($net) 1e9
    set track_right($net) -1e9
    incr index
}

proc stub {net x y} {
    global track_y track_left track_right
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track_y($net)
    via2 $x $track_y($net)
    set track_left($net) [expr {min($track_left($net), $x)}]
    set track_right($net) [expr {max($track_right($net), $x)}]
}

# CELLS
load nirs_buffer

device cell_cfilter sky130_fd_pr__cap_mim_m3_1 {w 25 l 25}
place cell_cfilter xfilter_cap $xm $ym
resistors rfilter res_high_po_0p35 $xr $yr 25 12

# Follower and sink rows share their guard ring column.
mosfet xfollower nfet_01v8_lvt $xf $ys 5 0.15 6
mosfet xsink nfet_01v8 $xs $ys 5 1 16

load nirs_buffer

# LOGIC ROW
# Single-finger devices without rings, tops aligned. Sources on vss drop to the guard ring
# in metal1, sources on vdd rise to the n-well tap; every other terminal takes a stub.

proc logic {name kind w x drain gate source} {
    global row_top tap_y ring_bottom
    set generator [expr {$kind eq "p" ? "pfet_01v8" : "nfet_01v8"}]
    set y [expr {$row_top - $w / 2.0}]
    mosfet $name $generator $x $y $w 0.15 1 0
    load nirs_buffer

    # gate from the top pad, bottom pad grown to the m1 area rule
    set top [padline $name top]
    set gy [expr {$top + 0.5}]
    vwire metal1 $x [expr {$top - 0.115}] $gy 0.29
    stack $x $gy
    stub $gate $x $gy
    set bottom [padline $name bottom]
    vwire metal1 $x [expr {$bottom - 0.25}] [expr {$bottom + 0.115}] 0.29

    hwire metal1 [strip $name 1] [expr {$x + 0.82}] $y 0.23
    stack [expr {$x + 0.82}] $y
    stub $drain [expr {$x + 0.82}] $y

    set sx [expr {$x - 0.82}]
    hwire metal1 $sx [strip $name 0] $y 0.23
    if {$source eq "vss"} {
        vwire metal1 $sx [expr {$ring_bottom + 0.5}] [expr {$y + 0.115}] 0.23
    } elseif {$source eq "vdd"} {
        vwire metal1 $sx [expr {$y - 0.115}] $tap_y 0.23
    } else {
        stack $sx $y
        stub $source $sx $y
    }
}

logic xinv1p p 0.84 3.0 enable_n en vdd
logic xinv2p p 0.84 5.4 enable enable_n vdd
logic xpassp p 2 7.8 nbuf enable_n gate
logic xpassn n 1 10.6 nbuf enable gate
logic xinv2n n 0.42 13.0 enable enable_n vss
logic xinv1n n 0.42 15.4 enable_n en vss
logic xclamp n 1 17.8 gate_filtered enable_n vss

# n-well and its tap on vdd
rect nwell 1.6 1.2 8.6 6.2
rect nsd 2.0 [expr {$tap_y - 0.205}] 8.2 [expr {$tap_y + 0.205}]
rect nsc 2.215 [expr {$tap_y - 0.085}] 7.985 [expr {$tap_y + 0.085}]
rect li 2.135 [expr {$tap_y - 0.085}] 8.065 [expr {$tap_y + 0.085}]
rect mcon 2.215 [expr {$tap_y - 0.085}] 7.985 [expr {$tap_y + 0.085}]
rect metal1 $vdd_x [expr {$tap_y - 0.115}] 8.125 [expr {$tap_y + 0.115}]
via1 $vdd_x $tap_y

# FILTER
# Resistor: twelve straight segments in series, both ends at the bottom. The generator's
# snake extracts 1 % short of l, while LVS merges a straight string exactly.
for {set k 0} {$k < 11} {incr k} {
    jumper rfilter $k [expr {$k + 1}] [expr {$k % 2 ? "bottom" : "top"}]
}
set x_gate [unit rfilter 11]
stack $x_gate [pad rfilter bottom]
stub gate $x_gate [pad rfilter bottom]
set x_filtered [unit rfilter 0]
stack $x_filtered [pad rfilter bottom]
stub gate_filtered $x_filtered [pad rfilter bottom]

# Top plate down to its track
set x_plate 19.5
set y_plate_low [expr {$ym - 12.305}]
rect metal4 [expr {$x_plate - 0.5}] [expr {$track_y(gate_filtered) - 0.2}] [expr {$x_plate + 0.5}] [expr {$y_plate_low + 0.2}]
stack24 $x_plate $track_y(gate_filtered)
set track_right(gate_filtered) [expr {max($track_right(gate_filtered), $x_plate)}]

# Top plate up to the sink's gates
set gy [gatebar xsink bottom]
set x_gate_stack [finger xsink 8]
rect metal4 [expr {$x_gate_stack - 0.5}] [expr {$ym + 12.105}] [expr {$x_gate_stack + 0.5}] [expr {$gy + 0.2}]
via1 $x_gate_stack $gy
stack24 $x_gate_stack $gy

# Bottom plate to the ring on the left
hwire metal3 [expr {$ring_left - 0.2}] [expr {$xm - 13.0}] $ym 1.0
stack $ring_left $ym

# FOLLOWER AND SINK
# out: follower sources and sink drains on one strap, metal2 under metal3, to the right edge
set y_out [expr {$ys - 1.0}]
set y_upper [expr {$ys + 1.25}]
strap xfollower 0 $y_out 1.0
strap xsink 1 $y_out 1.0
set out_end [expr {$ring_right - 1.0}]
hwire metal2 [strip xfollower 6] $out_end $y_out 1.0
set out_left [expr {[strip xsink 0] - 0.6}]
hwire metal3 $out_left [expr {$ring_right + 0.6}] $y_out 1.2
for {set x [expr {$out_left + 0.4}]} {$x < $out_end - 0.3} {set x [expr {$x + 1.29}]} {
    via2 $x [expr {$y_out - 0.25}]
    via2 $x [expr {$y_out + 0.25}]
}

# vo onto the follower's gates, from the left edge
set x_vo [expr {[strip xfollower 0] - 0.57}]
set top [gatebar xfollower top $x_vo]
set bottom [gatebar xfollower bottom $x_vo]
vwire metal1 $x_vo [expr {$bottom - 0.115}] [expr {$top + 0.115}] 0.26
stack $x_vo $ys

# follower drains to the vdd rail, sink sources to the right ring
set vdd_rail [expr {$ys + 4.3}]
strap xfollower 1 $y_upper 0.6
vwire metal2 $xf $y_upper $vdd_rail 0.6
strap xsink 0 $y_upper 0.6
hwire metal2 [strip xsink 16] $ring_right $y_upper 0.6
via1 $ring_right $y_upper

# SUPPLY
hwire metal2 [expr {$vdd_x - 0.3}] [expr {$xf + 1.0}] $vdd_rail 0.8
vwire metal2 $vdd_x $tap_y $vdd_rail 0.6

# GUARD RING
# P-tap on vss around the block, metal1 on top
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

# PORTS
# Signal pins are metal3 rectangles on the cell's edge, the supplies 2.4 um pads.
set edge_left [expr {$ring_left - 0.6}]
set edge_right [expr {$ring_right + 0.6}]
set edge_bottom [expr {$ring_bottom - 0.6}]
set edge_top [expr {$ring_top + 0.6}]

set x_nbuf 21.0
set x_en 23.0
set x_vss 26.2
set x_vdd 3.5

# vo
rect metal3 $edge_left [expr {$ys - 0.4}] [expr {$x_vo + 0.2}] [expr {$ys + 0.4}]

# out
rect metal3 [expr {$ring_right - 2.2}] [expr {$y_out - 1.2}] $edge_right [expr {$y_out + 1.2}]

# nbuf and en, up to their tracks
foreach {net x} [list nbuf $x_nbuf en $x_en] {
    rect metal3 [expr {$x - 0.4}] $edge_bottom [expr {$x + 0.4}] [expr {$track_y($net) + 0.2}]
    via2 $x $track_y($net)
    set track_left($net) [expr {min($track_left($net), $x)}]
    set track_right($net) [expr {max($track_right($net), $x)}]
}

# vss pad on the bottom ring
rect metal3 [expr {$x_vss - 1.2}] $edge_bottom [expr {$x_vss + 1.2}] [expr {$ring_bottom + 1.6}]
foreach dx {-0.7 0 0.7} {
    stack [expr {$x_vss + $dx}] $ring_bottom
}

# vdd pad on the rail
rect metal3 [expr {$x_vdd - 1.2}] [expr {$vdd_rail - 0.4}] [expr {$x_vdd + 1.2}] $edge_top
foreach dx {-0.7 0 0.7} {
    via2 [expr {$x_vdd + $dx}] $vdd_rail
}

foreach net $tracks {
    hwire metal2 [expr {$track_left($net) - 0.2}] [expr {$track_right($net) + 0.2}] $track_y($net) 0.3
}

proc pin {name x1 y1 x2 y2 index direction use} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal3
    port make $index
    port class $direction
    port use $use
}

pin vdd [expr {$x_vdd - 1.2}] [expr {$edge_top - 1.6}] [expr {$x_vdd + 1.2}] $edge_top 1 inout power
pin vss [expr {$x_vss - 1.2}] $edge_bottom [expr {$x_vss + 1.2}] [expr {$edge_bottom + 1.6}] 2 inout ground
pin vo $edge_left [expr {$ys - 0.4}] [expr {$edge_left + 1.6}] [expr {$ys + 0.4}] 3 input signal
pin out [expr {$edge_right - 1.6}] [expr {$y_out - 1.2}] $edge_right [expr {$y_out + 1.2}] 4 output signal
pin nbuf [expr {$x_nbuf - 0.4}] $edge_bottom [expr {$x_nbuf + 0.4}] [expr {$edge_bottom + 1.6}] 5 input signal
pin en [expr {$x_en - 0.4}] $edge_bottom [expr {$x_en + 0.4}] [expr {$edge_bottom + 1.6}] 6 input signal

# WRITE
select top cell
puts "nirs_buffer size [magic::i2u [box width]] x [magic::i2u [box height]] um"
gds write nirs_buffer.gds
quit -noprompt
