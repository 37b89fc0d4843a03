snap internal
drc off
set top nirs_servo
load $top -silent

# HELPERS
# Coordinates are in um, on the 5 nm grid.

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# The centre is snapped first, so that a cut's box keeps its exact size.
proc centred {x y width height} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    box values [um [expr {$x - $hw}]] [um [expr {$y - $hh}]] [um [expr {$x + $hw}]] [um [expr {$y + $hh}]]
}

proc mcon {x y} {
    centred $x $y 0.17 0.17
    sky130::mcon_draw
}

proc via1 {x y} {
    centred $x $y 0.26 0.32
    paint m1
    centred $x $y 0.26 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
}

# m1 up to m3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# tap strip along a line, m1 on top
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

# generated device, one cell per size
proc place {generator parameters x y} {
    global top
    set cell [string map {sky130_fd_pr__ ""} $generator]
    foreach key {w l nf nx ny guard} {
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

# CHANNEL TRACKS
# Every terminal drops or lifts an m3 stub at its own x onto its net's m2 track.
# vo and vset sit on top, 2 um apart, and run left to their pins.

set track_y(vo) 80.4
set track_y(vset) 78.4
set index 0
foreach net {vo_filtered vset_filtered} {
    set track_y($net) [expr {79.8 - 0.6 * $index}]
    incr index
}
set index 0
foreach net {stage1 mirror tail drive gate nbias nbias_filtered ref_top enb enp holdb holdp park en hold vdd vset_mid} {
    set track_y($net) [expr {77.8 - 0.6 * $index}]
    incr index
}
foreach net [array names track_y] {
    set track_left($net) 1e9
    set track_right($net) -1e9
}

# Every m3 stub is checked against the others, so two nets never touch on m3.
set stubs {}
proc claim {x y0 y1} {
    global stubs
    set low [expr {min($y0, $y1)}]
    set high [expr {max($y0, $y1)}]
    foreach stub $stubs {
        lassign $stub sx slow shigh
        if {abs($sx - $x) < 0.7 && $low < $shigh + 0.5 && $high > $slow - 0.5} {
            error "m3 at x $x ($low to $high) runs into the one at x $sx ($slow to $shigh)"
        }
    }
    lappend stubs [list $x $low $high]
}

proc stub {net x y} {
    global track_y track_left track_right
    set ty $track_y($net)
    claim $x $y $ty
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
    via2 $x $ty
    set track_left($net) [expr {min($track_left($net), $x)}]
    set track_right($net) [expr {max($track_right($net), $x)}]
}

# ROWS
# nfets stand on a p-tap strip with their gates toward the channel above, pfets hang
# from an n-tap strip with their gates toward the channel below.

set ptap_y 52.5
set nfet_bottom 53.6
set ntap_y 91.9
set pfet_bottom 82.6

proc pitch {length} {
    return [expr {$length < 0.26 ? $length + 0.33 : $length + 0.29}]
}

# Sources on a supply reach their strip in m2.
proc to_rail {kind x y} {
    global ptap_y ntap_y
    set rail [expr {$kind eq "p" ? $ntap_y : $ptap_y}]
    via1 $x $y
    rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $rail
    via1 $x $rail
}

proc terminal {kind net x y} {
    if {$net eq "vss" || ($net eq "vdd" && $kind eq "p")} {
        to_rail $kind $x $y
    } else {
        stack $x $y
        stub $net $x $y
    }
}

# Single-finger device. Short channels take their drain and source out sideways on m1,
# so the three stubs stay apart.
proc mos {kind w l x drain gate source} {
    global nfet_bottom pfet_bottom
    set generator [dict get {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8} $kind]
    set half [expr {$w / 2.0}]
    if {$kind eq "p"} {
        set y [expr {$pfet_bottom + $half}]
        set pad [expr {$half + 0.32}]
        set toward -1
    } else {
        set y [expr {$nfet_bottom + $half}]
        set pad [expr {$half + 0.275}]
        set toward 1
    }
    place sky130_fd_pr__$generator [list w $w l $l nf 1 guard 0] $x $y
    set strip [expr {$l / 2.0 + 0.145}]
    set near [expr {$y + $toward * $pad}]
    set far [expr {$y - $toward * $pad}]
    set bar [expr {$l < 0.26 ? 0.145 : $l / 2.0 - 0.02}]

    set gate_y $near
    set out $strip
    if {$l < 0.26} {
        rect m1 [expr {$x - 0.145}] $far [expr {$x + 0.145}] [expr {$far - $toward * 0.25}]
        set gate_y [expr {$near + $toward * 0.5}]
        rect m1 [expr {$x - 0.145}] $near [expr {$x + 0.145}] $gate_y
    }
    if {$strip < 0.8} {
        set out [expr {$strip + 0.6}]
        rect m1 [expr {$x - $out}] [expr {$y - 0.115}] [expr {$x - $strip}] [expr {$y + 0.115}]
        rect m1 [expr {$x + $strip}] [expr {$y - 0.115}] [expr {$x + $out}] [expr {$y + 0.115}]
    }
    if {$gate eq $drain} {
        # diode: drain strip joined to the gate bar
        rect m1 [expr {$x + $strip - 0.115}] $y [expr {$x + $strip + 0.115}] [expr {$near + $toward * 0.115}]
        rect m1 [expr {$x + $bar - 0.2}] [expr {$near - 0.115}] [expr {$x + $strip + 0.115}] [expr {$near + 0.115}]
        terminal $kind $gate $x $gate_y
    } else {
        terminal $kind $gate $x $gate_y
        terminal $kind $drain [expr {$x + $out}] $y
    }
    terminal $kind $source [expr {$x - $out}] $y
}

# Multi-finger device: drains and sources strapped in m2 inside the device, gate bar on the channel side.
proc multi {kind w l nf x drain gate source} {
    global nfet_bottom pfet_bottom
    set generator [dict get {n nfet_01v8 p pfet_01v8} $kind]
    set half [expr {$w / 2.0}]
    set p [pitch $l]
    if {$kind eq "p"} {
        set y [expr {$pfet_bottom + $half}]
        set pad [expr {$y - $half - 0.32}]
        set drain_y [expr {$y - $half / 2.0}]
        set source_y [expr {$y + $half / 2.0}]
    } else {
        set y [expr {$nfet_bottom + $half}]
        set pad [expr {$y + $half + 0.275}]
        set drain_y [expr {$y + $half / 2.0}]
        set source_y [expr {$y - $half / 2.0}]
    }
    place sky130_fd_pr__$generator [list w $w l $l nf $nf guard 0] $x $y
    set first [expr {$x - $nf / 2.0 * $p}]
    set last [expr {$x + $nf / 2.0 * $p}]
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$first + $j * $p}]
        if {$j % 2} {via1 $sx $drain_y} else {via1 $sx $source_y}
    }
    set bar [expr {$l / 2.0 - 0.02}]
    rect m1 [expr {$first + $p / 2.0 - $bar}] [expr {$pad - 0.115}] [expr {$last - $p / 2.0 + $bar}] [expr {$pad + 0.115}]
    terminal $kind $gate $x $pad

    set drain_end [expr {$last + 0.8}]
    set source_end [expr {$first - 0.8}]
    rect m2 [expr {$first - 0.13}] [expr {$drain_y - 0.18}] [expr {$drain_end + 0.15}] [expr {$drain_y + 0.18}]
    rect m2 [expr {$source_end - 0.15}] [expr {$source_y - 0.18}] [expr {$last + 0.13}] [expr {$source_y + 0.18}]
    via2 $drain_end $drain_y
    stub $drain $drain_end $drain_y
    if {$source eq "vss" || $source eq "vdd"} {
        global ptap_y ntap_y
        set rail [expr {$kind eq "p" ? $ntap_y : $ptap_y}]
        rect m2 [expr {$source_end - 0.15}] $source_y [expr {$source_end + 0.15}] $rail
        via1 $source_end $rail
    } else {
        via2 $source_end $source_y
        stub $source $source_end $source_y
    }
    return [list [expr {$first - 0.9}] [expr {$last + 0.9}]]
}

