snap internal
drc off
set top nirs_injector
load $top -silent

# HELPERS

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc centred {x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    box values [um [expr {$x - $hw}]] [um [expr {$y - $hh}]] [um [expr {$x + $hw}]] [um [expr {$y + $hh}]]
}

# Strips are narrower than via1, so m1 is stretched along them for the enclosure rule.
proc via1 {x y {along y}} {
    if {$along eq "y"} {centred $x $y 0.26 0.32} else {centred $x $y 0.32 0.26}
    paint m1
    centred $x $y 0.26 0.26
    paint via1
}

proc via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
}

# pin from m1 to m3
proc stack {x y} {
    centred $x $y 0.26 0.26
    sky130::via1_draw
    via2 $x $y
}

# generated device, one cell per size
proc place {generator parameters x y} {
    global top
    set cell [string map {sky130_fd_pr__ "" . p} $generator]
    foreach key {w l nf} {
        if {[dict exists $parameters $key]} {
            append cell _${key}[string map {. p} [dict get $parameters $key]]
        }
    }
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        box values 0 0 0 0
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
        load $top
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# tap strip along a line
proc tap {diffusion contact x0 y0 x1 y1} {
    if {$y0 == $y1} {
        rect $diffusion [expr {$x0 - 0.3}] [expr {$y0 - 0.205}] [expr {$x1 + 0.3}] [expr {$y0 + 0.205}]
        rect $contact [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y0 + 0.085}]
        rect li [expr {$x0 - 0.165}] [expr {$y0 - 0.085}] [expr {$x1 + 0.165}] [expr {$y0 + 0.085}]
        rect mcon [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y0 + 0.085}]
        rect m1 [expr {$x0 - 0.145}] [expr {$y0 - 0.115}] [expr {$x1 + 0.145}] [expr {$y0 + 0.115}]
    } else {
        rect $diffusion [expr {$x0 - 0.205}] [expr {$y0 - 0.3}] [expr {$x0 + 0.205}] [expr {$y1 + 0.3}]
        rect $contact [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x0 + 0.085}] [expr {$y1 + 0.085}]
        rect li [expr {$x0 - 0.085}] [expr {$y0 - 0.165}] [expr {$x0 + 0.085}] [expr {$y1 + 0.165}]
        rect mcon [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x0 + 0.085}] [expr {$y1 + 0.085}]
        rect m1 [expr {$x0 - 0.115}] [expr {$y0 - 0.145}] [expr {$x0 + 0.115}] [expr {$y1 + 0.145}]
    }
}

proc ring {diffusion contact x0 y0 x1 y1} {
    tap $diffusion $contact $x0 $y0 $x1 $y0
    tap $diffusion $contact $x0 $y1 $x1 $y1
    tap $diffusion $contact $x0 $y0 $x0 $y1
    tap $diffusion $contact $x1 $y0 $x1 $y1
}

# CHANNEL TRACKS
# Every logic pin drops an m3 stub at its own x onto its net's m2 track, so stubs never cross.
# The in track lies last, away from step and its NAND nets. Next to them it took 0.27 fF from step,
# whose full-swing edge ahead of the plate's read as 8 % of error in the test-mode bandwidth.

set tracks {step nand_step_mid step_n step_n_late vss vdd en enable_n enable dac0 dac1 dac2 dac3
    select0_n select1_n select2_n select3_n select0 select1 select2 select3
    nand0_mid nand1_mid nand2_mid nand3_mid
    drive1 drive_n drive drain0 drain1 drain2 drain3 plate vhi vlo in}
set channel_base 10.0
set track_pitch 0.6
set index 0
foreach net $tracks {
    set track_y($net) [expr {$channel_base + $track_pitch * $index}]
    set track_left($net) 1e9
    set track_right($net) -1e9
    incr index
}

