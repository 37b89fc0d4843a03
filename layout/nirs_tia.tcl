# HELPERS
# Coordinates are in um of the top cell, on the 5 nm grid.

source [file join [file dirname [info script]] geometry.tcl]
source [file join [file dirname [info script]] top_helpers.tcl]

# metal1 to metal4
proc stack14 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# metal2 to metal4
proc stack24 {x y} {
    via2 $x $y
    via3 $x $y
}

# metal2 to metal5, for the supplies
proc stack25 {x y} {
    via2 $x $y
    via3 $x $y
    via4 $x $y
}

# LEAVES
# Each leaf is read from its own GDS and placed by its origin.

foreach cell {nirs_bias nirs_core nirs_servo nirs_buffer nirs_injector nirs_filter} {
    gds read $cell.gds
}

load nirs_tia

set inj_x 12.0
set inj_y 0.0
set core_x 26.0
set core_y 115.0                ;# core's in columns over the step capacitor
set servo_x 146.0
set servo_y 112.0
set buf_x 146.0                 ;# left edge in line with the servo's
set buf_y 216.0
set bias_x 14.0
set bias_y 190.0
set filter_x 359.0               ;# right of the decoupling and the servo, full height

place nirs_injector xinj $inj_x $inj_y
place nirs_core xcore $core_x $core_y
place nirs_servo xservo $servo_x $servo_y
place nirs_buffer xbuf $buf_x $buf_y
place nirs_bias xbias $bias_x $bias_y
place nirs_filter xfilter $filter_x 0.0

# leaf coordinates to the top's
proc inj {x y} {return [list [expr {$::inj_x + $x}] [expr {$::inj_y + $y}]]}
proc core {x y} {return [list [expr {$::core_x + $x}] [expr {$::core_y + $y}]]}
proc servo {x y} {return [list [expr {$::servo_x + $x}] [expr {$::servo_y + $y}]]}
proc buf {x y} {return [list [expr {$::buf_x + $x}] [expr {$::buf_y + $y}]]}
proc bias {x y} {return [list [expr {$::bias_x + $x}] [expr {$::bias_y + $y}]]}

# OUTLINE
set top_right 357.0
set filter_edge [expr {$filter_x + 2.0}]   ;# straps end on the filter's metal5 plates
set top_edge 270.0

# INPUT BUS
# One metal4 run in the gap between the injector and the core, from the pad pin on the left
# edge past the step capacitor and the core's in columns, on to the servo's sink.
set in_y 109.0
set in_end 142.0
hwire metal4 0 [expr {$in_end + 0.5}] $in_y 3.0

# up from the step capacitor's top plate, through the injector's column free of metal4
lassign [inj 86.6 48.0] bus_left bus_low
set bus_right [expr {$bus_left + 4.8}]
lassign [core 0 29.6] dummy bus_high
rect metal4 $bus_left $bus_low $bus_right [expr {$bus_high + 0.3}]

foreach in_x {73.0 77.0} {
    foreach dy {-2.4 -1.6 -0.8} {
        lassign [core $in_x [expr {29.6 + $dy}]] x y
        via3 $x $y
    }
}

# sink: down to metal3 beside the core, then into the servo's left pin
lassign [servo 0 12.5] dummy sink_y
via3 $in_end $in_y
via3 $in_end [expr {$in_y + 0.8}]
vwire metal3 $in_end [expr {$in_y - 0.6}] [expr {$sink_y + 0.35}] 0.8
hwire metal3 [expr {$in_end - 0.4}] [expr {$servo_x + 0.5}] $sink_y 0.7

# VO AND VSET
# Dropped from the core's metal2 lines, side by side on metal4 to the channel between core
# and servo, then up on metal3 to the servo's pins; vo goes on to the buffer.
lassign [core 88.0 40.6] vo_x vo_y
lassign [core 95.0 43.81] vset_x vset_y
set vo_column 139.5
set vset_column 141.5
lassign [servo 0 80.4] dummy servo_vo_y
lassign [servo 0 78.4] dummy servo_vset_y
lassign [buf 0 41.0] dummy buf_vo_y