# CAPACITOR BAND
# Seven columns of two MIM units under the nfet row. An m4 spine joins each column's top plates
# and rises past the band to a via3. The bottom plates are joined in m4 through the generator's
# contact strips, because m3 near a MIM breaks the spacing rules.

set band_left 23.0
set column_pitch 25.6
set row_centre {13.45 38.75}
set band_top 50.2
set ring_right [expr {$band_left + 6 * $column_pitch + 24.36 + 1.2}]
set exit_y 51.8

proc column_x {column} {
    global band_left column_pitch
    return [expr {$band_left + 12.18 + $column * $column_pitch}]
}

# units drawn, as column and row
set hold_units {{0 0} {0 1} {1 0} {1 1}}
set miller_units {{2 0} {2 1} {3 0} {3 1}}
set vset_units {{4 0} {4 1} {5 0} {5 1}}
set nbias_units {{6 0} {6 1}}

foreach {units w l} [list $hold_units 22 22.5 $miller_units 20.5 20.75 $vset_units 22.5 22.5 $nbias_units 22.5 22.5] {
    foreach unit $units {
        lassign $unit column row
        place sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] [column_x $column] [lindex $row_centre $row]
        set size($column) [list $w $l]
    }
}

# plates and exits, column by column: top-plate net, bottom-plate net
set column_nets {gate vss gate vss stage1 drive stage1 drive vset_filtered vss vset_filtered vss nbias_filtered vss}
for {set column 0} {$column < 7} {incr column} {
    lassign [lrange $column_nets [expr {2 * $column}] [expr {2 * $column + 1}]] top_net bottom_net
    lassign $size($column) w l
    set cx [column_x $column]
    set strip_x [expr {$cx + $w / 2.0 + 0.79}]
    set low [lindex $row_centre 0]
    set high [lindex $row_centre 1]

    rect m4 [expr {$cx - 4.0}] [expr {$low - 9.0}] [expr {$cx + 1.0}] [expr {$exit_y + 0.3}]
    set exit_x [expr {$cx - 1.5}]
    rect m3 [expr {$exit_x - 0.3}] [expr {$exit_y - 0.3}] [expr {$exit_x + 0.3}] [expr {$exit_y + 0.3}]
    via3 $exit_x $exit_y
    stub $top_net $exit_x $exit_y

    if {$bottom_net eq "vss"} {
        # bottom plates down to the guard ring
        rect m4 [expr {$strip_x - 0.24}] 0.1 [expr {$strip_x + 0.24}] [expr {$high + $l / 2.0}]
        rect m3 [expr {$strip_x - 1.5}] -0.6 [expr {$strip_x + 1.5}] 0.8
        via3 $strip_x 0.4
        foreach dx {-1.0 1.0} {
            via2 [expr {$strip_x + $dx}] -0.2
            centred [expr {$strip_x + $dx}] -0.2 0.26 0.26
            sky130::via1_draw
        }
        set vss_x($column) $strip_x
    } else {
        rect m4 [expr {$strip_x - 0.24}] [expr {$low - $l / 2.0}] [expr {$strip_x + 0.24}] [expr {$exit_y + 0.3}]
        rect m3 [expr {$strip_x - 0.3}] [expr {$exit_y - 0.3}] [expr {$strip_x + 0.3}] [expr {$exit_y + 0.3}]
        via3 $strip_x $exit_y
        stub $bottom_net $strip_x $exit_y
    }
}

