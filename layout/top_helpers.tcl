# VIAS
proc mcon {x y} {
    centered $x $y 0.17 0.17
    sky130::mcon_draw
}

# The leaves' metal1 bars are narrower than via1, so metal1 is grown around it.
proc via1 {x y} {
    centered $x $y 0.32 0.32
    paint metal1
    centered $x $y 0.26 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    centered $x $y 0.28 0.28
    sky130::via2_draw
    centered $x $y 0.5 0.5
    paint metal3
}

proc via3 {x y} {
    centered $x $y 0.32 0.32
    sky130::via3_draw
}

proc via4 {x y} {
    centered $x $y 1.2 1.2
    sky130::via4_draw
}

# metal3 to metal5
proc stack35 {x y} {
    via3 $x $y
    via4 $x $y
}

# PLACEMENT
# A cell placed by its origin, named as in the schematic.
proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# PORTS
# A pin labelled on metal with its index, direction and use.
proc pin {name layer x1 y1 x2 y2 index direction use} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port class $direction
    port use $use
}