stack24 $vo_x $vo_y
hwire metal4 [expr {$vo_x - 0.3}] [expr {$vo_column + 0.3}] $vo_y 0.6
via3 $vo_column $vo_y
vwire metal3 $vo_column [expr {$vo_y - 0.3}] [expr {$buf_vo_y + 0.4}] 0.5
hwire metal3 [expr {$vo_column - 0.25}] [expr {$servo_x + 0.5}] $servo_vo_y 0.7
hwire metal3 [expr {$vo_column - 0.25}] [expr {$buf_x + 0.5}] $buf_vo_y 0.8

stack24 $vset_x $vset_y
hwire metal4 [expr {$vset_x - 0.3}] [expr {$vset_column + 0.3}] $vset_y 0.5
via3 $vset_column $vset_y
vwire metal3 $vset_column [expr {$vset_y - 0.3}] [expr {$servo_vset_y + 0.35}] 0.5
hwire metal3 [expr {$vset_column - 0.25}] [expr {$servo_x + 0.5}] $servo_vset_y 0.7

# BIAS CHANNEL
# Tracks on metal4 just above the bias tree. Each pin rises on metal3 to its track; nb and
# nbuf run right, the injector's lines left into the left channel.
set bias_top [lindex [bias 0 27.9] 1]
set track(nb) 219.6
set track(nbuf) 220.6
set track(idac) 221.8
set track(vlo) 222.8
set track(vhi) 223.8

# left channel columns of the injector's lines
set channel_x(idac) 6.0
set channel_x(vlo) 5.0
set channel_x(vhi) 4.0

foreach {net x} {nb 4.6 nbuf 7.6 idac 16.555 vlo 20.4 vhi 25.09} {
    lassign [bias $x 27.1] pin_x($net) dummy
    vwire metal3 $pin_x($net) [expr {$bias_top - 0.6}] [expr {$track($net) + 0.25}] 0.4
    via3 $pin_x($net) $track($net)
}

# nb over the core to the replica's gate bar, clear of the core's metal4
lassign [core 102.8 44.715] nb_x nb_y
hwire metal4 [expr {$pin_x(nb) - 0.3}] [expr {$nb_x + 0.3}] $track(nb) 0.6
vwire metal4 $nb_x [expr {$nb_y - 0.2}] [expr {$track(nb) + 0.3}] 0.6
via1 $nb_x $nb_y
stack24 $nb_x $nb_y

# nbuf: past the vo column, down between servo and buffer to the buffer's bottom pin
set nbuf_column 144.0
set nbuf_y 209.5
lassign [buf 21.0 0] nbuf_pin buf_bottom
hwire metal4 [expr {$pin_x(nbuf) - 0.25}] [expr {$nbuf_column + 0.25}] $track(nbuf) 0.5
via3 $nbuf_column $track(nbuf)
vwire metal3 $nbuf_column [expr {$nbuf_y - 0.25}] [expr {$track(nbuf) + 0.25}] 0.4
via3 $nbuf_column $nbuf_y
hwire metal4 [expr {$nbuf_column - 0.25}] [expr {$nbuf_pin + 0.25}] $nbuf_y 0.5
via3 $nbuf_pin $nbuf_y
vwire metal3 $nbuf_pin [expr {$nbuf_y - 0.25}] [expr {$buf_bottom + 0.4}] 0.4

# idac, vlo and vhi down the left channel, then on metal2 into the injector's left pins
foreach {net pin_y reach} {idac 61.835 7.6 vlo 30.4 2.0 vhi 29.8 2.0} {
    set x $channel_x($net)
    hwire metal4 [expr {$x - 0.25}] [expr {$pin_x($net) + 0.25}] $track($net) 0.5
    via3 $x $track($net)
    lassign [inj $reach $pin_y] end y
    vwire metal3 $x [expr {$y - 0.25}] [expr {$track($net) + 0.25}] 0.4
    via2 $x $y
    hwire metal2 [expr {$x - 0.2}] $end $y 0.3
}