# SINK COLUMN
# The sink and its degeneration in one row at the bottom left, the hold switch above them,
# beside the hold capacitor.

set sink_x 9.0
set sink_y 10.0
set sink_pitch [pitch 1]
place sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 10 guard 0} $sink_x $sink_y
set sink_first [expr {$sink_x - 5 * $sink_pitch}]
set sink_drain_y 12.5
set sink_source_y 7.5
for {set j 0} {$j <= 10} {incr j} {
    set sx [expr {$sink_first + $j * $sink_pitch}]
    if {$j % 2} {via1 $sx $sink_drain_y} else {via1 $sx $sink_source_y}
}
set sink_gate_y [expr {$sink_y + 5.275}]
rect m1 [expr {$sink_first + $sink_pitch / 2.0 - 0.48}] [expr {$sink_gate_y - 0.115}] \
    [expr {$sink_first + 9.5 * $sink_pitch + 0.48}] [expr {$sink_gate_y + 0.115}]
set sink_gate_x [expr {$sink_first + $sink_pitch / 2.0}]
stack $sink_gate_x $sink_gate_y
stub gate $sink_gate_x $sink_gate_y
set sink_bottom_gate_y [expr {$sink_y - 5.275}]
rect m1 [expr {$sink_first + $sink_pitch / 2.0 - 0.48}] [expr {$sink_bottom_gate_y - 0.115}] \
    [expr {$sink_first + 9.5 * $sink_pitch + 0.48}] [expr {$sink_bottom_gate_y + 0.115}]

