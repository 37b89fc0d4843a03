# HELPERS
# Coordinates are in um of the dual, on the 5 nm grid.

source [file join [file dirname [info script]] geometry.tcl]
source [file join [file dirname [info script]] top_helpers.tcl]

# metal1 to metal4
proc stack14 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# FEED RESISTORS
# One resistor row from the kit's generator serves both channels, centred on its origin.

gds read nirs_tia.gds

set feed_units 22               ;# change with the unit list of nirs_feed in the schematic
set feed_unit_length 0.7

load nirs_dual_feed_resistor
sky130::sky130_fd_pr__res_high_po_5p73_draw [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
    [list l $feed_unit_length nx $feed_units]]

# CHANNELS
# Both channels are the drawn nirs_tia with its five leaves, in the same orientation.

load nirs_dual

set channel_width 703.5
set channel_height 270.0
set gap 20.0                    ;# bare substrate between the two columns
set base 9.0                    ;# feed strip under each channel

# Pin lines left of each channel as net, pin height and offset from the channel's left edge. The
# left-edge pins turn down to the bottom edge: the lower the pin, the nearer its line to the channel,
# so no two lines cross. in keeps 3.75 um from its neighbours on either side.
set left_lines {step 10.0 -1.5 en_inj 13.6 -2.5 dac0 15.4 -3.5 dac1 16.0 -4.5 dac2 16.6 -5.5
    dac3 17.2 -6.5 en_bias 186.0 -17.5 iref 188.0 -18.5}
set line_width 0.5              ;# as wide as the via2 pad
set in_y 109.0                  ;# the channel's in pin
set in_column -12.0
set in_width 3.0
set out_column 190.0            ;# the channel's metal4 out pin at its top edge
set out_width 2.4
set top_pins {en_servo 258.85 hold 262.3 en_buf 200.0}  ;# the channel's metal3 pins at its top edge
set supply_pins {vdd 6.8 11.2 vss 0.0 5.0}              ;# its metal5 pins at its bottom edge

# Each column runs from the outer edge of its last pin line, iref's, to the channel's right edge.
set strip_left [expr {$line_width / 2.0 - [lindex $left_lines end]}]
set column_width [expr {$strip_left + $channel_width}]
set dual_width [expr {2.0 * $column_width + $gap}]

set origin(a) $strip_left
set origin(b) [expr {$strip_left + $column_width + $gap}]

place nirs_tia xa $origin(a) $base
place nirs_tia xb $origin(b) $base