# CONTROL PINS
# The injector's lines come straight in on metal2 at the heights of its own pins.
set injector_pins {step 10.0 en_inj 13.6 dac0 15.4 dac1 16.0 dac2 16.6 dac3 17.2}
foreach {net y} $injector_pins {
    lassign [inj 2.0 $y] end dummy
    hwire metal2 0 $end $y 0.3
}

# en_bias to the bias tree's en and the core's en bar, iref to the bias tree
set en_bias_y 186.0
set iref_y 188.0
lassign [core 1.8 57.525] core_en_x core_en_y
lassign [bias 1.0 0] bias_en_x bias_bottom
lassign [bias 14.6 0] iref_x dummy
set bias_bottom [expr {$bias_bottom - 0.6}]

hwire metal2 0 [expr {$core_en_x + 0.25}] $en_bias_y 0.3
via1 $core_en_x $core_en_y
via2 $core_en_x $core_en_y
vwire metal3 $core_en_x $core_en_y $en_bias_y 0.4
via2 $core_en_x $en_bias_y
via2 $bias_en_x $en_bias_y
vwire metal3 $bias_en_x $en_bias_y [expr {$bias_bottom + 1.0}] 0.4

hwire metal2 0 [expr {$iref_x + 0.25}] $iref_y 0.3
via2 $iref_x $iref_y
vwire metal3 $iref_x $iref_y [expr {$bias_bottom + 1.0}] 0.4

# en_servo and hold straight up from the servo's top pins to the top edge
lassign [servo 0 94.6] dummy servo_top
foreach {net x} {en_servo 112.85 hold 116.3} {
    lassign [servo $x 0] control_x($net) dummy
    vwire metal3 $control_x($net) [expr {$servo_top - 1.0}] $top_edge 0.4
}

# en_buf: under the buffer on metal2, then up to the top edge clear of it
set en_buf_y 208.0
set en_buf_column 200.0
lassign [buf 23.0 0] en_buf_pin dummy
vwire metal3 $en_buf_pin [expr {$en_buf_y - 0.25}] [expr {$buf_bottom + 0.4}] 0.4
via2 $en_buf_pin $en_buf_y
hwire metal2 $en_buf_pin $en_buf_column $en_buf_y 0.3
via2 $en_buf_column $en_buf_y
vwire metal3 $en_buf_column [expr {$en_buf_y - 0.25}] $top_edge 0.4
set control_x(en_buf) $en_buf_column

# OUTPUT
# Up to the top edge beside the buffer, clear of the filter's capacitors
lassign [buf 42.4 40.0] out_x out_y
set out_column [expr {$out_x + 1.6}]
hwire metal4 [expr {$out_x - 1.6}] [expr {$out_column + 1.2}] $out_y 2.4
vwire metal4 $out_column [expr {$out_y - 1.2}] $top_edge 2.4
foreach dx {-1.2 -0.4} {
    foreach dy {-0.8 0 0.8} {
        via3 [expr {$out_x + $dx}] [expr {$out_y + $dy}]
    }
}

# SUPPLY
# Metal5 straps, 4.4 to 5 um wide. vdd_feed comes from the feed row under the bottom edge along the
# bottom, up the left side and into the filter at the right. The filter's three outputs return on the
# straps over the core's rail, across the servo's top and above the buffer; vss runs up the left edge,
# across above the core and under the servo into the filter.
set vss_left_x1 0.0
set vss_left_x2 5.0
set vdd_left_x1 6.8
set vdd_left_x2 11.2

# vdd_feed: bottom and left side
rect metal5 $vdd_left_x1 0 $filter_edge 5.0
rect metal5 $vdd_left_x1 0 $vdd_left_x2 181.0