# drain to the sink pin
rect m2 0.6 [expr {$sink_drain_y - 0.3}] [expr {$sink_first + 9 * $sink_pitch + 0.13}] [expr {$sink_drain_y + 0.3}]
via2 1.2 $sink_drain_y

# degeneration, drain end on the sources and far end on the ring
set degen_x 19.0
place sky130_fd_pr__res_high_po_0p69 {l 4.67 nx 1} $degen_x $sink_y
set degen_top [expr {$sink_y + 3.3325}]
set degen_bottom [expr {$sink_y - 3.3325}]
rect m2 [expr {$sink_first - 0.13}] [expr {$sink_source_y - 0.18}] [expr {$degen_x + 0.15}] [expr {$sink_source_y + 0.18}]
rect m2 [expr {$degen_x - 0.15}] $sink_source_y [expr {$degen_x + 0.15}] $degen_top
via1 $degen_x $degen_top
rect m1 [expr {$degen_x - 0.295}] -0.3 [expr {$degen_x + 0.295}] $degen_bottom
mcon [expr {$degen_x + 0.91}] [expr {$sink_y - 5.0}]
rect m1 [expr {$degen_x + 0.7}] -0.3 [expr {$degen_x + 1.1}] [expr {$sink_y - 4.8}]

# Hold switch, four fingers a half. Their gate contacts alternate between the two ends, so a poly bar
# joins the top ones and m1 bars give each end's pads their area. Each half keeps the generator's own tap ring.
foreach {kind generator x y gate} {n nfet_01v8_lvt 6.5 26.0 holdb p pfet_01v8 15.5 38.0 holdp} {
    place sky130_fd_pr__$generator {w 4 l 0.15 nf 4} $x $y
    set pad [expr {2.0 + ($kind eq "p" ? 0.32 : 0.275)}]
    rect poly [expr {$x - 0.795}] [expr {$y + 2.11}] [expr {$x + 0.885}] [expr {$y + $pad + 0.165}]
    rect m1 [expr {$x - 0.385}] [expr {$y + $pad - 0.115}] [expr {$x + 0.865}] [expr {$y + $pad + 0.115}]
    rect m1 [expr {$x - 0.865}] [expr {$y - $pad - 0.115}] [expr {$x + 0.385}] [expr {$y - $pad + 0.115}]
    set riser [expr {$x - 0.24}]
    rect m1 [expr {$riser - 0.145}] [expr {$y + $pad}] [expr {$riser + 0.145}] [expr {$y + $pad + 0.5}]
    stack $riser [expr {$y + $pad + 0.5}]
    stub $gate $riser [expr {$y + $pad + 0.5}]

    # gate net on the outer and middle strips, drive on the other two
    foreach offset {-0.96 0.0 0.96} {via1 [expr {$x + $offset}] $y}
    foreach offset {-0.48 0.48} {via1 [expr {$x + $offset}] [expr {$y - 1.0}]}
    rect m2 [expr {$x - 2.55}] [expr {$y - 0.15}] [expr {$x + 1.12}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.64}] [expr {$y - 1.15}] [expr {$x + 2.55}] [expr {$y - 0.85}]
    via2 [expr {$x - 2.4}] $y
    stub gate [expr {$x - 2.4}] $y
    via2 [expr {$x + 2.4}] [expr {$y - 1.0}]
    stub drive [expr {$x + 2.4}] [expr {$y - 1.0}]
}
# ring ties: the nfet's ring on the guard ring, the pfet's on vdd
rect m1 -0.3 23.0 6.7 23.45
mcon 6.5 23.215
mcon 16.1 40.83
rect m1 15.95 40.68 19.65 40.98
stack 19.5 40.83
stub vdd 19.5 40.83