# ROUTES AND FEED OF ONE CHANNEL
# Drawn by one procedure from the channel's origin, so that the two channels differ only in position.
# The channel sits on the feed strip; its lines and pins reach down through the strip to the edge.
proc channel_routes {suffix x0} {
    global left_lines line_width in_y in_column in_width out_column out_width top_pins channel_width
    global channel_height supply_pins pins base
    global feed_units

    # control lines, metal2 out of the channel's pins and metal3 down to the bottom edge
    foreach {net y column} $left_lines {
        set x [expr {$x0 + $column}]
        set y [expr {$y + $base}]
        hwire metal2 [expr {$x - 0.2}] [expr {$x0 + 0.5}] $y 0.3
        via2 $x $y
        vwire metal3 $x 0 [expr {$y + 0.25}] $line_width
        set half [expr {$line_width / 2.0}]
        set pins(${net}_$suffix) [list metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 1.6 input signal]
    }

    # in, one metal4 run at the width of the channel's own input bus
    set x [expr {$x0 + $in_column}]
    set half [expr {$in_width / 2.0}]
    hwire metal4 [expr {$x - $half}] [expr {$x0 + 0.5}] [expr {$in_y + $base}] $in_width
    vwire metal4 $x 0 [expr {$in_y + $base + $half}] $in_width
    set pins(in_$suffix) [list metal4 [expr {$x - $half}] 0 [expr {$x + $half}] 1.6 inout signal]

    # out, already at the top edge
    set x [expr {$x0 + $out_column}]
    set half [expr {$out_width / 2.0}]
    set top [expr {$channel_height + $base}]
    rect metal4 [expr {$x - $half}] [expr {$top - 1.6}] [expr {$x + $half}] $top
    set pins(out_$suffix) [list metal4 [expr {$x - $half}] [expr {$top - 1.6}] [expr {$x + $half}] $top \
        output signal]

    # pins that the channel already has at the dual's edges, covered on their own metal
    foreach {net x} $top_pins {
        set x [expr {$x0 + $x}]
        rect metal3 [expr {$x - 0.2}] [expr {$top - 1.6}] [expr {$x + 0.2}] $top
        set pins(${net}_$suffix) [list metal3 [expr {$x - 0.2}] [expr {$top - 1.6}] [expr {$x + 0.2}] $top \
            input signal]
    }

    # vss pin straight up into the channel's vss strap
    lassign $supply_pins dummy vdd_left vdd_right dummy vss_left vss_right
    rect metal5 [expr {$x0 + $vss_left}] 0 [expr {$x0 + $vss_right}] [expr {$base + 1.6}]
    set pins(vss_$suffix) [list metal5 [expr {$x0 + $vss_left}] 0 [expr {$x0 + $vss_right}] 1.6 inout ground]

    # feed row right of the supply pins
    # The vdd pin meets only the lower pads, on metal5. The upper pads rise on metal4 and metal5 into the
    # channel's vdd strap at its bottom edge, so the channel's whole supply current crosses the row.
    set resistor_pitch 6.21                             ;# generator's unit pitch at 5.73 um
    set resistor_half [expr {$feed_units * $resistor_pitch / 2.0 + 0.535}]
    set resistor_x [expr {$x0 + 12.7 + $resistor_half}] ;# 1.5 um right of the vdd pin
    set resistor_y 4.0                                  ;# tap ring 0.8 um above the edge
    set resistor_left [expr {$resistor_x - $resistor_half}]
    set resistor_right [expr {$resistor_x + $resistor_half}]
    set lower_pad [expr {$resistor_y - 1.35}]
    set upper_pad [expr {$resistor_y + 1.35}]
    set upper_via [expr {$resistor_y + 2.15}]           ;# keeps the two metal5 plates 1.95 um apart
    place nirs_dual_feed_resistor rfeed_$suffix $resistor_x $resistor_y

    # pin side: the pin and a metal5 plate over the lower pads
    set pin_left [expr {$x0 + $vdd_left}]
    set pin_right [expr {$x0 + $vdd_right}]
    rect metal5 $pin_left 0 $resistor_right [expr {$lower_pad + 0.8}]
    set pins(vdd_$suffix) [list metal5 $pin_left 0 $pin_right 1.6 inout power]

    # channel side: a metal4 bar over the upper pads, and a metal5 plate from it into the vdd strap. The
    # bar stops 2.1 um below the channel, whose decoupling sheets reach its bottom edge on metal4.
    rect metal4 [expr {$resistor_left + 0.3}] [expr {$upper_pad - 0.3}] [expr {$resistor_right - 0.3}] \
        [expr {$upper_via + 0.75}]
    rect metal5 [expr {$resistor_left + 0.3}] [expr {$upper_via - 0.75}] [expr {$resistor_right - 0.3}] \
        [expr {$base + 2.0}]

    # Each pad takes two stacks: about 55 uA a unit at 22 units, against 0.29 mA for one via1.
    for {set k 0} {$k < $feed_units} {incr k} {
        set x [expr {$resistor_x + ($k - ($feed_units - 1) / 2.0) * $resistor_pitch}]
        foreach dx {-1.5 1.5} {
            stack14 [expr {$x + $dx}] $lower_pad
            via4 [expr {$x + $dx}] $lower_pad
            stack14 [expr {$x + $dx}] $upper_pad
            via4 [expr {$x + $dx}] $upper_via
        }
    }

    # tap ring to vss: metal1 along its lower side, metal3 under the row to the vss pin
    set ring_y [expr {$resistor_y - 2.995}]
    hwire metal1 [expr {$resistor_left + 0.2}] [expr {$resistor_right - 0.2}] $ring_y 0.4
    for {set x [expr {$resistor_left + 0.6}]} {$x < $resistor_right - 0.5} {set x [expr {$x + 0.72}]} {
        mcon $x $ring_y
    }
    for {set x [expr {$resistor_left + 1.0}]} {$x < $resistor_right - 0.9} {set x [expr {$x + 2.0}]} {
        via1 $x $ring_y
        via2 $x $ring_y
    }
    rect metal3 [expr {$x0 + 0.5}] 0.4 $resistor_right [expr {$ring_y + 0.25}]
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x0 + 0.5}] 0.4 [expr {$x0 + 4.5}] 6.6
    }
    for {set y 1.5} {$y < 6.0} {set y [expr {$y + 2.0}]} {
        via3 [expr {$x0 + 2.5}] $y
        via4 [expr {$x0 + 2.5}] $y
    }
}

channel_routes a $origin(a)
channel_routes b $origin(b)

# SUBSTRATE
# The marker takes channel b's substrate apart from channel a's from the middle of the gap, so that
# vss_a and vss_b stay two nets in extraction; the benches join them through rsubstrate.
set split_x [expr {$column_width + $gap / 2.0}]
rect isosub $split_x 0 $dual_width [expr {$channel_height + $base}]

# PORTS
# Every port is a pin at the dual's edge, numbered in the order of the schematic's subcircuit line.
set ports {vdd_a vss_a vdd_b vss_b in_a out_a in_b out_b}
foreach suffix {a b} {
    foreach net {iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step} {
        lappend ports ${net}_$suffix
    }
}
set index 1
foreach name $ports {
    lassign $pins($name) layer x1 y1 x2 y2 direction use
    pin $name $layer $x1 $y1 $x2 $y2 $index $direction $use
    incr index
}

# WRITE
select top cell
puts "nirs_dual size [magic::i2u [box width]] x [magic::i2u [box height]] um"
gds write nirs_dual.gds
lef write nirs_dual -hide
quit -noprompt