# filtered supplies: the core's rail, the servo's top and the buffer's top
set vdd_core_y1 176.0
set vdd_core_y2 181.0
rect metal5 13.0 $vdd_core_y1 $filter_edge $vdd_core_y2
rect metal5 183.0 203.0 $filter_edge 207.0
rect metal5 147.5 262.0 $filter_edge 266.0

# vss: left side, above the core and under the servo
set vss_core_y1 183.0
set vss_core_y2 188.0
rect metal5 $vss_left_x1 0 $vss_left_x2 $vss_core_y2
rect metal5 $vss_left_x1 $vss_core_y1 $filter_edge $vss_core_y2
rect metal5 145.0 107.0 $filter_edge 110.5

# injector: metal2 stubs from the left straps into its supply pins
lassign [inj 2.0 12.4] end vss_y
stack25 2.5 $vss_y
hwire metal2 2.3 $end $vss_y 0.3
lassign [inj 2.0 13.0] end vdd_y
stack25 9.0 $vdd_y
hwire metal2 8.8 $end $vdd_y 0.3

# core: its metal2 vdd rail, and its vss guard ring raised on metal2 to the vss strap
lassign [core 0 63.2] dummy rail_y
lassign [core 0 64.6] dummy ring_y
set vss_stack_y 185.5
foreach x {47.0 70.0 95.0 118.0} {
    stack25 $x $rail_y
}
foreach x {40.0 62.0 87.0 112.0} {
    via1 $x $ring_y
    vwire metal2 $x [expr {$ring_y - 0.16}] [expr {$vss_stack_y + 0.25}] 0.5
    stack25 $x $vss_stack_y
}

# bias tree: vdd on metal4 from the left strap under the vss strap, vss down to the vss strap
lassign [bias 2.0 27.1] bias_vdd_x dummy
set bias_vdd_y 219.0
via4 9.0 178.5
vwire metal4 9.0 178.0 [expr {$bias_vdd_y + 0.4}] 0.8
hwire metal4 8.6 [expr {$bias_vdd_x + 0.5}] $bias_vdd_y 0.8
vwire metal3 $bias_vdd_x [expr {$bias_top - 1.0}] [expr {$bias_vdd_y + 0.4}] 1.0
foreach dx {-0.2 0.2} {
    via3 [expr {$bias_vdd_x + $dx}] $bias_vdd_y
}
lassign [bias 19.5 0] bias_vss_x dummy
vwire metal3 $bias_vss_x [expr {$vss_stack_y - 0.6}] [expr {$bias_bottom + 1.0}] 2.0
stack35 $bias_vss_x $vss_stack_y

# servo: vdd from the strap across its top, vss from the strap under it
lassign [servo 40.0 0] servo_vdd_x dummy
set servo_vdd_y 205.0            ;# on the pin's wide top part
foreach dx {-0.4 0.4} {
    via3 [expr {$servo_vdd_x + $dx}] $servo_vdd_y
}
via4 $servo_vdd_x $servo_vdd_y
lassign [servo 46.97 -0.6] servo_vss_x servo_bottom
vwire metal3 $servo_vss_x 108.0 [expr {$servo_bottom + 1.0}] 3.0
foreach dx {-1.0 1.0} {
    stack35 [expr {$servo_vss_x + $dx}] 108.75
}

# buffer: vdd into the strap above it, vss on metal4 over the servo's top down to the vss strap
lassign [buf 3.5 46.8] buf_vdd_x buf_vdd_y
foreach dx {-0.6 0.6} {
    via3 [expr {$buf_vdd_x + $dx}] 263.0
}
via4 $buf_vdd_x 263.2
lassign [buf 26.2 0] buf_vss_x dummy
vwire metal3 $buf_vss_x 211.4 [expr {$buf_bottom + 1.0}] 2.4
foreach dx {-0.6 0.6} {
    via3 [expr {$buf_vss_x + $dx}] 212.0
}
vwire metal4 $buf_vss_x [expr {$vss_stack_y - 0.6}] 212.4 1.6
via4 $buf_vss_x $vss_stack_y