# NFET ROW

# Stub terminals of a device, as x offset, y and net, for the slot search below.
proc terminals {kind w l nf drain gate source} {
    global nfet_bottom pfet_bottom
    set half [expr {$w / 2.0}]
    set toward [expr {$kind eq "p" ? -1 : 1}]
    set y [expr {$kind eq "p" ? $pfet_bottom + $half : $nfet_bottom + $half}]
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    if {$nf == 1} {
        set near [expr {$y + $toward * ($half + ($kind eq "p" ? 0.32 : 0.275))}]
        set gate_y [expr {$l < 0.26 ? $near + $toward * 0.5 : $near}]
        set strip [expr {$l / 2.0 + 0.145}]
        set out [expr {$strip < 0.8 ? $strip + 0.6 : $strip}]
        set list [list [list 0 $gate_y $gate]]
        if {$drain ne $gate} {lappend list [list $out $y $drain]}
        lappend list [list [expr {-$out}] $y $source]
    } else {
        set p [pitch $l]
        set list [list [list 0 [expr {$y + $toward * ($half + ($kind eq "p" ? 0.32 : 0.275))}] $gate]]
        lappend list [list [expr {$nf / 2.0 * $p + 0.8}] [expr {$y + $toward * $half / 2.0}] $drain]
        lappend list [list [expr {-$nf / 2.0 * $p - 0.8}] [expr {$y - $toward * $half / 2.0}] $source]
    }
    set result {}
    foreach term $list {
        if {[lindex $term 2] ne "vss" && [lindex $term 2] ne $rail} {lappend result $term}
    }
    return $result
}

proc fits {x terms} {
    global stubs track_y
    foreach term $terms {
        lassign $term dx y net
        set sx [expr {$x + $dx}]
        set low [expr {min($y, $track_y($net))}]
        set high [expr {max($y, $track_y($net))}]
        foreach stub $stubs {
            lassign $stub ox olow ohigh
            if {abs($ox - $sx) < 0.75 && $low < $ohigh + 0.5 && $high > $olow - 0.5} {return 0}
        }
    }
    return 1
}

# Next free slot of the given width in the row, clear of other stubs.
set cursor 24.0
proc slot {width {terms {}}} {
    global cursor
    set x [expr {$cursor + $width / 2.0}]
    while {![fits $x $terms]} {
        set x [expr {$x + 0.05}]
    }
    set cursor [expr {$x + $width / 2.0 + 0.6}]
    return $x
}

proc device {kind w l nf width drain gate source} {
    set x [slot $width [terminals $kind $w $l $nf $drain $gate $source]]
    if {$nf == 1} {
        mos $kind $w $l $x $drain $gate $source
    } else {
        multi $kind $w $l $nf $x $drain $gate $source
    }
}

device n 0.42 0.15 1 2.2 gate enb vss
device n 0.42 0.15 1 2.2 drive enb vss
device n 12 4 3 15.0 drive nbias_filtered vss

