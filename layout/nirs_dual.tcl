# HELPERS
# Coordinates are in um of the dual, on the 5 nm grid.

source [file join [file dirname [info script]] geometry.tcl]
source [file join [file dirname [info script]] top_helpers.tcl]

gds read nirs_tia.gds

# CHANNELS
# Both channels are the drawn nirs_tia with its six leaves and its feed row, in the same orientation.

load nirs_dual

set channel_width 703.5
set channel_height 270.0
set gap 20.0                    ;# bare substrate between the two columns
set base 9.0                    ;# each channel's feed row reaches this far under its origin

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
set supply_pins {vdd 6.8 11.2 power vss 0.0 5.0 ground} ;# its metal5 pins at its bottom edge

# Each column runs from the outer edge of its last pin line, iref's, to the channel's right edge.
set strip_left [expr {$line_width / 2.0 - [lindex $left_lines end]}]
set column_width [expr {$strip_left + $channel_width}]
set dual_width [expr {2.0 * $column_width + $gap}]

set origin(a) $strip_left
set origin(b) [expr {$strip_left + $column_width + $gap}]

place nirs_tia xa $origin(a) $base
place nirs_tia xb $origin(b) $base

# ROUTES OF ONE CHANNEL
# Drawn by one procedure from the channel's origin, so that the two channels differ only in position.
# The lines and pins left of the channel reach down past its feed row to the edge.
proc channel_routes {suffix x0} {
    global left_lines line_width in_y in_column in_width out_column out_width top_pins channel_width
    global channel_height supply_pins pins base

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

    # supply pins that the channel already has at the bottom edge, covered on their own metal
    foreach {net left right use} $supply_pins {
        set x1 [expr {$x0 + $left}]
        set x2 [expr {$x0 + $right}]
        rect metal5 $x1 0 $x2 1.6
        set pins(${net}_$suffix) [list metal5 $x1 0 $x2 1.6 inout $use]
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