proc stub {net x y} {
    global track_y track_left track_right
    set ty $track_y($net)
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
    via2 $x $ty
    set track_left($net) [expr {min($track_left($net), $x)}]
    set track_right($net) [expr {max($track_right($net), $x)}]
}

# LOGIC ROWS

set nfet_top 8.3
set pfet_bottom 32.6
set slot_gap 0.4

proc mos {kind width fingers drain gate source} {
    global nfet_top pfet_bottom slot_gap cursor
    set finger_width [expr {double($width) / $fingers}]
    set half [expr {$finger_width / 2.0}]
    if {$kind eq "pfet"} {
        set generator sky130_fd_pr__pfet_01v8
        set y [expr {$pfet_bottom + $half}]
        set pad [expr {$half + 0.32}]
        set toward -1
    } else {
        set generator [expr {$kind eq "nlvt" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__nfet_01v8"}]
        set y [expr {$nfet_top - $half}]
        set pad [expr {$half + 0.275}]
        set toward 1
    }
    if {$kind eq "nlvt"} {set cursor [expr {$cursor + 0.6}]}
    if {$fingers == 1} {
        set x [expr {$cursor + 1.0}]
        place $generator [list w $finger_width l 0.15 nf 1 guard 0] $x $y

        # gate pin, far pad grown to the m1 area rule
        set far [expr {$y - $toward * $pad}]
        rect m1 [expr {$x - 0.145}] [expr {$far - $toward * 0.115}] [expr {$x + 0.145}] [expr {$far - $toward * 0.25}]
        set gy [expr {$y + $toward * ($pad + 0.5)}]
        rect m1 [expr {$x - 0.145}] [expr {$y + $toward * $pad}] [expr {$x + 0.145}] $gy
        stack $x $gy
        stub $gate $x $gy

        rect m1 [expr {$x - 0.82}] [expr {$y - 0.115}] [expr {$x - 0.22}] [expr {$y + 0.115}]
        stack [expr {$x - 0.82}] $y
        stub $source [expr {$x - 0.82}] $y

        rect m1 [expr {$x + 0.22}] [expr {$y - 0.115}] [expr {$x + 0.82}] [expr {$y + 0.115}]
        stack [expr {$x + 0.82}] $y
        stub $drain [expr {$x + 0.82}] $y
        set cursor [expr {$x + 1.0 + $slot_gap}]
    } else {
        set span [expr {0.48 * $fingers}]
        set x [expr {$cursor + 0.76 + $span / 2.0}]
        place $generator [list w $finger_width l 0.15 nf $fingers guard 0] $x $y
        set first [expr {$x - $span / 2.0}]
        set last [expr {$x + $span / 2.0}]

        # Odd fingers contact the gate on top and even ones below, so an m1 C joins both rows.
        set bar [expr {$first - 0.57}]
        set top_end $bar
        set bottom_end $bar
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set fx [expr {$first + 0.24 + 0.48 * $finger}]
            if {$finger % 2} {set top_end $fx} else {set bottom_end $fx}
        }
        rect m1 [expr {$bar - 0.13}] [expr {$y + $pad - 0.115}] [expr {$top_end + 0.145}] [expr {$y + $pad + 0.115}]
        rect m1 [expr {$bar - 0.13}] [expr {$y - $pad - 0.115}] [expr {$bottom_end + 0.145}] [expr {$y - $pad + 0.115}]
        rect m1 [expr {$bar - 0.13}] [expr {$y - $pad - 0.115}] [expr {$bar + 0.13}] [expr {$y + $pad + 0.115}]
        stack $bar [expr {$y + $toward * $pad}]
        stub $gate $bar [expr {$y + $toward * $pad}]

        # drains on odd strips, sources on even
        set drain_y [expr {$y + $finger_width / 4.0}]
        set source_y [expr {$y - $finger_width / 4.0}]
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set sx [expr {$first + 0.48 * $strip}]
            via1 $sx [expr {$strip % 2 ? $drain_y : $source_y}]
        }
        set drain_pin [expr {$last + 0.6}]
        set source_pin [expr {$last + 1.4}]
        rect m2 [expr {$first - 0.25}] [expr {$drain_y - 0.15}] [expr {$drain_pin + 0.2}] [expr {$drain_y + 0.15}]
        rect m2 [expr {$first - 0.25}] [expr {$source_y - 0.15}] [expr {$source_pin + 0.2}] [expr {$source_y + 0.15}]
        via2 $drain_pin $drain_y
        stub $drain $drain_pin $drain_y
        via2 $source_pin $source_y
        stub $source $source_pin $source_y
        set cursor [expr {$source_pin + 0.2 + $slot_gap}]
    }
    if {$kind eq "nlvt"} {set cursor [expr {$cursor + 0.6}]}
}