# Input pair, a common-centroid quad of halves with a dummy at each end of both rows.
# The lower row is offset by 1 um so that its stubs pass between the upper row's.
set pair(a) {mirror vset_filtered}
set pair(b) {stage1 vo_filtered}
set quad_rows [list [list 0.0 1.0 {d b a d}] [list 3.2 0.0 {d a b d}]]
set terms {}
foreach row $quad_rows {
    lassign $row dy dx roles
    set y [expr {$nfet_bottom + 1.0 + $dy}]
    for {set k 0} {$k < 4} {incr k} {
        set role [lindex $roles $k]
        if {$role eq "d"} continue
        set x [expr {$dx + 6.0 * ($k - 1.5)}]
        lassign $pair($role) drain gate
        lappend terms [list [expr {$x + 2.145}] $y $drain] [list [expr {$x - 2.145}] $y tail] \
            [list $x [expr {$y + 1.275}] $gate]
    }
}
set quad_x [slot 24.6 $terms]
foreach row $quad_rows {
    lassign $row dy dx roles
    set y [expr {$nfet_bottom + 1.0 + $dy}]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$quad_x + $dx + 6.0 * ($k - 1.5)}]
        place sky130_fd_pr__nfet_01v8 {w 2 l 4 nf 1 guard 0} $x $y
        set role [lindex $roles $k]
        if {$role eq "d"} {
            # dummy: strips joined on the lower gate bar, then down to the strip or the dummy below
            rect m1 [expr {$x - 2.26}] [expr {$y - 1.39}] [expr {$x + 2.26}] [expr {$y - 0.9}]
            set below [expr {$dy > 0 ? $y - 3.2 + 1.16 : $ptap_y}]
            rect m1 [expr {$x - 0.5}] $below [expr {$x + 0.5}] [expr {$y - 1.39}]
        } else {
            lassign $pair($role) drain gate
            stack [expr {$x + 2.145}] $y
            stub $drain [expr {$x + 2.145}] $y
            stack [expr {$x - 2.145}] $y
            stub tail [expr {$x - 2.145}] $y
            stack $x [expr {$y + 1.275}]
            stub $gate $x [expr {$y + 1.275}]
        }
    }
}

device n 1.3 4 1 5.2 tail nbias_filtered vss
device n 4 4 1 5.2 vdd park tail
device n 8 4 1 5.2 nbias nbias vss
device n 0.42 0.15 1 2.2 nbias enb vss
device n 0.42 0.15 1 2.2 enb en vss
device n 0.42 0.15 1 2.2 enp enb vss
device n 0.42 0.15 1 2.2 holdb hold vss
device n 0.42 0.15 1 2.2 holdp holdb vss
device n 0.42 4 1 5.2 park holdb vss
set nfet_end $cursor

# PFET ROW
set cursor 33.5
set pin_x(vdd) 40.0
# en and hold come down from the top edge where the nfet row's and the band's stubs leave room
set x 112.0
foreach net {en hold} {
    while {![fits $x [list [list 0 93.0 $net]]]} {set x [expr {$x + 0.05}]}
    set pin_x($net) $x
    set x [expr {$x + 2.5}]
}
# vdd onto its track, before the pfets take their places
set x [expr {$pin_x(vdd) + 1.2}]
while {![fits $x [list [list 0 $ntap_y vdd]]]} {set x [expr {$x + 0.05}]}
stack $x $ntap_y
stub vdd $x $ntap_y

device p 8 0.5 16 14.5 drive stage1 vdd
device p 8 1 1 3.2 mirror mirror vdd
device p 8 1 1 3.2 stage1 mirror vdd
device p 0.42 0.15 1 2.2 mirror enp vdd
device p 0.42 0.15 1 2.2 stage1 enp vdd
device p 1 0.5 1 2.6 ref_top enb vdd
device p 0.84 0.15 1 2.2 enb en vdd
device p 0.84 0.15 1 2.2 enp enb vdd
device p 0.84 0.15 1 2.2 holdb hold vdd
device p 0.84 0.15 1 2.2 holdp holdb vdd
device p 0.42 4 1 5.2 park holdb vdd
set pfet_end $cursor
set row_end [expr {max($nfet_end, $pfet_end) + 0.5}]