# DECOUPLING
# MIM units from vdd_feed to vss in the free area right of the injector and under the servo. The
# generator joins each column's top plates in one metal4 sheet and its bottom plates in a metal4
# line along the column's right side. The sheets reach under the vdd_feed strap at the bottom;
# the lines rise to a metal4 bar under the vss strap.
set decouple_unit 25.0
set decouple_columns 5
set decouple_rows 4
set decouple_x 279.0
set decouple_y 53.6

load nirs_tia_decouple -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $decouple_unit l $decouple_unit nx $decouple_columns ny $decouple_rows]]
load nirs_tia
place nirs_tia_decouple xdecouple $decouple_x $decouple_y

# The generator steps columns by the plate, its 0.2 um surround, the bottom plate's contact
# column and 1.2 um of spacing, and rows by the plate and 1.6 um.
set column_pitch [expr {$decouple_unit + 3.06}]
set row_pitch [expr {$decouple_unit + 1.6}]
set array_left [expr {$decouple_x - ($decouple_columns * $column_pitch - 1.2) / 2.0}]
set array_top [expr {$decouple_y + $decouple_rows * $row_pitch / 2.0}]

# top plates into the vdd_feed strap
for {set k 0} {$k < $decouple_columns} {incr k} {
    set plate_x [expr {$array_left + $k * $column_pitch + 0.2 + $decouple_unit / 2.0}]
    for {set j -5} {$j <= 5} {incr j} {
        via4 [expr {$plate_x + 2.0 * $j}] 2.5
    }
}

# bottom plates up to the vss strap; the bar keeps 0.5 um from the sheets, where wide metal4 needs 0.4
set bar_y1 [expr {$array_top + 0.5}]
set bar_y2 [expr {$bar_y1 + 2.2}]
set bar_y [expr {($bar_y1 + $bar_y2) / 2.0}]
for {set k 0} {$k < $decouple_columns} {incr k} {
    set line_x($k) [expr {$array_left + $k * $column_pitch + $decouple_unit + 1.6}]
    vwire metal4 $line_x($k) [expr {$array_top - 0.6}] $bar_y2 0.52
}
set last [expr {$decouple_columns - 1}]
rect metal4 [expr {$line_x(0) - 0.26}] $bar_y1 [expr {$line_x($last) + 0.26}] $bar_y2
# via4 along the bar up to the strap's right end at x 345
for {set x [expr {$line_x(0) + 0.6}]} {$x < 344.0} {set x [expr {$x + 2.0}]} {
    via4 $x $bar_y
}

# SUPPLY FEED
# The feed row runs under the bottom edge, right of the supply pins. The vdd pin meets only the lower pads,
# on metal5. The upper pads rise on metal4 and metal5 into the vdd_feed strap along the bottom, so the
# whole supply current crosses the row.
set feed_units 22               ;# change with the unit list of nirs_feed in the schematic
set feed_unit_length 0.7
set feed_bottom -9.0

load nirs_tia_feed_resistor -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_5p73_draw [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
    [list l $feed_unit_length nx $feed_units]]
load nirs_tia

set resistor_pitch 6.21                             ;# generator's unit pitch at 5.73 um
set resistor_half [expr {$feed_units * $resistor_pitch / 2.0 + 0.535}]
set resistor_x [expr {12.7 + $resistor_half}]       ;# 1.5 um right of the vdd pin
set resistor_y [expr {$feed_bottom + 4.0}]          ;# tap ring 0.8 um above the edge
set resistor_left [expr {$resistor_x - $resistor_half}]
set resistor_right [expr {$resistor_x + $resistor_half}]
set lower_pad [expr {$resistor_y - 1.35}]
set upper_pad [expr {$resistor_y + 1.35}]
set upper_via [expr {$resistor_y + 2.15}]           ;# keeps the two metal5 plates 1.95 um apart
place nirs_tia_feed_resistor xfeed $resistor_x $resistor_y