# The two level switches are mirror images with the plate between them. Each gate line leaves its switch on
# the outer side, behind the level's own stub, so the level shields the plate's stub from the gate line and
# both lines see the same wiring.
set switch_width 3
proc level_switch {width level gate side} {
    global nfet_top slot_gap cursor
    set half [expr {$width / 2.0}]
    set y [expr {$nfet_top - $half}]
    set pad [expr {$half + 0.275}]
    set outward [expr {$side eq "left" ? -1 : 1}]
    set x [expr {$cursor + 0.6 + ($side eq "left" ? 1.64 : 1.0)}]
    place sky130_fd_pr__nfet_01v8_lvt [list w $width l 0.15 nf 1 guard 0] $x $y

    # gate pin, carried outward past the level's stub
    set far [expr {$y - $pad}]
    rect m1 [expr {$x - 0.145}] [expr {$far - 0.115}] [expr {$x + 0.145}] [expr {$far - 0.25}]
    set gy [expr {$y + $pad + 0.5}]
    set gx [expr {$x + $outward * 1.64}]
    rect m1 [expr {$x - 0.145}] [expr {$y + $pad}] [expr {$x + 0.145}] [expr {$gy + 0.145}]
    rect m1 [expr {min($x, $gx) - 0.145}] [expr {$gy - 0.145}] [expr {max($x, $gx) + 0.145}] [expr {$gy + 0.145}]
    stack $gx $gy
    stub $gate $gx $gy

    set level_x [expr {$x + $outward * 0.82}]
    set plate_x [expr {$x - $outward * 0.82}]
    rect m1 [expr {min($level_x, $x + $outward * 0.22)}] [expr {$y - 0.115}] [expr {max($level_x, $x + $outward * 0.22)}] [expr {$y + 0.115}]
    stack $level_x $y
    stub $level $level_x $y
    rect m1 [expr {min($plate_x, $x - $outward * 0.22)}] [expr {$y - 0.115}] [expr {max($plate_x, $x - $outward * 0.22)}] [expr {$y + 0.115}]
    stack $plate_x $y
    stub plate $plate_x $y
    set cursor [expr {$x + ($side eq "left" ? 1.0 : 1.64) + $slot_gap + 0.6}]
}

# feeds from the DAC array
set feed_x(vdd) 2.5
set feed_x(drain0) 3.5
set feed_x(drain1) 4.5
set feed_x(drain2) 5.5
set feed_x(drain3) 6.5
set feed_x(idac) 7.5
set cursor 8.4

# enable
mos pfet 0.84 1 enable_n en vdd
mos nfet 0.42 1 enable_n en vss
mos pfet 0.84 1 enable enable_n vdd
mos nfet 0.42 1 enable enable_n vss

# bit decode
foreach bit {0 1 2 3} {
    mos pfet 0.84 1 select${bit}_n enable vdd
    mos pfet 0.84 1 select${bit}_n dac${bit} vdd
    mos nfet 0.84 1 select${bit}_n enable nand${bit}_mid
    mos nfet 0.84 1 nand${bit}_mid dac${bit} vss
    mos pfet 0.84 1 select${bit} select${bit}_n vdd
    mos nfet 0.42 1 select${bit} select${bit}_n vss
}