# strips and well
tap psd psc 0.0 $ptap_y $ring_right $ptap_y
rect m1 0.0 [expr {$ptap_y - 0.2}] $ring_right [expr {$ptap_y + 0.2}]
rect nwell 32.5 81.3 [expr {$row_end + 0.6}] 92.6
tap nsd nsc 33.1 $ntap_y $row_end $ntap_y
rect m1 32.95 [expr {$ntap_y - 0.2}] [expr {$row_end + 0.145}] [expr {$ntap_y + 0.2}]


# RESISTORS
# The two input resistors sit side by side in the top left corner, next to the vo and vset pins,
# because a vo wire across the block cost the core 12 % of its bandwidth. Their units are short
# to fit above the channel. The bias filter and the rest of the set-point filter share one row of
# longer units on the right, and the reference resistor is a row of its own. Units are joined by
# m1 jumpers, because the generator's snake extracts short of its length.

set input_length 5.885
set input_y 87.3
set input_count 34
set input_x [expr {2.6 + ($input_count - 1) / 2.0 * 0.83}]
place sky130_fd_pr__res_high_po_0p35 [list l $input_length nx $input_count] $input_x $input_y
set unit_length 33.335
set res_y 73.0
set res_x 167.2
set res_count 47
place sky130_fd_pr__res_high_po_0p35 [list l $unit_length nx $res_count] $res_x $res_y
set ref_length 32.25
set ref_x 135.0
set ref_count 8
place sky130_fd_pr__res_high_po_0p35 [list l $ref_length nx $ref_count] $ref_x $res_y

proc unit_x {centre count k} {
    return [expr {$centre + ($k - ($count - 1) / 2.0) * 0.83}]
}

proc jumpers {centre y count length first last} {
    for {set k $first} {$k < $last} {incr k} {
        set side [expr {($k - $first) % 2 == 0 ? 1 : -1}]
        set py [expr {$y + $side * ($length / 2.0 + 1.0)}]
        rect m1 [expr {[unit_x $centre $count $k] - 0.125}] [expr {$py - 0.3}] \
            [expr {[unit_x $centre $count [expr {$k + 1}]] + 0.125}] [expr {$py + 0.3}]
    }
}

proc end {centre y count length k side net} {
    set x [unit_x $centre $count $k]
    set py [expr {$y + $side * ($length / 2.0 + 1.0)}]
    stack $x $py
    stub $net $x $py
}

# input resistors: vo side units 0 to 16, vset side units 17 to 33
jumpers $input_x $input_y $input_count $input_length 0 16
end $input_x $input_y $input_count $input_length 0 -1 vo
end $input_x $input_y $input_count $input_length 16 1 vo_filtered
jumpers $input_x $input_y $input_count $input_length 17 33
end $input_x $input_y $input_count $input_length 17 -1 vset
end $input_x $input_y $input_count $input_length 33 1 vset_mid
# bias filter, units 0 to 29
jumpers $res_x $res_y $res_count $unit_length 0 29
end $res_x $res_y $res_count $unit_length 0 -1 nbias
end $res_x $res_y $res_count $unit_length 29 -1 nbias_filtered
# set-point filter, units 30 to 46
jumpers $res_x $res_y $res_count $unit_length 30 46
end $res_x $res_y $res_count $unit_length 30 -1 vset_mid
end $res_x $res_y $res_count $unit_length 46 1 vset_filtered
# reference
jumpers $ref_x $res_y $ref_count $ref_length 0 7
end $ref_x $res_y $ref_count $ref_length 0 -1 ref_top
end $ref_x $res_y $ref_count $ref_length 7 -1 nbias

# resistor rings: the right-hand rows on the p-tap strip, the input row on the guard ring
foreach {centre count length} [list $res_x $res_count $unit_length $ref_x $ref_count $ref_length] {
    set x [expr {[unit_x $centre $count 0] - 0.74}]
    set y [expr {$res_y - $length / 2.0 - 2.645}]
    mcon $x [expr {$y + 1.0}]
    rect m1 [expr {$x - 0.115}] $ptap_y [expr {$x + 0.115}] [expr {$y + 1.1}]
}
set x [expr {[unit_x $input_x $input_count 0] - 0.74}]
mcon $x $input_y
rect m1 -0.3 [expr {$input_y - 0.115}] [expr {$x + 0.115}] [expr {$input_y + 0.115}]