# pin side: a metal5 plate from the vdd pin over the lower pads
rect metal5 $vdd_left_x1 $feed_bottom $resistor_right [expr {$lower_pad + 0.8}]

# strap side: a metal4 bar over the upper pads, and a metal5 plate from it into the vdd_feed strap. The
# bar stops 2.1 um below the decoupling sheets, which reach the old bottom edge on metal4.
rect metal4 [expr {$resistor_left + 0.3}] [expr {$upper_pad - 0.3}] [expr {$resistor_right - 0.3}] \
    [expr {$upper_via + 0.75}]
rect metal5 [expr {$resistor_left + 0.3}] [expr {$upper_via - 0.75}] [expr {$resistor_right - 0.3}] 2.0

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

# tap ring to vss: metal1 along its lower side, metal3 under the row to the vss strap
set ring_y [expr {$resistor_y - 2.995}]
hwire metal1 [expr {$resistor_left + 0.2}] [expr {$resistor_right - 0.2}] $ring_y 0.4
for {set x [expr {$resistor_left + 0.6}]} {$x < $resistor_right - 0.5} {set x [expr {$x + 0.72}]} {
    mcon $x $ring_y
}
for {set x [expr {$resistor_left + 1.0}]} {$x < $resistor_right - 0.9} {set x [expr {$x + 2.0}]} {
    via1 $x $ring_y
    via2 $x $ring_y
}
rect metal3 0.5 [expr {$feed_bottom + 0.4}] $resistor_right [expr {$ring_y + 0.25}]
foreach layer {metal3 metal4} {
    rect $layer 0.5 [expr {$feed_bottom + 0.4}] 4.5 [expr {$feed_bottom + 6.6}]
}
for {set y 1.5} {$y < 6.0} {set y [expr {$y + 2.0}]} {
    via3 2.5 [expr {$feed_bottom + $y}]
    via4 2.5 [expr {$feed_bottom + $y}]
}

# vss strap down to the new bottom edge
rect metal5 $vss_left_x1 $feed_bottom $vss_left_x2 1.6

# PORTS
# Every port is a pin at the cell's edge, on the metal of its wire.
set pin_top [expr {$feed_bottom + 1.6}]
pin vdd metal5 $vdd_left_x1 $feed_bottom $vdd_left_x2 $pin_top 1 inout power
pin vss metal5 $vss_left_x1 $feed_bottom $vss_left_x2 $pin_top 2 inout ground
pin in metal4 0 [expr {$in_y - 1.5}] 1.6 [expr {$in_y + 1.5}] 3 inout signal
pin out metal4 [expr {$out_column - 1.2}] [expr {$top_edge - 1.6}] [expr {$out_column + 1.2}] $top_edge 4 output signal
pin iref metal2 0 [expr {$iref_y - 0.15}] 1.6 [expr {$iref_y + 0.15}] 5 input signal
pin en_bias metal2 0 [expr {$en_bias_y - 0.15}] 1.6 [expr {$en_bias_y + 0.15}] 6 input signal
set index 7
foreach net {en_servo hold en_buf} {
    set x $control_x($net)
    pin $net metal3 [expr {$x - 0.2}] [expr {$top_edge - 1.6}] [expr {$x + 0.2}] $top_edge $index input signal
    incr index
}
foreach net {en_inj dac3 dac2 dac1 dac0 step} {
    set y [dict get $injector_pins $net]
    pin $net metal2 0 [expr {$y - 0.15}] 1.6 [expr {$y + 0.15}] $index input signal
    incr index
}

# WRITE
select top cell
puts "nirs_tia size [magic::i2u [box width]] x [magic::i2u [box height]] um"
gds write nirs_tia.gds
lef write nirs_tia -hide
quit -noprompt
