snap internal
drc off
set top nirs_overload
load $top -silent

# HELPERS
# Coordinates are in um, on the 5 nm grid.

source [file join [file dirname [info script]] geometry.tcl]

proc mcon {x y} {
    centered $x $y 0.17 0.17
    sky130::mcon_draw
}

# Contact strips are narrower than via1, so m1 is stretched along them for the enclosure rule.
proc via1 {x y {along y}} {
    if {$along eq "y"} {centered $x $y 0.26 0.32} else {centered $x $y 0.32 0.26}
    paint metal1
    paint metal2
    centered $x $y 0.26 0.26
    paint via1
}

proc via2 {x y} {
    centered $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centered $x $y 0.32 0.32
    sky130::via3_draw
}

# m2 up to m4 in one place, the m3 pad grown to the area rule
proc stack24 {x y} {
    via2 $x $y
    via3 $x $y
    centered $x $y 0.6 0.6
    paint metal3
}

# DEVICES
# Every device is its own cell from the kit's generator, one cell per size, placed by its centre.

proc place {generator parameters x y {orientation 0}} {
    global top
    set cell [string map {sky130_fd_pr__ ""} $generator]
    foreach key {w l nf nx} {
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
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

# Single-finger MOS on a row: nfets stand on their bottom edge, pfets hang from their top edge.
proc mos {name generator w l x edge {nf 1}} {
    set kind [expr {[string match *pfet* $generator] ? "p" : "n"}]
    set y [expr {$kind eq "p" ? $edge - $w / 2.0 : $edge + $w / 2.0}]
    set ::mos($name) [list $x $y $w $l $nf $kind]
    place sky130_fd_pr__$generator [list w $w l $l nf $nf guard 0] $x $y
}

proc centre_y {name} {
    return [lindex $::mos($name) 1]
}

# strip j of a device, or its left (0) and right (nf) strip
proc strip {name j} {
    lassign $::mos($name) x y w l nf kind
    set pitch [expr {$l < 0.26 ? $l + 0.33 : $l + 0.29}]
    if {$nf == 1} {
        return [expr {$x + ($j ? 1 : -1) * ($l / 2.0 + 0.145)}]
    }
    return [expr {$x + ($j - $nf / 2.0) * $pitch}]
}

proc padline {name side} {
    lassign $::mos($name) x y w l nf kind
    set offset [expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# Resistor units turned on their side, pads at l/2 + 1 left and right of the centre
proc resistors {name generator x y l count} {
    place sky130_fd_pr__$generator [list l $l nx $count] $x $y 90
}

# Metal2 line between two points of one column or one row
proc m2 {x0 y0 x1 y1 {width 0.32}} {
    if {$x0 == $x1} {vwire metal2 $x0 $y0 $y1 $width} else {hwire metal2 $x0 $x1 $y0 $width}
}

# Horizontal metal1 track, via1 at each x
proc track {y x0 x1 args} {
    hwire metal1 [expr {$x0 - 0.13}] [expr {$x1 + 0.13}] $y 0.23
    foreach x $args {
        via1 $x $y x
    }
}

# Terminal at (x, y) down or up an m2 column to y1, with a via1 at each end
proc drop {x y y1} {
    via1 $x $y
    via1 $x $y1
    m2 $x $y $x $y1
}

# Short device's strip taken out sideways on m1 to a via1
proc sideways {name j x} {
    set y [centre_y $name]
    set sx [strip $name $j]
    rect metal1 [expr {min($sx, $x) - 0.13}] [expr {$y - 0.16}] [expr {max($sx, $x) + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
    return $y
}

# Tap strip along a line, m1 on top
proc tap {diffusion contact x0 y x1} {
    rect $diffusion [expr {$x0 - 0.3}] [expr {$y - 0.205}] [expr {$x1 + 0.3}] [expr {$y + 0.205}]
    rect $contact [expr {$x0 - 0.085}] [expr {$y - 0.085}] [expr {$x1 + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.165}] [expr {$y - 0.085}] [expr {$x1 + 0.165}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 - 0.085}] [expr {$y - 0.085}] [expr {$x1 + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x0 - 0.145}] [expr {$y - 0.115}] [expr {$x1 + 0.145}] [expr {$y + 0.115}]
}

# FLOORPLAN
# Guard ring centre lines, the rows and the tap strips
set ring_right 92.8
set ring_top 27.8
set nfet_bottom 1.6
set pfet_top 25.0
set ntap_y 26.0
set ptap_y 15.3
set upper_bottom 16.2

load $top

# CLAMP AND ITS REPLICA
mos xmclamp pfet_01v8 10 0.15 4.3 12.4 10
mos xmreplica pfet_01v8 10 0.15 8.3 12.4

# The clamp's strips keep their m1 on alternate halves, in below and vss above, so that the two nets
# never run side by side in m1. Their li runs the whole strip. This takes about 8 fF off in.
load pfet_01v8_w10_l0p15_nf10
for {set j 0} {$j <= 10} {incr j} {
    set x [expr {($j - 5) * 0.48}]
    if {$j % 2} {set y0 0.18; set y1 5.0} else {set y0 -5.0; set y1 -0.18}
    box values [um [expr {$x - 0.13}]] [um $y0] [um [expr {$x + 0.13}]] [um $y1]
    erase metal1
    erase mcon
}
load $top

# GATE HOLD, LEFT
mos xmsink nfet_01v8 1 4 4.4 17.1
mos xmvg_off nfet_01v8 0.42 0.15 2.0 21.0

# CAPACITORS
# The gate capacitor and the two filter capacitors sit over the devices, their bottom plates on vss.
set cvg_x 27.6
set cvg_y 15.7
set cvset_x 51.1
set cvo_x 71.1
set cfilter_y 19.0
place sky130_fd_pr__cap_mim_m3_1 {w 22.5 l 22.5} $cvg_x $cvg_y
place sky130_fd_pr__cap_mim_m3_1 {w 16 l 16} $cvset_x $cfilter_y
place sky130_fd_pr__cap_mim_m3_1 {w 16 l 16} $cvo_x $cfilter_y

# REPLICA CHAIN
mos xen_inv_n nfet_01v8 0.42 0.15 16.9 $nfet_bottom
mos xmcopy nfet_01v8 8 2 19.8 $nfet_bottom
set rsr_x 29.0
set rsr_y 5.1
place sky130_fd_pr__res_high_po_1p41 {l 1.2 nx 6} $rsr_x $rsr_y
mos xmin nfet_01v8_lvt 5 0.15 37.0 $nfet_bottom
mos xen_inv_p pfet_01v8 0.84 0.15 16.9 $pfet_top
mos xmpdiode pfet_01v8 8 2 19.8 $pfet_top
mos xmpsource pfet_01v8 5.5 2 23.2 $pfet_top
resistors xrmargin res_high_po_0p35 28.0 11.3 15.5 1

# COMPARATOR
# The input pair with a dummy at each end, the loads above it and the threshold string between.
mos xdummy_left nfet_01v8 8 4 44.4 $nfet_bottom
mos xin_vo nfet_01v8 8 4 49.6 $nfet_bottom
mos xin_vset nfet_01v8 8 4 54.8 $nfet_bottom
mos xdummy_right nfet_01v8 8 4 60.0 $nfet_bottom
resistors xrthreshold res_high_po_0p35 55.85 11.9 15.5 1
set y_hysteresis 13.9
resistors xrhysteresis res_high_po_0p35 61.0 $y_hysteresis 5.2 1
mos xstage1_off pfet_01v8 0.42 0.15 46.5 $pfet_top
mos xload_out pfet_01v8_lvt 4 2 50.6 $pfet_top
mos xload_diode pfet_01v8_lvt 4 2 53.8 $pfet_top
mos xtail nfet_01v8 1 4 59.0 $upper_bottom
mos xmhysteresis nfet_01v8 2 0.15 63.0 $upper_bottom

# FLAG LOGIC
mos xsecond pfet_01v8_lvt 2 0.5 68.0 $pfet_top
mos xinv1_p pfet_01v8 0.84 0.15 71.5 $pfet_top
mos xinv2_p pfet_01v8 2 0.15 75.0 $pfet_top
mos xsecond_load nfet_01v8 1 4 68.5 $upper_bottom
mos xdecision_off nfet_01v8 0.42 0.15 72.5 $upper_bottom
mos xinv1_n nfet_01v8 0.42 0.15 74.5 $upper_bottom
mos xinv2_n nfet_01v8 1 0.15 76.5 $upper_bottom

# INPUT RESISTORS
# xrvset in units 0 to 4 and xrvo in units 5 to 9, near ends on the right beside their pins.
set input_x 78.9
set input_y 5.7
resistors xrinput res_high_po_0p35 $input_x $input_y 20 10

load $top

# GUARD RING
# P-tap on vss around the block, metal1 on top
foreach {x0 y0 x1 y1} [list 0 0 $ring_right 0  0 $ring_top $ring_right $ring_top \
        0 0 0 $ring_top  $ring_right 0 $ring_right $ring_top] {
    rect psd [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    rect li [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    rect metal1 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
}
foreach {x0 y0 x1 y1} [list 0.5 0 [expr {$ring_right - 0.5}] 0 \
        0.5 $ring_top [expr {$ring_right - 0.5}] $ring_top \
        0 0.5 0 [expr {$ring_top - 0.5}] \
        $ring_right 0.5 $ring_right [expr {$ring_top - 0.5}]] {
    rect psc [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect mcon [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
}

# Substrate strip under the comparator's upper nfets, tied to the ring on the right
tap psd psc 56.5 $ptap_y $ring_right

# N-WELLS AND THE VDD RAIL
rect nwell 1.3 1.7 9.5 14.2
tap nsd nsc 1.9 13.65 8.9
rect nwell 10.8 25.4 79.9 26.6
rect nwell 16.0 16.4 25.2 26.6
rect nwell 45.8 20.3 55.5 26.6
rect nwell 66.9 22.4 75.8 26.6
tap nsd nsc 11.3 $ntap_y 79.3

# vdd trunk from the bottom pin to the rail, the clamp's well on the way
set vdd_left 11.0
set vdd_right 13.4
rect metal3 $vdd_left -0.6 $vdd_right [expr {$ntap_y + 0.3}]
foreach x {11.6 12.8} {
    via1 $x $ntap_y x
    via2 $x $ntap_y
}
hwire metal1 8.9 12.5 13.65 0.23
via1 12.2 13.65 x
via2 12.2 13.65

proc to_ring {x y} {
    drop $x $y 0
}

proc to_rail {x y} {
    drop $x $y $::ntap_y
}

proc to_ptap {x y} {
    drop $x $y $::ptap_y
}

# INPUT CLAMP
# in on the five inner strips, vss on the six outer ones. The 2 mA enters on the m4 pin and leaves
# through a 2.4 um m3 trunk to the vss pin, with two via1 a strip on each strap.
set in_low 3.1
set in_high 4.9
for {set j 1} {$j < 10} {incr j 2} {
    via1 [strip xmclamp $j] 3.5
    via1 [strip xmclamp $j] 4.5
}
set strap_left [expr {[strip xmclamp 1] - 0.13}]
set strap_right [expr {[strip xmclamp 9] + 0.13}]
rect metal2 $strap_left $in_low $strap_right $in_high
rect metal3 $strap_left $in_low $strap_right $in_high
for {set j 2} {$j < 10} {incr j 2} {
    foreach y {3.5 4.5} {
        via2 [strip xmclamp $j] $y
        via3 [strip xmclamp $j] $y
    }
}
rect metal4 -0.6 2.4 $strap_right 5.6

set vss_low 9.7
set vss_high 11.1
for {set j 0} {$j <= 10} {incr j 2} {
    via1 [strip xmclamp $j] 10.0
    via1 [strip xmclamp $j] 10.8
}
rect metal2 [expr {[strip xmclamp 0] - 0.13}] $vss_low [expr {[strip xmclamp 10] + 0.13}] $vss_high
rect metal3 [expr {[strip xmclamp 0] - 0.13}] $vss_low 9.6 $vss_high
for {set j 1} {$j < 10} {incr j 2} {
    foreach y {10.0 10.8} {
        via2 [strip xmclamp $j] $y
    }
}
set vss_left 7.2
set vss_right 9.6
rect metal3 $vss_left -0.6 $vss_right $vss_high
foreach x {7.6 8.4 9.2} {
    via1 $x 0 x
    via2 $x 0
}

# NET VG
# Both gate bars reach the replica, whose drain strip joins them.
set gate_low [padline xmclamp bottom]
set gate_high [padline xmclamp top]
set replica_right [expr {8.3 + 0.145}]
rect metal1 [expr {4.3 - 2.16 - 0.145}] [expr {$gate_low - 0.115}] $replica_right [expr {$gate_low + 0.115}]
rect metal1 [expr {4.3 - 1.68 - 0.145}] [expr {$gate_high - 0.115}] $replica_right [expr {$gate_high + 0.115}]
set x_diode [strip xmreplica 0]
rect metal1 [expr {$x_diode - 0.115}] $gate_low [expr {$x_diode + 0.115}] 2.4
rect metal1 [expr {$x_diode - 0.115}] 12.4 [expr {$x_diode + 0.115}] $gate_high
set vg_x 7.0
set vg_exit 14.8
via1 $vg_x $gate_high x
m2 $vg_x $gate_high $vg_x [centre_y xmvg_off]
stack24 $vg_x $vg_exit
rect metal4 [expr {$vg_x - 0.3}] [expr {$vg_exit - 0.3}] 16.2 [expr {$vg_exit + 0.3}]
set x [strip xmsink 1]
via1 $x [centre_y xmsink]
m2 $x [centre_y xmsink] $vg_x [centre_y xmsink]
set x [strip xmvg_off 1]
via1 $x [centre_y xmvg_off]
m2 $x [centre_y xmvg_off] $vg_x [centre_y xmvg_off]

# sources of the gate hold devices to the left ring
foreach name {xmsink xmvg_off} {
    set y [centre_y $name]
    rect metal1 0.3 [expr {$y - 0.115}] [expr {[strip $name 0] + 0.115}] [expr {$y + 0.115}]
}

# CHANNEL TRACKS
# Long nets run on m1 between the rows and rise on m2. m3 stays out from under the capacitors,
# whose bottom plates take that layer.
set y_vs 13.2
set y_enb_right 13.8
set y_nb 14.4
set y_en 15.0
set y_enb_left 15.6
set y_nb_upper 19.1
set y_stage1 19.7
set y_enb_upper 20.3
set y_decision 20.9
set y_ovl 21.5
set y_flagb 22.1
set y_tail 18.05

# NET VS
set x [strip xmreplica 1]
drop $x 9.0 $y_vs
set x_margin 18.7
via1 $x_margin 11.3 x
m2 $x_margin 11.3 $x_margin $y_vs
set x_source [strip xmpsource 0]
drop $x_source $y_vs [centre_y xmpsource]
track $y_vs [strip xmreplica 1] $x_source [strip xmreplica 1] $x_margin $x_source

# NET NB
set nb_x 4.4
rect metal3 [expr {$nb_x - 0.3}] 19.2 [expr {$nb_x + 0.3}] [expr {$ring_top + 0.6}]
via2 $nb_x 19.2
m2 $nb_x 19.2 $nb_x $y_nb
via1 $nb_x [expr {[padline xmsink top] + 0.05}]
set x_copy 19.6
drop $x_copy [padline xmcopy top] $y_nb
drop 40.0 $y_nb $y_nb_upper
track $y_nb $nb_x 40.0 $nb_x
set x_tail_gate 59.0
set x_load_gate 68.5
foreach x [list $x_tail_gate $x_load_gate] {
    drop $x [expr {[padline xtail top] + 0.075}] $y_nb_upper
}
track $y_nb_upper 40.0 $x_load_gate 40.0

# NET EN
set en_x 15.6
set en_column 16.0
rect metal3 [expr {$en_x - 0.3}] -0.6 [expr {$en_x + 0.3}] 1.5
via2 $en_x 1.3
set en_low 1.3
via1 16.9 $en_low
m2 [expr {$en_x - 0.16}] $en_low 17.06 $en_low
rect metal2 [expr {$en_x - 0.16}] 1.12 [expr {$en_column + 0.16}] 1.5
m2 $en_column $en_low $en_column 23.7
m2 $en_column 23.7 17.03 23.7
via1 16.9 23.7
via1 $en_column $y_en
drop 41.0 $y_en 25.45
track $y_en $en_column 41.0
m2 41.0 25.45 46.63 25.45
via1 46.5 25.45

# NET ENB
set enb_x 17.7
sideways xen_inv_n 1 $enb_x
sideways xen_inv_p 1 $enb_x
m2 $enb_x [centre_y xen_inv_n] $enb_x [centre_y xen_inv_p]
via1 $enb_x $y_enb_left x
via1 $enb_x $y_enb_right x
track $y_enb_left 2.0 $enb_x 2.0
drop 2.0 $y_enb_left [expr {[padline xmvg_off bottom] - 0.125}]
track $y_enb_right $enb_x 40.5
drop 40.5 $y_enb_right $y_enb_upper
track $y_enb_upper 40.5 72.5 40.5
drop 72.5 $y_enb_upper 17.0

# ENABLE INVERTER SUPPLIES
set y [centre_y xen_inv_n]
rect metal1 16.1 [expr {$y - 0.115}] [expr {[strip xen_inv_n 0] + 0.115}] [expr {$y + 0.115}]
rect metal1 16.1 0.3 16.4 [expr {$y + 0.115}]
to_rail [strip xen_inv_p 0] [centre_y xen_inv_p]

# NET PD
set x_pd [strip xmcopy 1]
drop $x_pd [centre_y xmcopy] [centre_y xmpdiode]
set pad [padline xmpdiode bottom]
rect metal1 [expr {$x_pd - 0.25}] [expr {$pad - 0.115}] [expr {$x_pd + 0.115}] [expr {[centre_y xmpdiode] - 3.9}]
set pad [padline xmpdiode top]
rect metal1 [expr {19.8 - 0.98}] [expr {$pad - 0.115}] [expr {23.2 + 0.98}] [expr {$pad + 0.115}]
to_ring [strip xmcopy 0] [centre_y xmcopy]
to_rail [strip xmpdiode 0] [centre_y xmpdiode]
to_rail [strip xmpsource 1] [centre_y xmpsource]

# NET VREP
# xmin is a diode: its drain strip and top gate pad are joined above the device.
set pad [padline xmin top]
set x [strip xmin 1]
rect metal1 [expr {37.0 - 0.145}] [expr {$pad - 0.115}] [expr {$x + 0.115}] 7.61
rect metal1 [expr {$x - 0.115}] 6.5 [expr {$x + 0.115}] 7.61
via1 37.1 7.45
m2 37.1 7.45 37.1 11.3
via1 37.1 11.3 x

# NET SR AND THE REPLICA STRING
# sr enters unit 5 at the bottom and the string ends on unit 0's bottom pad, on the ring.
proc rsr {k} {
    return [expr {$::rsr_x + ($k - 2.5) * 1.89}]
}
set rsr_low [expr {$rsr_y - 1.6}]
set rsr_high [expr {$rsr_y + 1.6}]
rect metal1 [expr {[rsr 5] + 0.5}] [expr {$rsr_low - 0.115}] [expr {[strip xmin 0] + 0.115}] [expr {$rsr_low + 0.115}]
foreach {a b y} [list 4 5 $rsr_high 3 4 $rsr_low 2 3 $rsr_high 1 2 $rsr_low 0 1 $rsr_high] {
    rect metal1 [expr {[rsr $a] - 0.5}] [expr {$y - 0.3}] [expr {[rsr $b] + 0.5}] [expr {$y + 0.3}]
}
rect metal1 [expr {[rsr 0] - 0.5}] 0.3 [expr {[rsr 0] + 0.5}] [expr {$rsr_low + 0.3}]
mcon [rsr 0] [expr {$rsr_y - 3.245}]

# CAPACITOR BOTTOM PLATES
# Each bottom plate's contact strip runs down in m4 to the ring.
foreach x [list [expr {$cvg_x + 11.92}] [expr {$cvset_x + 8.67}] [expr {$cvo_x + 8.67}]] {
    rect metal4 [expr {$x - 0.24}] 0.1 [expr {$x + 0.24}] 11.0
    via3 $x 0.45
    rect metal3 [expr {$x - 0.8}] -0.2 [expr {$x + 0.8}] 0.9
    foreach dx {-0.45 0.45} {
        via2 [expr {$x + $dx}] 0.2
        via1 [expr {$x + $dx}] 0.2 x
    }
}

# Short gates' pads grown to the m1 area rule
foreach name [array names ::mos] {
    lassign $::mos($name) x y w l nf kind
    if {$l < 0.26 && $nf == 1 && $name ne "xmreplica"} {
        foreach side {top bottom} {
            set pad [padline $name $side]
            rect metal1 [expr {$x - 0.25}] [expr {$pad - 0.115}] [expr {$x + 0.25}] [expr {$pad + 0.115}]
        }
    }
}

# INPUT PAIR
# Dummies have every terminal on vss.
foreach name {xdummy_left xdummy_right} {
    set x [lindex $::mos($name) 0]
    set y [centre_y $name]
    rect metal1 [expr {$x - 2.26}] [expr {$y - 4.39}] [expr {$x + 2.26}] [expr {$y + 4.39}]
    rect metal1 [expr {$x - 0.5}] 0.3 [expr {$x + 0.5}] [expr {$y - 4.39}]
}
set y_pair [centre_y xin_vo]
set x_source_vo [strip xin_vo 0]
drop $x_source_vo $y_pair 11.9
set x_stage1 [strip xin_vo 1]
drop $x_stage1 $y_pair [centre_y xload_out]
via1 $x_stage1 $y_stage1 x
set x_mirror [strip xin_vset 0]
drop $x_mirror $y_pair [centre_y xload_diode]
set x_tail [strip xin_vset 1]
drop $x_tail $y_pair $y_tail
via1 $x_tail $y_hysteresis x

# THRESHOLD STRING
# threshold_mid joins the two resistors' right pads; xrthreshold's left pad takes source_vo.
rect metal1 64.3 11.9 64.9 $y_hysteresis
hwire metal1 63.06 63.6 $y_hysteresis 0.25
drop [strip xmhysteresis 1] [centre_y xmhysteresis] $y_hysteresis

# NET TAIL
via1 [strip xtail 0] [centre_y xtail]
hwire metal1 [expr {$x_tail - 0.13}] [expr {[strip xmhysteresis 0] + 0.115}] $y_tail 0.23
to_ptap [strip xtail 1] [centre_y xtail]

# NET OVL
set x_ovl_gate 63.0
via1 $x_ovl_gate 18.5
m2 $x_ovl_gate 18.5 $x_ovl_gate $y_ovl
via1 $x_ovl_gate $y_ovl x

# LOADS
set pad [padline xload_out bottom]
rect metal1 [expr {50.6 - 0.98}] [expr {$pad - 0.115}] [expr {53.8 + 0.98}] [expr {$pad + 0.115}]
rect metal1 [expr {$x_mirror - 0.115}] $pad [expr {$x_mirror + 0.115}] 21.0
to_rail [strip xload_out 0] [centre_y xload_out]
to_rail [strip xload_diode 1] [centre_y xload_diode]

# STAGE1 SWITCH
set y [centre_y xstage1_off]
via1 [strip xstage1_off 0] $y
m2 [strip xstage1_off 0] $y [strip xstage1_off 0] $y_stage1 0.26
via1 [strip xstage1_off 0] $y_stage1 x
sideways xstage1_off 1 47.3
m2 47.3 $y 47.3 $ntap_y
via1 47.3 $ntap_y x

# SECOND STAGE
set y [centre_y xsecond]
via1 68.0 22.6
m2 68.0 22.6 68.0 $y_stage1
via1 68.0 $y_stage1 x
track $y_stage1 [strip xstage1_off 0] 68.0
sideways xsecond 1 68.95
m2 68.95 $y 68.95 $y_decision
via1 68.95 $y_decision x
sideways xsecond 0 67.05
m2 67.05 $y 67.05 $ntap_y
via1 67.05 $ntap_y x
drop [strip xsecond_load 1] [centre_y xsecond_load] $y_decision
to_ptap [strip xsecond_load 0] [centre_y xsecond_load]

# DECISION, FLAGB AND OVL
sideways xdecision_off 1 73.3
m2 73.3 [centre_y xdecision_off] 73.3 $y_decision
via1 73.3 $y_decision x
sideways xdecision_off 0 71.7
m2 71.7 [centre_y xdecision_off] 71.7 $ptap_y
via1 71.7 $ptap_y x
via1 71.5 23.75
m2 71.5 23.75 71.5 $y_decision
via1 71.5 $y_decision x
drop 74.5 17.0 $y_decision
track $y_decision 68.95 74.5

set y [centre_y xinv1_p]
sideways xinv1_p 0 70.95
m2 70.95 $y 70.95 $ntap_y
via1 70.95 $ntap_y x
sideways xinv1_p 1 72.3
m2 72.3 $y 72.3 $y_flagb
via1 72.3 $y_flagb x
set y [centre_y xinv1_n]
sideways xinv1_n 0 73.9
m2 73.9 $y 73.9 $ptap_y
via1 73.9 $ptap_y x
sideways xinv1_n 1 75.3
m2 75.3 $y 75.3 $y_flagb
via1 75.3 $y_flagb x
via1 75.0 22.6
rect metal2 74.84 [expr {$y_flagb - 0.16}] 75.46 22.76
drop 76.5 [expr {[padline xinv2_n top] + 0.075}] $y_flagb
track $y_flagb 72.3 76.5

set y [centre_y xinv2_p]
sideways xinv2_p 0 74.2
m2 74.2 $y 74.2 $ntap_y
via1 74.2 $ntap_y x
sideways xinv2_p 1 75.8
m2 75.8 $y 75.8 $y_ovl
via1 75.8 $y_ovl x
set y [centre_y xinv2_n]
sideways xinv2_n 0 75.9
m2 75.9 $y 75.9 $ptap_y
via1 75.9 $ptap_y x
sideways xinv2_n 1 77.3
m2 77.3 $y 77.3 $y_ovl
via1 77.3 $y_ovl x
set ovl_x 84.0
track $y_ovl $x_ovl_gate $ovl_x $ovl_x
via2 $ovl_x $y_ovl
rect metal3 [expr {$ovl_x - 0.3}] [expr {$y_ovl - 0.3}] [expr {$ovl_x + 0.3}] [expr {$ring_top + 0.6}]

# FILTERED INPUTS
# Each top plate comes down in m4 past its capacitor's edge to an m3 island, kept 1.3 um from the plates.
set y_vset_run 9.3
set y_vo_run 7.5
proc unit_y {k} {
    return [expr {$::input_y + ($k - 4.5) * 0.83}]
}
set x_vset_gate [lindex $::mos(xin_vset) 0]
set x_vo_gate [lindex $::mos(xin_vo) 0]
set gate_pad [padline xin_vo top]

rect metal4 [expr {$x_vset_gate - 0.3}] [expr {$y_vset_run - 0.3}] [expr {$x_vset_gate + 0.3}] 11.6
stack24 $x_vset_gate $y_vset_run
drop $x_vset_gate $gate_pad $y_vset_run
hwire metal3 $x_vset_gate 67.6 $y_vset_run 0.4
vwire metal3 67.4 [expr {[unit_y 4] - 0.2}] [expr {$y_vset_run + 0.2}] 0.4
via2 67.4 [unit_y 4]
via1 67.4 [unit_y 4] x

set x_vo_plate 64.0
rect metal4 [expr {$x_vo_plate - 0.3}] [expr {$y_vo_run - 0.3}] [expr {$x_vo_plate + 0.3}] 11.6
stack24 $x_vo_plate $y_vo_run
hwire metal3 $x_vo_gate $x_vo_plate $y_vo_run 0.4
via2 $x_vo_gate $y_vo_run
drop $x_vo_gate $gate_pad $y_vo_run
rect metal4 68.2 [expr {[unit_y 5] - 0.3}] 68.8 11.6
stack24 68.5 [unit_y 5]
via1 68.5 [unit_y 5] x

# INPUT RESISTOR JUMPERS
set left_pad [expr {$input_x - 11.0}]
set right_pad [expr {$input_x + 11.0}]
foreach {a b x} [list 0 1 $left_pad 2 3 $left_pad 6 7 $left_pad 8 9 $left_pad \
        1 2 $right_pad 3 4 $right_pad 5 6 $right_pad 7 8 $right_pad] {
    rect metal1 [expr {$x - 0.5}] [expr {[unit_y $a] - 0.125}] [expr {$x + 0.5}] [expr {[unit_y $b] + 0.125}]
}

# PORTS
proc pin {name layer x0 y0 x1 y1 index direction use} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    port class $direction
    port use $use
}

set edge_left -0.6
set edge_bottom -0.6
set edge_right [expr {$ring_right + 0.6}]
set edge_top [expr {$ring_top + 0.6}]

foreach {net k index} {vo 9 4 vset 0 5} {
    set y [unit_y $k]
    via1 90.6 $y x
    m2 90.45 $y 91.55 $y 0.3
    via2 91.4 $y
    rect metal3 91.25 [expr {$y - 0.35}] $edge_right [expr {$y + 0.35}]
    pin $net metal3 [expr {$edge_right - 1.6}] [expr {$y - 0.35}] $edge_right [expr {$y + 0.35}] $index input signal
}

pin vdd metal3 $vdd_left $edge_bottom $vdd_right 1.0 1 inout power
pin vss metal3 $vss_left $edge_bottom $vss_right 1.0 2 inout ground
pin in metal4 $edge_left 2.4 1.0 5.6 3 inout signal
pin nb metal3 [expr {$nb_x - 0.3}] [expr {$edge_top - 1.6}] [expr {$nb_x + 0.3}] $edge_top 6 input signal
pin en metal3 [expr {$en_x - 0.3}] $edge_bottom [expr {$en_x + 0.3}] 1.0 7 input signal
pin ovl metal3 [expr {$ovl_x - 0.3}] [expr {$edge_top - 1.6}] [expr {$ovl_x + 0.3}] $edge_top 8 output signal

# WRITE
select top cell
puts "$top size [magic::i2u [box width]] x [magic::i2u [box height]] um"
gds write $top.gds
quit -noprompt
