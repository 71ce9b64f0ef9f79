# Drawing procedures shared by the cell scripts in layout/

proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# The generators draw at the origin of the edit cell, centred on the bounding
# box, so a device with gate contacts on one side only has its gate off the
# origin. Each device kind gets its own cell, and place puts its gate centre
# where asked.
proc device_cell {name kind gate w l nf args} {
    global gate_offset
    # Below L = 0.26 the generator puts the gate contacts of a multi-finger
    # device alternately at top and bottom, which the wiring does not reach.
    if {$nf > 1 && $l < 0.26} {
        puts stderr "$name: nf = $nf needs L of 0.26 um or more"
        exit 1
    }
    load $name
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w [expr {double($w) / $nf}]
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    foreach {key value} $args { dict set p $key $value }
    sky130::sky130_fd_pr__${kind}_draw $p
    select top cell
    select area $gate
    set area [select bbox]
    set gate_offset($name) [list \
        [magic::i2u [expr {([lindex $area 0] + [lindex $area 2]) / 2}]] \
        [magic::i2u [expr {([lindex $area 1] + [lindex $area 3]) / 2}]]]
    select clear
}

# Magic turns a cell clockwise, so the gate offset turns with it.
proc place {name x y {orientation 0}} {
    global gate_offset
    lassign $gate_offset($name) dx dy
    switch -- $orientation {
        0 {}
        90 { lassign [list $dy [expr {-$dx}]] dx dy }
        180 { lassign [list [expr {-$dx}] [expr {-$dy}]] dx dy }
        270 { lassign [list [expr {-$dy}] $dx] dx dy }
        default {
            puts stderr "$name: orientation $orientation is not 0, 90, 180 or 270"
            exit 1
        }
    }
    if {$orientation == 0} {
        getcell $name child 0 0 parent [grid [expr {$x - $dx}]]um [grid [expr {$y - $dy}]]um
    } else {
        getcell $name $orientation child 0 0 parent [grid [expr {$x - $dx}]]um [grid [expr {$y - $dy}]]um
    }
}

# contacts and vias on a strip or bar, with the metal grown to enclose them
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via 2 and via 3 on a metal 3 pad of the layer's minimum area
proc via234 {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.245}] [expr {$y - 0.245}] [expr {$x + 0.245}] [expr {$y + 0.245}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Tap strip from diffusion to metal 1, for substrate (psd) or well (nsd) ties.
proc tap_strip {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc port_label {name layer x y index} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make $index
}

proc write_cell {name} {
    select top cell
    writeall force
    gds write $name.gds
    quit -noprompt
}