# GUARD RING
# P-tap on vss around the block, metal1 on top
set ring_left 0.0
set ring_bottom 0.0

set ring_top 94.0
tap psd psc $ring_left $ring_bottom $ring_right $ring_bottom
tap psd psc $ring_left $ring_top $ring_right $ring_top
tap psd psc $ring_left $ring_bottom $ring_left $ring_top
tap psd psc $ring_right $ring_bottom $ring_right $ring_top
foreach {x0 y0 x1 y1} [list $ring_left $ring_bottom $ring_right $ring_bottom $ring_left $ring_top $ring_right $ring_top] {
    rect m1 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
}
foreach {x0 y0 x1 y1} [list $ring_left $ring_bottom $ring_left $ring_top $ring_right $ring_bottom $ring_right $ring_top] {
    rect m1 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x0 + 0.6}] [expr {$y1 + 0.6}]
}
set edge_left [expr {$ring_left - 0.6}]
set edge_top [expr {$ring_top + 0.6}]
set edge_bottom [expr {$ring_bottom - 0.6}]

# PORTS
proc port_label {net x0 y0 x1 y1 index direction use} {
    rect m3 $x0 $y0 $x1 $y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c metal3
    port make $index
    port class $direction
    port use $use
}

# left edge
foreach {net index} {vo 3 vset 4} {
    set y $track_y($net)
    claim 1.0 [expr {$y - 0.35}] [expr {$y + 0.35}]
    via2 2.0 $y
    port_label $net $edge_left [expr {$y - 0.35}] [expr {$net eq "vo" ? 2.75 : 2.3}] [expr {$y + 0.35}] $index input signal
}
claim 0.8 [expr {$sink_drain_y - 0.35}] [expr {$sink_drain_y + 0.35}]
port_label sink $edge_left [expr {$sink_drain_y - 0.35}] 1.5 [expr {$sink_drain_y + 0.35}] 5 inout signal

# top edge, each pin m3 runs down to its track
foreach {net index} {en 6 hold 7} {
    set x $pin_x($net)
    stub $net $x [expr {$edge_top - 1.6}]
    port_label $net [expr {$x - 0.35}] [expr {$edge_top - 1.6}] [expr {$x + 0.35}] $edge_top $index input signal
}
stack $pin_x(vdd) $ntap_y
port_label vdd [expr {$pin_x(vdd) - 1.5}] [expr {$ntap_y - 0.2}] [expr {$pin_x(vdd) + 1.5}] $edge_top 1 inout power
port_label vss [expr {$vss_x(0) - 1.5}] $edge_bottom [expr {$vss_x(0) + 1.5}] 0.8 2 inout ground

# TRACKS
set track_left(vo) 1.7
set track_left(vset) 1.7
foreach net [array names track_y] {
    if {$track_left($net) > $track_right($net)} continue
    set ty $track_y($net)
    rect m2 [expr {$track_left($net) - 0.3}] [expr {$ty - 0.15}] [expr {$track_right($net) + 0.3}] [expr {$ty + 0.15}]
}

# inner nets that benches probe
box values [um [expr {$degen_x - 1.1}]] [um [expr {$sink_source_y - 0.1}]] [um [expr {$degen_x - 0.9}]] [um [expr {$sink_source_y + 0.1}]]
label degen c metal2
box values [um [expr {$sink_gate_x + 0.5}]] [um [expr {$sink_gate_y - 0.1}]] [um [expr {$sink_gate_x + 0.7}]] [um [expr {$sink_gate_y + 0.1}]]
label gate c metal1

# OUTPUT
select top cell
puts "$top size [magic::i2u [box width]] x [magic::i2u [box height]] um"
gds write $top.gds
quit -noprompt
