# HELPERS
# Coordinates are in um, on the 5 nm grid.

source [file join [file dirname [info script]] geometry.tcl]

# Contact strips are narrower than via1, so metal1 is stretched along them for the enclosure rule.
proc via1 {x y} {
    centered $x $y 0.26 0.32
    paint metal1
    centered $x $y 0.26 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    centered $x $y 0.28 0.28
    sky130::via2_draw
}

# metal1 to metal3 in one place
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# DEVICES
# Every device is its own cell from the kit's generator, centred on its origin, without its own ring.

proc place {generator parameters x y} {
    set cell [string map {sky130_fd_pr__ ""} $generator]
    foreach key {w l nf} {
        if {[dict exists $parameters $key]} {
            append cell _${key}[string map {. p} [dict get $parameters $key]]
        }
    }
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        box 0 0 0 0
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters {guard 0}]
    }
    load nirs_bias
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Single-finger or multi-finger MOS. Strips sit at pitch l + 0.29 (0.44 for l = 0.15),
# gate pads at w/2 + 0.275 (nfet) or + 0.32 (pfet) from the centre.
proc mosfet {name kind x y w l {nf 1}} {
    set generator [expr {$kind eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    set finger [expr {double($w) / $nf}]
    set ::mos($name) [list $x $y $finger $l $nf $kind]
    place $generator [list w $finger l $l nf $nf] $x $y
}

proc strip {name j} {
    lassign $::mos($name) x y w l nf kind
    return [expr {$x + ($j - $nf / 2.0) * ($l + 0.29)}]
}

proc padline {name side} {
    lassign $::mos($name) x y w l nf kind
    set offset [expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

proc padhalf {name} {
    lassign $::mos($name) x y w l nf kind
    return [expr {$l < 0.26 ? 0.145 : $l / 2.0 - 0.02}]
}

# metal1 over a whole device, every terminal on one net
proc cover {name} {
    lassign $::mos($name) x y w l nf kind
    set half_x [expr {abs([strip $name 0] - $x) + 0.115}]
    set half_y [expr {$w / 2.0 + ($kind eq "p" ? 0.435 : 0.39)}]
    rect metal1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Short device's source taken sideways and then along y, clear of its gate pad
proc sidetie {name to} {
    lassign $::mos($name) x y w l nf kind
    set end [expr {$to < $y ? $y + $w / 2.0 : $y - $w / 2.0}]
    rect metal1 [expr {$x - 0.64}] $to [expr {$x - 0.3}] $end
}

# Resistors: one straight unit of res_high_po_0p35 each, contact pads at l/2 + 1 from the centre
proc resistor {name x y l} {
    set ::res($name) [list $x $y $l]
    place sky130_fd_pr__res_high_po_0p35 [list l $l] $x $y
}

proc pad {name side} {
    lassign $::res($name) x y l
    set offset [expr {$l / 2.0 + 1.0}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

load nirs_bias

# FLOORPLAN
set ring_right 27.3
set ring_top 27.3
set logic_n 2.4
set logic_p 5.6
set logic_tap 7.0
set stack_low 9.8
set stack_high 14.98
set stack_mid [expr {($stack_low + $stack_high) / 2.0}]
set pfet_row 22.3
set pfet_tap 25.6

# vertical trunks on metal3
set x_en 1.0
set x_enq 3.42
set x_nb 4.6
set x_nbuf 7.6
set x_vdd 9.5
set x_pm 11.355
set x_iref 14.6
set x_idac 16.555
set x_vlo 20.4
set x_vhi 25.09

# ENABLE DECODE AND RAIL SWITCHES
mosfet xminvn n 1.8 $logic_n 0.5 0.15
mosfet xminvp p 1.8 $logic_p 1 0.15
mosfet xminv2n n 3.2 $logic_n 0.5 0.15
mosfet xminv2p p 3.2 $logic_p 1 0.15
mosfet xmoffnb n [expr {$x_nb - 0.22}] $logic_n 0.5 0.15
mosfet xmoffnbuf n [expr {$x_nbuf - 0.22}] $logic_n 0.5 0.15
mosfet xmoffpm p [expr {$x_pm - 0.22}] $logic_p 0.5 0.15
mosfet xmoffref n [expr {$x_iref - 0.22}] $logic_n 1 0.15
mosfet xmoffpb p [expr {$x_idac - 0.22}] $logic_p 0.5 0.15

# NFET STACKS
# Master in the middle, the pm and idac copies beside it, a dummy stack at each end.
set stack_columns {xdummy_left 9.4 xmn1 12.0 xmref 14.6 xmnpb 17.2 xdummy_right 19.8}
foreach {name x} $stack_columns {
    mosfet $name n $x $stack_high 4 1
    mosfet ${name}_low n $x $stack_low 4 1
}

# NB AND NBUF DIODES
mosfet xmnb n 2.6 $stack_mid 8 2
mosfet xmnbuf n 6.2 $stack_low 4 1

# PFET TURN-AROUND
# The diode between its copies, a dummy at each end.
set pfet_columns {xpdummy_left 2.4 xmpnb 5.8 xmpd 9.2 xmpbuf 12.6 xmpstep 16.0 xpdummy_right 19.4}
foreach {name x} $pfet_columns {
    mosfet $name p $x $pfet_row 8 1 2
}

# STEP LADDER
# xrlo1 and xrlo2 share the row's centre; the shorter xrstep sits on the same bottom pad line.
set ladder_y $stack_mid
resistor xrdummy_left 22.6 $ladder_y 8.4
resistor xrlo2 23.43 $ladder_y 8.4
resistor xrlo1 24.26 $ladder_y 8.4
resistor xrstep 25.09 [expr {$ladder_y - 5.2 + 3.05}] 4.1
resistor xrdummy_right 25.92 $ladder_y 8.4

load nirs_bias

# GUARD RING
# P-tap on vss around the block, metal1 on top
foreach {x1 y1 x2 y2} [list 0 0 $ring_right 0  0 $ring_top $ring_right $ring_top \
        0 0 0 $ring_top  $ring_right 0 $ring_right $ring_top] {
    rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect locali [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect metal1 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}
foreach {x1 y1 x2 y2} [list 0.5 0 [expr {$ring_right - 0.5}] 0 \
        0.5 $ring_top [expr {$ring_right - 0.5}] $ring_top \
        0 0.5 0 [expr {$ring_top - 0.5}] \
        $ring_right 0.5 $ring_right [expr {$ring_top - 0.5}]] {
    rect psc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect viali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# N-WELLS AND TAPS
proc ntap {x1 x2 y} {
    rect nsd [expr {$x1 - 0.3}] [expr {$y - 0.205}] [expr {$x2 + 0.3}] [expr {$y + 0.205}]
    rect nsc [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.165}] [expr {$y - 0.085}] [expr {$x2 + 0.165}] [expr {$y + 0.085}]
    rect viali [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}]
}
rect nwell 0.8 4.3 17.0 7.39
ntap 1.3 16.4 $logic_tap
rect nwell 0.8 19.5 21.2 26.1
ntap 1.3 20.5 $pfet_tap

# SUPPLY
# vdd strap over the pfet sources, its taps, and a trunk down to the logic well
set vdd_strap [expr {$pfet_row + 1.3}]
hwire metal2 0.9 20.9 $vdd_strap 0.4
foreach {name x} $pfet_columns {
    via1 [strip $name 0] $vdd_strap
    via1 [strip $name 2] $vdd_strap
}
foreach x {4.1 7.5 10.9 14.3 17.7} {
    via1 $x $pfet_tap
    vwire metal2 $x $vdd_strap $pfet_tap 0.3
}
via2 $x_vdd $vdd_strap
vwire metal3 $x_vdd $logic_tap $vdd_strap 0.4
stack $x_vdd $logic_tap

# vss strap under the lower half of the stacks, the diodes' sources and the ring
set vss_strap 8.8
hwire metal2 -0.2 20.0 $vss_strap 0.36
via1 0 $vss_strap
via1 [strip xmnb 0] $vss_strap
via1 [strip xmnbuf 0] $vss_strap
foreach {name x} $stack_columns {
    via1 [strip ${name}_low 0] $vss_strap
}

# DUMMIES
foreach name {xdummy_left xdummy_left_low xdummy_right xdummy_right_low} {
    cover $name
}
rect metal1 8.64 [padline xdummy_left_low top] 10.16 [padline xdummy_left bottom]
rect metal1 19.04 [padline xdummy_right_low top] 20.56 [padline xdummy_right bottom]
foreach name {xpdummy_left xpdummy_right} {
    cover $name
}

# LOGIC ROW TIES
foreach name {xminvn xminv2n xmoffnb xmoffnbuf xmoffref} {
    sidetie $name 0.3
    lassign $::mos($name) x y w
    set pad [padline $name bottom]
    rect metal1 [expr {$x - 0.145}] [expr {$pad - 0.415}] [expr {$x + 0.145}] [expr {$pad + 0.115}]
}
foreach name {xminvp xminv2p xmoffpm xmoffpb} {
    sidetie $name [expr {$logic_tap + 0.115}]
    lassign $::mos($name) x y w
    set pad [padline $name top]
    rect metal1 [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {$x + 0.4}] [expr {$pad + 0.115}]
}

# NET EN
set en_y 3.85
rect metal1 1.655 [expr {[padline xminvn top] - 0.115}] 1.945 [expr {[padline xminvp bottom] + 0.115}]
rect metal1 [expr {$x_en - 0.13}] [expr {$en_y - 0.13}] 1.945 [expr {$en_y + 0.13}]
stack $x_en $en_y
vwire metal3 $x_en -0.6 [expr {$en_y + 0.2}] 0.6

# NET ENB
set enb_y 3.5
via1 [strip xminvn 1] $logic_n
via1 [strip xminvp 1] $logic_p
vwire metal2 [strip xminvn 1] [expr {$logic_n - 0.16}] [expr {$logic_p + 0.16}] 0.26
rect metal1 3.055 [expr {[padline xminv2n top] - 0.115}] 3.345 [expr {[padline xminv2p bottom] + 0.115}]
hwire metal2 [expr {[strip xminvn 1] - 0.13}] [expr {$x_iref - 0.09}] $enb_y 0.3
via1 3.2 $enb_y
foreach name {xmoffnb xmoffnbuf xmoffref} {
    set x [lindex $::mos($name) 0]
    rect metal1 [expr {$x - 0.145}] [expr {[padline $name top] - 0.115}] [expr {$x + 0.145}] [expr {$enb_y + 0.13}]
    via1 $x $enb_y
}

# NET ENQ
set enq_y 4.2
stack $x_enq $logic_n
stack $x_enq $logic_p
vwire metal3 $x_enq [expr {$logic_n - 0.2}] [expr {$logic_p + 0.2}] 0.4
via2 $x_enq $enq_y
hwire metal2 [expr {$x_enq - 0.14}] [expr {$x_idac - 0.09}] $enq_y 0.3
foreach name {xmoffpm xmoffpb} {
    set x [lindex $::mos($name) 0]
    rect metal1 [expr {$x - 0.145}] [expr {$enq_y - 0.13}] [expr {$x + 0.145}] [expr {[padline $name bottom] + 0.115}]
    via1 $x $enq_y
}

# STACK GATES AND MIDPOINTS
set gate_y [expr {([padline xmref_low top] + [padline xmref bottom]) / 2.0}]
rect metal1 [expr {12.0 - 0.48}] [expr {[padline xmref_low top] - 0.115}] [expr {17.2 + 0.48}] [expr {[padline xmref bottom] + 0.115}]
foreach name {xmn1 xmref xmnpb} {
    set x [strip $name 1]
    via1 $x 13.9
    via1 $x 10.9
    vwire metal2 $x 10.74 14.06 0.26
}

# NET IREF
set drain_y 16.2
stack $x_iref $gate_y
via1 [strip xmref 0] $drain_y
hwire metal2 [expr {[strip xmref 0] - 0.13}] [expr {$x_iref + 0.14}] $drain_y 0.26
via2 $x_iref $drain_y
stack $x_iref $logic_n
vwire metal3 $x_iref -0.6 [expr {$drain_y + 0.2}] 0.4
vwire metal3 $x_iref -0.6 1.0 0.6

# NET PM
set pm_bar [padline xmpd bottom]
rect metal1 [expr {5.8 - 1.125}] [expr {$pm_bar - 0.115}] [expr {16.0 + 1.125}] [expr {$pm_bar + 0.115}]
rect metal1 [expr {9.2 - 0.165}] [expr {$pm_bar - 0.115}] [expr {9.2 + 0.165}] [expr {$pfet_row - 1.9}]
stack $x_pm $drain_y
vwire metal2 $x_pm [expr {$drain_y - 0.13}] [expr {$pm_bar + 0.13}] 0.26
via1 $x_pm $pm_bar
stack $x_pm $logic_p
vwire metal3 $x_pm [expr {$logic_p - 0.2}] [expr {$drain_y + 0.2}] 0.4

# NET IDAC
stack $x_idac $drain_y
stack $x_idac $logic_p

# NET NB
set pfet_drain_y [expr {$pfet_row - 1.3}]
via1 [strip xmnb 1] 15.5
hwire metal2 [expr {[strip xmnb 1] - 0.13}] [expr {$x_nb + 0.14}] 15.5 0.26
via2 $x_nb 15.5
rect metal1 3.45 16.0 3.86 [expr {[padline xmnb top] + 0.115}]
via1 [strip xmpnb 1] $pfet_drain_y
hwire metal2 [expr {$x_nb - 0.14}] [expr {[strip xmpnb 1] + 0.13}] $pfet_drain_y 0.3
via2 $x_nb $pfet_drain_y
stack $x_nb $logic_n

# NET NBUF
via1 [strip xmnbuf 1] 11.0
hwire metal2 [expr {[strip xmnbuf 1] - 0.13}] [expr {$x_nbuf + 0.14}] 11.0 0.26
via2 $x_nbuf 11.0
rect metal1 6.6 11.6 6.96 [expr {[padline xmnbuf top] + 0.115}]
via1 [strip xmpbuf 1] $pfet_drain_y
hwire metal2 [expr {$x_nbuf - 0.14}] [expr {[strip xmpbuf 1] + 0.13}] $pfet_drain_y 0.3
via2 $x_nbuf $pfet_drain_y
stack $x_nbuf $logic_n

# STEP LADDER WIRING
rect metal1 [expr {23.43 - 0.125}] [expr {[pad xrlo2 top] - 0.3}] [expr {24.26 + 0.125}] [expr {[pad xrlo2 top] + 0.3}]
rect metal1 [expr {24.26 - 0.125}] [expr {[pad xrlo1 bottom] - 0.3}] [expr {25.09 + 0.125}] [expr {[pad xrlo1 bottom] + 0.3}]
foreach name {xrdummy_left xrdummy_right} {
    set x [lindex $::res($name) 0]
    rect metal1 [expr {$x - 0.125}] [expr {[pad $name bottom] - 1.05}] [expr {$x + 0.125}] [expr {[pad $name top] + 1.05}]
}
rect metal1 22.475 0.3 23.555 [expr {[pad xrlo2 bottom] - 0.2}]
rect metal1 25.795 5.3 [expr {$ring_right - 0.3}] 5.6
rect metal1 25.795 5.3 26.045 [expr {[pad xrdummy_right bottom] - 1.0}]

# NET VLO
set vlo_y [pad xrlo1 bottom]
via1 24.6 $vlo_y
hwire metal2 [expr {$x_vlo - 0.14}] 24.73 $vlo_y 0.3
via2 $x_vlo $vlo_y

# NET VHI
stack $x_vhi [pad xrstep top]
via1 [strip xmpstep 1] $pfet_drain_y
hwire metal2 [expr {[strip xmpstep 1] - 0.13}] [expr {$x_vhi + 0.14}] $pfet_drain_y 0.3
via2 $x_vhi $pfet_drain_y

# OUTPUT TRUNKS AND PINS
# Each output rises on metal3 to the top edge, where its last 1.6 um is the 0.6 um wide pin.
set top_edge [expr {$ring_top + 0.6}]
set pin_low [expr {$top_edge - 1.6}]
foreach {net x bottom} [list nb $x_nb $logic_n nbuf $x_nbuf $logic_n idac $x_idac $logic_p \
        vlo $x_vlo $vlo_y vhi $x_vhi [pad xrstep top]] {
    vwire metal3 $x [expr {$bottom - 0.2}] $top_edge 0.4
    vwire metal3 $x $pin_low $top_edge 0.6
}

# vdd pad on the strap, vss pad on the ring
rect metal3 1.0 [expr {$vdd_strap - 0.2}] 3.0 $top_edge
via2 1.6 $vdd_strap
via2 2.4 $vdd_strap
rect metal3 18.5 -0.6 20.5 1.0
foreach x {19.0 19.5 20.0} {
    stack $x 0
}

# PORTS
proc pin {name x1 y1 x2 y2 index direction} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal3
    port make $index
    port class $direction
    port use [expr {$name eq "vdd" ? "power" : ($name eq "vss" ? "ground" : "signal")}]
}

set bottom_edge -0.6
pin vdd 1.0 $pin_low 3.0 $top_edge 1 inout
pin vss 18.5 $bottom_edge 20.5 1.0 2 inout
pin iref [expr {$x_iref - 0.3}] $bottom_edge [expr {$x_iref + 0.3}] 1.0 3 input
pin en [expr {$x_en - 0.3}] $bottom_edge [expr {$x_en + 0.3}] 1.0 4 input
set index 5
foreach {net x} [list nb $x_nb nbuf $x_nbuf idac $x_idac vlo $x_vlo vhi $x_vhi] {
    pin $net [expr {$x - 0.3}] $pin_low [expr {$x + 0.3}] $top_edge $index output
    incr index
}

# WRITE
select top cell
puts "nirs_bias size [magic::i2u [box width]] x [magic::i2u [box height]] um"
gds write nirs_bias.gds
quit -noprompt