# steering around the step capacitor feeds
foreach bit {0 1} width {0.5 1} {
    mos pfet $width 1 in select${bit}_n drain${bit}
    mos pfet $width 1 vss select${bit} drain${bit}
}
set feed_x(plate) [expr {$cursor + 0.5}]
set feed_x(in) [expr {$feed_x(plate) + 3.5}]
set cursor [expr {$feed_x(in) + 0.6}]
foreach bit {2 3} width {2 4} {
    mos pfet $width 1 in select${bit}_n drain${bit}
    mos pfet $width 1 vss select${bit} drain${bit}
}

# step drive
mos pfet 3 1 step_n enable vdd
mos pfet 3 1 step_n step vdd
mos nfet 2 1 step_n enable nand_step_mid
mos nfet 2 1 nand_step_mid step vss
mos pfet 4 1 drive1 step_n vdd
mos nfet 2 1 drive1 step_n vss
mos pfet 2.8 1 step_n_late vss step_n
mos nfet 1.4 1 step_n_late vdd step_n
mos pfet 18 4 drive_n drive1 vdd
mos nfet 5 2 drive_n drive1 vss
mos pfet 18 4 drive step_n_late vdd
mos nfet 5 2 drive step_n_late vss
mos pfet 4 1 drive drive_n vdd
mos nfet 2 1 drive drive_n vss
mos pfet 4 1 drive_n drive vdd
mos nfet 2 1 drive_n drive vss

# low-swing switches
level_switch $switch_width vhi drive left
level_switch $switch_width vlo drive_n right
set logic_end $cursor

# DAC ARRAY
# Common centroid, each bit symmetric about the centre (r is a reference diode, digits are bits).
# The outer ring of the 7 x 6 grid holds dummies with every terminal on vdd.

set dac_x 15.5
set dac_y 47.5
set dac_pitch 10.0
set dac_map {
    {3 r 2 r 3}
    {3 1 0 2 3}
    {3 2 r 1 3}
    {3 r 2 r 3}
}
set row_offset(vdd) -3.2
set row_offset(drain0) -1.6
set row_offset(drain1) 0.0
set row_offset(drain2) 1.6
set row_offset(drain3) 3.2
set row_offset(idac) 4.335
set dac_right [expr {$dac_x + 6 * $dac_pitch + 4.8}]

for {set row 0} {$row < 6} {incr row} {
    set y [expr {$dac_y + $row * $dac_pitch}]
    set active_row [expr {$row >= 1 && $row <= 4}]
    set nets [expr {$active_row ? {vdd drain0 drain1 drain2 drain3 idac} : {vdd}}]
    foreach net $nets {
        set ty [expr {$y + $row_offset($net)}]
        set height [expr {$net eq "idac" ? 0.3 : 0.4}]
        rect m2 [expr {$feed_x($net) - 0.3}] [expr {$ty - $height / 2}] $dac_right [expr {$ty + $height / 2}]
        via2 $feed_x($net) $ty
    }
    via1 [expr {$dac_x - 6.0}] [expr {$y + $row_offset(vdd)}]

    for {set column 0} {$column < 7} {incr column} {
        set x [expr {$dac_x + $column * $dac_pitch}]
        place sky130_fd_pr__pfet_01v8 {w 8 l 4 nf 2 guard 0} $x $y
        set vdd_y [expr {$y + $row_offset(vdd)}]

        # gate bar
        rect m1 [expr {$x - 4.125}] [expr {$y + 4.205}] [expr {$x + 4.125}] [expr {$y + 4.465}]
        via1 [expr {$x - 4.29}] $vdd_y
        via1 [expr {$x + 4.29}] $vdd_y
        set role d
        if {$active_row && $column >= 1 && $column <= 5} {
            set role [lindex $dac_map [expr {4 - $row}] [expr {$column - 1}]]
        }
        if {$role eq "d"} {
            rect m1 [expr {$x - 4.405}] [expr {$y + 3.9}] [expr {$x - 4.0}] [expr {$y + 4.465}]
            via1 $x $vdd_y
        } elseif {$role eq "r"} {
            rect m1 [expr {$x - 0.115}] [expr {$y + 3.9}] [expr {$x + 0.115}] [expr {$y + 4.3}]
            via1 [expr {$x - 2.145}] [expr {$y + $row_offset(idac)}] x
        } else {
            via1 $x [expr {$y + $row_offset(drain$role)}]
            via1 [expr {$x - 2.145}] [expr {$y + $row_offset(idac)}] x
        }
    }
}

