# HELPERS
# Coordinates are in um, on the 5 nm grid.

source [file join [file dirname [info script]] geometry.tcl]
source [file join [file dirname [info script]] top_helpers.tcl]

# metal1 to metal5
proc stack15 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    via4 $x $y
}

# DEVICES
proc device {cell generator parameters} {
    load $cell
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

proc pitch {length} {
    return [expr {$length < 0.26 ? $length + 0.33 : $length + 0.29}]
}

# source and drain strips, and gate fingers
proc strip {name j} {
    lassign $::mos($name) x y w l nf
    return [expr {$x + ($j - $nf / 2.0) * [pitch $l]}]
}

proc finger {name i} {
    lassign $::mos($name) x y w l nf
    return [expr {$x + ($i - ($nf - 1) / 2.0) * [pitch $l]}]
}

proc padline {name side} {
    lassign $::mos($name) x y w l nf
    set offset [expr {$w / 2.0 + 0.275}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# Metal1 bar over the gate pads on one side, with a via1 at one end
proc gatebar {name side end} {
    lassign $::mos($name) x y w l nf
    set half [expr {$l / 2.0 - 0.02}]
    set yc [padline $name $side]
    set left [expr {[finger $name 0] - $half}]
    set right [expr {[finger $name [expr {$nf - 1}]] + $half}]
    rect metal1 $left [expr {$yc - 0.115}] $right [expr {$yc + 0.115}]
    set xv [expr {$end eq "left" ? $left + 0.5 : $right - 0.5}]
    via1 $xv $yc
    return [list $xv $yc]
}

proc mosfet {name x y w l nf} {
    set ::mos($name) [list $x $y $w $l $nf]
    device cell_$name sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf guard 1]
    load nirs_filter
    place cell_$name $name $x $y
}

proc resistor {name generator x y l nx} {
    device cell_$name sky130_fd_pr__$generator [list l $l nx $nx]
    load nirs_filter
    place cell_$name $name $x $y
}

# FLOORPLAN
# Two rows of thin-oxide capacitors with L 10 fingers, the resistors along the bottom, and metal3 spines
# at the edges: vss, the servo's and the buffer's nets on the left, the core's on the right. A device
# has at most three fingers inside its own tap ring, so no n-diffusion lies 15 um or more from a tap.
set width 344.5
set height 270.0
set finger_w 120.0
set finger_l 10.0

set vss_x 1.5
set servo_x 3.7
set buf_x 5.9
set core_x 342.0
set row_left 7.5
set device_pitch 32.94            ;# three fingers and their ring, 0.4 um between rings

set row_a 78.0
set row_b 207.0
set resistor_y 8.4

load nirs_filter

# CAPACITORS
set core_a {}
set core_b {}
for {set k 0} {$k < 10} {incr k} {
    mosfet xcap_core_a$k [expr {$row_left + 16.27 + $k * $device_pitch}] $row_a $finger_w $finger_l 3
    lappend core_a xcap_core_a$k
}
mosfet xcap_servo [expr {$row_left + 5.98}] $row_b $finger_w $finger_l 1
mosfet xcap_buf [expr {$row_left + 12.36 + 11.125}] $row_b $finger_w $finger_l 2
set core_b_left [expr {$row_left + 12.36 + 22.65}]
for {set k 0} {$k < 9} {incr k} {
    mosfet xcap_core_b$k [expr {$core_b_left + 16.27 + $k * $device_pitch}] $row_b $finger_w $finger_l 3
    lappend core_b xcap_core_b$k
}

# RESISTORS
set core_r_x 315.0
resistor xr_servo res_high_po_1p41 10.0 $resistor_y 7.5 1
resistor xr_buf res_high_po_5p73 17.5 $resistor_y 7.6 1
resistor xr_core res_high_po_5p73 $core_r_x $resistor_y 2 4
load nirs_filter

# GUARD RING
# P-tap on vss around the block, metal1 on top
set ring [expr {0.8}]
set ring_right [expr {$width - 0.8}]
set ring_top [expr {$height - 0.8}]
foreach {x1 y1 x2 y2} [list \
        $ring $ring $ring_right $ring \
        $ring $ring_top $ring_right $ring_top \
        $ring $ring $ring $ring_top \
        $ring_right $ring $ring_right $ring_top] {
    rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect li [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect metal1 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}
foreach {x1 y1 x2 y2} [list \
        [expr {$ring + 0.5}] $ring [expr {$ring_right - 0.5}] $ring \
        [expr {$ring + 0.5}] $ring_top [expr {$ring_right - 0.5}] $ring_top \
        $ring [expr {$ring + 0.5}] $ring [expr {$ring_top - 0.5}] \
        $ring_right [expr {$ring + 0.5}] $ring_right [expr {$ring_top - 0.5}]] {
    rect psc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# SPINES
vwire metal3 $vss_x $ring [expr {$height - 2.0}] 1.0
via1 $vss_x $ring
via2 $vss_x $ring

# VSS STRAPS
# Every source and drain strip of a row on one metal2 line into a spine
proc row_strap {y names spine} {
    set left 1e9
    set right -1e9
    foreach name $names {
        lassign $::mos($name) x yc w l nf
        for {set j 0} {$j <= $nf} {incr j} {
            via1 [strip $name $j] $y
        }
        set left [expr {min($left, [strip $name 0])}]
        set right [expr {max($right, [strip $name $nf])}]
    }
    rect metal2 [expr {min($left, $spine) - 0.5}] [expr {$y - 0.25}] [expr {max($right, $spine) + 0.5}] [expr {$y + 0.25}]
    via2 $spine $y
}
row_strap $row_a $core_a $vss_x
row_strap $row_b [concat xcap_servo xcap_buf $core_b] $vss_x

# GATES
# The core's rows meet their spine at both pad lines, each small filter at one.
set core_low 1e9
set core_high 0
foreach row [list $core_a $core_b] {
    foreach side {bottom top} {
        set first ""
        foreach name $row {
            lassign [gatebar $name $side right] xv yv
            if {$first eq ""} {set first $xv}
        }
        hwire metal2 [expr {$first - 0.2}] [expr {$core_x + 0.3}] $yv 0.4
        via2 $core_x $yv
        set core_low [expr {min($core_low, $yv)}]
        set core_high [expr {max($core_high, $yv)}]
    }
}
lassign [gatebar xcap_servo bottom left] xv servo_gate_y
hwire metal2 [expr {$servo_x - 0.3}] [expr {$xv + 0.2}] $servo_gate_y 0.4
via2 $servo_x $servo_gate_y
lassign [gatebar xcap_buf top left] xv buf_gate_y
hwire metal2 [expr {$buf_x - 0.3}] [expr {$xv + 0.2}] $buf_gate_y 0.4
via2 $buf_x $buf_gate_y
# The lower bar takes the other finger's pad and turns down into the gap between the rows.
lassign [gatebar xcap_buf bottom left] xv yv
set gap_y [expr {($row_a + $row_b) / 2.0}]
vwire metal2 $xv $gap_y [expr {$yv + 0.2}] 0.4
hwire metal2 [expr {$buf_x - 0.3}] [expr {$xv + 0.2}] $gap_y 0.4
via2 $buf_x $gap_y

# RESISTOR ENDS
# Lower pads rise to the vdd plate, upper pads run on metal2 to their spines.
set servo_upper [expr {$resistor_y + 7.5 / 2.0 + 1.0}]
set buf_upper [expr {$resistor_y + 7.6 / 2.0 + 1.0}]
set core_upper [expr {$resistor_y + 2 / 2.0 + 1.0}]
stack15 10.0 [expr {$resistor_y - 7.5 / 2.0 - 1.0}]
foreach dx {-1.5 1.5} {
    stack15 [expr {17.5 + $dx}] [expr {$resistor_y - 7.6 / 2.0 - 1.0}]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$core_r_x + ($k - 1.5) * 6.21 + $dx}]
        stack15 $x [expr {$resistor_y - 2 / 2.0 - 1.0}]
        via1 $x $core_upper
    }
}
rect metal5 0 0 [expr {$width - 2.0}] 7.2

via1 10.0 $servo_upper
hwire metal2 [expr {$servo_x - 0.3}] 10.2 $servo_upper 0.4
via2 $servo_x $servo_upper
vwire metal3 $servo_x $servo_upper 207.0 0.6

set buf_riser 15.6
vwire metal1 17.5 $buf_upper $buf_riser 0.5
via1 17.5 $buf_riser
hwire metal2 [expr {$buf_x - 0.3}] 17.7 $buf_riser 0.4
via2 $buf_x $buf_riser
vwire metal3 $buf_x $buf_riser 266.0 0.6

hwire metal2 [expr {$core_r_x - 12.0}] [expr {$core_x + 0.3}] $core_upper 0.6
via2 $core_x $core_upper
vwire metal3 $core_x $core_upper [expr {$core_high + 0.3}] 1.0

# MIM ARRAY
# MIM units over both rows, bottom plates on the core's node and top plates on vss. The generator joins
# each column's top plates by their contact strips in metal4 and brings its bottom plates to a metal4
# line along the column's right side; the lines rise to a bar above the array, which meets the core's
# spine.
set mim_unit 25.0
# The top plate's contact is a centred strip a tenth of the plate wide (2.46 um, 366 via3 cuts a unit).
# The plate's spreading to it adds about 8 mohm to the array at an assumed 10 ohm/sq (design notes),
# against the 46 ohm in front of it. The full-plate contact's 368,000 cuts made the filter 30 MB of the
# IP's 39 MB of GDS and set the time of its DRC and extraction.
set mim_contact_cover 10
set mim_columns 11
set mim_rows 9
set column_pitch [expr {$mim_unit + 3.06}]
set row_pitch [expr {$mim_unit + 1.6}]
set mim_x 167.73
set mim_y 145.1
load nirs_filter_mim -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $mim_unit l $mim_unit nx $mim_columns ny $mim_rows ccov $mim_contact_cover]]
load nirs_filter
place nirs_filter_mim xmim $mim_x $mim_y