# well and tap ring
set ring_left [expr {$dac_x - 6.0}]
set ring_right [expr {$dac_x + 66.0}]
set ring_bottom [expr {$dac_y - 6.0}]
set ring_top [expr {$dac_y + 56.0}]
rect nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
ring nsd nsc $ring_left $ring_bottom $ring_right $ring_top

# Tap columns between the device columns keep every pdiff within 15 um of a tap (LU.3).
for {set column 0} {$column < 6} {incr column} {
    set x [expr {$dac_x + $column * $dac_pitch + $dac_pitch / 2.0}]
    tap nsd nsc $x $ring_bottom $x $ring_top
    for {set row 0} {$row < 6} {incr row} {
        via1 $x [expr {$dac_y + $row * $dac_pitch + $row_offset(vdd)}]
    }
}

# trunks down to the channel
set vdd_top [expr {$dac_y + 5 * $dac_pitch + $row_offset(vdd)}]
rect m3 [expr {$feed_x(vdd) - 0.15}] $vdd_top [expr {$feed_x(vdd) + 0.15}] $track_y(vdd)
via2 $feed_x(vdd) $track_y(vdd)
foreach bit {0 1 2 3} {
    set x $feed_x(drain$bit)
    set from [expr {$dac_y + 4 * $dac_pitch + $row_offset(drain$bit)}]
    stub drain$bit $x $from
}
rect m3 [expr {$feed_x(idac) - 0.15}] [expr {$dac_y + $dac_pitch + $row_offset(idac)}] \
    [expr {$feed_x(idac) + 0.15}] [expr {$dac_y + 4 * $dac_pitch + $row_offset(idac)}]

# PFET ROW WELL AND TAP
set well_top 39.2
set tap_y 38.5
rect nwell 8.0 31.5 [expr {$logic_end + 2.0}] $well_top
tap nsd nsc 8.6 $tap_y [expr {$logic_end + 1.4}] $tap_y
rect m1 [expr {$feed_x(vdd) - 0.2}] [expr {$tap_y - 0.115}] 8.6 [expr {$tap_y + 0.115}]
stack $feed_x(vdd) $tap_y
set track_left(vdd) [expr {min($track_left(vdd), $feed_x(vdd))}]

# DECOUPLING AND STEP CAPACITORS