set array_left [expr {$mim_x - ($mim_columns * $column_pitch - 1.2) / 2.0}]
set array_top [expr {$mim_y + $mim_rows * $row_pitch / 2.0}]
set bar_y1 [expr {$array_top + 0.5}]
set bar_y2 [expr {$bar_y1 + 2.2}]
for {set k 0} {$k < $mim_columns} {incr k} {
    set line_x($k) [expr {$array_left + $k * $column_pitch + $mim_unit + 1.6}]
    vwire metal4 $line_x($k) [expr {$array_top - 0.6}] $bar_y2 0.52
    set plate_x [expr {$array_left + $k * $column_pitch + 0.2 + $mim_unit / 2.0}]
    # Vias down from the vss plate land in the gap between the fifth and sixth rows, where metal4 joins
    # the two rows' contact strips and no contact lies beneath.
    rect metal4 [expr {$plate_x - 3.08}] 184.0 [expr {$plate_x + 3.08}] 186.0
    for {set j -1} {$j <= 1} {incr j} {
        via4 [expr {$plate_x + 2.0 * $j}] 185.0
    }
}
rect metal4 [expr {$line_x(0) - 0.26}] $bar_y1 [expr {$core_x + 0.3}] $bar_y2
via3 $core_x [expr {($bar_y1 + $bar_y2) / 2.0}]

# PORT PLATES
# Metal5 at the left edge, where the top's straps arrive
rect metal5 0 176.0 [expr {$width - 0.5}] 181.0
stack35 $core_x 178.5
rect metal5 0 183.0 [expr {$width - 0.5}] 188.0
stack35 $vss_x 185.5
rect metal5 0 107.0 3.5 110.5
stack35 $vss_x 108.75
rect metal5 0 203.0 7.0 207.0
stack35 $servo_x 205.0
rect metal5 0 262.0 10.0 266.0
stack35 $buf_x 264.0

# PORTS
pin vdd metal5 0 0 1.6 5.0 1 inout power
pin vss metal5 0 183.0 1.6 188.0 2 inout ground
pin vdd_core metal5 0 176.0 1.6 181.0 3 output power
pin vdd_buf metal5 0 262.0 1.6 266.0 4 output power
pin vdd_servo metal5 0 203.0 1.6 207.0 5 output power

# WRITE
select top cell
puts "nirs_filter size [magic::i2u [box width]] x [magic::i2u [box height]] um"
gds write nirs_filter.gds
quit -noprompt