set step_x [expr {$feed_x(plate) + 3.0}]
set step_y 47.0
set cap_right [expr {max($logic_end + 6.0, $step_x + 87.5)}]
set cap_pitch_x 23.5
set cap_low 56.5
set cap_high 84.0
set columns {}
for {set column 0} {$column < 4} {incr column} {
    lappend columns [expr {$cap_right - (3 - $column) * $cap_pitch_x}]
}
foreach cx $columns {
    foreach cy [list $cap_low $cap_high] {
        place sky130_fd_pr__cap_mim_m3_1 {w 20 l 25} $cx $cy
    }
    set plate_x [expr {$cx - 0.73}]
    rect m4 [expr {$plate_x - 1.0}] [expr {$cap_low}] [expr {$plate_x + 1.0}] 41.5
    rect m4 [expr {$plate_x - 1.0}] [expr {$cap_high}] [expr {$plate_x + 1.0}] 98.5
    rect m3 [expr {$cx - 1.0}] [expr {$cap_low + 12.6}] [expr {$cx + 1.0}] [expr {$cap_high - 12.6}]
}
foreach cy [list $cap_low $cap_high] {
    for {set column 0} {$column < 3} {incr column} {
        set left [lindex $columns $column]
        rect m3 [expr {$left + 10.8}] [expr {$cy - 1.0}] [expr {$left + $cap_pitch_x - 10.8}] [expr {$cy + 1.0}]
    }
}
set first_plate [expr {[lindex $columns 0] - 1.73}]
set vhi_x [expr {$cap_right + 12.5}]
rect m4 $first_plate 40.5 [expr {$cap_right + 0.27}] 41.5
rect m4 $first_plate 97.5 [expr {$vhi_x + 0.5}] 98.5
rect m4 [expr {$vhi_x - 0.5}] 41.0 [expr {$vhi_x + 0.5}] 98.5

set feed_x(vlo) [expr {$cap_right - 5.0}]
via3 $feed_x(vlo) 41.0
stub vlo $feed_x(vlo) 41.0
set feed_x(vss) [expr {$cap_right - 3.0}]
stub vss $feed_x(vss) [expr {$cap_low - 12.2}]
via3 $vhi_x 41.5
stub vhi $vhi_x 41.5

# The step capacitor sits over the steering switches to keep the in wire short.
place sky130_fd_pr__cap_mim_m3_1 {w 7.07 l 7.07} $step_x $step_y
stub plate $feed_x(plate) [expr {$step_y - 3.4}]
rect m4 [expr {$feed_x(in) - 0.5}] $step_y [expr {$feed_x(in) + 0.5}] 41.8
via3 $feed_x(in) 41.8
stub in $feed_x(in) 41.8

# TRACKS, GUARD RING AND PORTS

set block_right [expr {$vhi_x + 3.0}]
set block_top [expr {$ring_top + 2.0}]
ring psd psc 0.5 0.5 $block_right $block_top
set track_left(vss) 0.5
via1 0.5 $track_y(vss)
set ports {vdd inout power vss inout ground in inout signal idac input signal
    vlo input signal vhi input signal en input signal dac3 input signal
    dac2 input signal dac1 input signal dac0 input signal step input signal}
foreach {net direction use} $ports {
    if {[info exists track_y($net)] && $net ne "in"} {
        set track_left($net) [expr {min($track_left($net), 1.4)}]
    }
}
foreach net $tracks {
    set ty $track_y($net)
    rect m2 [expr {$track_left($net) - 0.3}] [expr {$ty - 0.15}] [expr {$track_right($net) + 0.3}] [expr {$ty + 0.15}]
}

set index 1
foreach {net direction use} $ports {
    if {$net eq "idac"} {
        set y [expr {$dac_y + $dac_pitch + $row_offset(idac)}]
        box values [um 7.6] [um [expr {$y - 0.1}]] [um 8.0] [um [expr {$y + 0.1}]]
    } elseif {$net eq "in"} {
        set x $feed_x(in)
        box values [um [expr {$x - 0.2}]] [um [expr {$track_y(in) - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$track_y(in) + 0.1}]]
    } elseif {$net eq "vss"} {
        box values [um 1.1] [um [expr {$track_y($net) - 0.1}]] [um 1.5] [um [expr {$track_y($net) + 0.1}]]
    } else {
        box values [um 1.2] [um [expr {$track_y($net) - 0.1}]] [um 1.6] [um [expr {$track_y($net) + 0.1}]]
    }
    label $net c metal2
    port make $index
    port class $direction
    port use $use
    incr index
}

# OUTPUT
select top cell
puts "$top size [magic::i2u [box width]] x [magic::i2u [box height]] um"
gds write $top.gds
quit -noprompt
