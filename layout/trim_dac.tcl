# trim_dac: 31 current units in two facing rows, five bit switches between them

# device sizes
set unit_w 1
set unit_l 4
set switch_w 0.42
set switch_wide_w 0.84
set switch_l 0.15

# floorplan, um
set pitch [expr {$unit_w + 0.27}]
set diffusion_space 0.3
set tie_space 0.3

source [file join [file dirname [info script]] lib draw.tcl]

# Units are turned by 90 degrees, so the 4 um length runs along y and each
# unit is a vertical strip with its source and drain contacts at the ends.
# Only the end units of a row carry a gate contact, beside the strip, and
# the gates of a row are joined in poly across the 0.27 um gaps.
device_cell trim_dac_unit nfet_01v8 nfet $unit_w $unit_l 1 topc 0 botc 0 viasrc 0 viadrn 0
device_cell trim_dac_unit_gate nfet_01v8 nfet $unit_w $unit_l 1 topc 1 botc 0 viasrc 0 viadrn 0
device_cell trim_dac_switch nfet_01v8 nfet $switch_w $switch_l 1 topc 1 botc 0
device_cell trim_dac_switch_wide nfet_01v8 nfet $switch_wide_w $switch_l 1 topc 1 botc 0
load trim_dac

# Reaches from a gate centre, along the length: diffusion end and contact
# centre. Across the width: the gate contact's metal 1 strip and poly end.
proc diffusion_reach {l} { return [expr {$l / 2.0 + 0.29}] }
proc contact_reach {l} { return [expr {$l / 2.0 + 0.145}] }
proc gate_strip {w} { return [expr {$w / 2.0 + 0.275}] }
proc gate_poly_end {w} { return [expr {$w / 2.0 + 0.44}] }

set unit_reach [diffusion_reach $unit_l]
set unit_contact [contact_reach $unit_l]
set switch_reach [diffusion_reach $switch_l]
set switch_contact [contact_reach $switch_l]

# End dummies stand one poly space from the end unit's gate contact.
set dummy_step [expr {[gate_poly_end $unit_w] + 0.21 + 0.13 + $unit_w / 2.0}]

# Bits of each column, left to right. The lower row is bit 4 alone, and the
# upper row has one unit fewer.
set lower_bits [lrepeat 16 4]
set upper_bits [concat [lrepeat 8 3] [lrepeat 4 2] 1 1 0]

# Each switch stands in the gap under or over one column of its own bit.
# The wide switch sits 0.25 um left of its column, so that the n implant
# Magic draws around it keeps 0.38 um from that of bit 3's switch.
set switch_column {4 6 3 7 2 8 1 12 0 14}
set wide_shift -0.25

# A switch couples its bit node to out by about 0.08 fF, and a code that
# sets the bit loses that coupling from out and from the node alike, so the
# small bits came out light against bits 3 and 4. The gate lines of bits 0
# to 2 rise to their own straps, and bits 1 and 2 run on over them for the
# length given here (um, signed by direction) to make that up.
set trim_plate {0 0 1 1.0 2 2.0}

proc column {j} {
    global pitch
    return [expr {$j * $pitch}]
}

# heights, bottom up
set tie_low 0.25
set lower_y [expr {$tie_low + 0.25 + $tie_space + $unit_reach}]
set wide_switch_y [expr {$lower_y + $unit_reach + $diffusion_space + $switch_reach}]
set out_y [expr {$wide_switch_y + $switch_contact}]
# Bit 4's drain and the other switches' drains meet on one out line. The
# others stand 0.45 um above it, which keeps their gate pads 0.19 um off out
# and their implant clear of the wide switch's.
set switch_y [expr {$out_y + 0.45}]
set upper_y [expr {$switch_y + $switch_reach + 0.72 + $unit_reach}]
set tie_high [expr {$upper_y + $unit_reach + $tie_space + 0.25}]
set top [expr {$tie_high + 0.25}]
set lower_drain [expr {$lower_y + $unit_contact}]
set upper_drain [expr {$upper_y - $unit_contact}]

# widths
set lower_last [expr {[llength $lower_bits] - 1}]
set upper_last [expr {[llength $upper_bits] - 1}]
set dummy_left [expr {[column 0] - $dummy_step}]
set dummy_lower_right [expr {[column $lower_last] + $dummy_step}]
set dummy_upper_right [expr {[column $upper_last] + $dummy_step}]
set left [expr {$dummy_left - [gate_strip $unit_w] - 0.215}]
set right [expr {$dummy_lower_right + [gate_strip $unit_w] + 0.215}]

# Unit rows, drains towards the gap (side 1 for the lower row). The units
# have no metal of their own, so each contact gets one mcon.
proc unit_row {y last side} {
    global unit_w unit_l unit_contact
    set source [expr {$y - $side * $unit_contact}]
    for {set j 0} {$j <= $last} {incr j} {
        mcon [column $j] [expr {$y + $side * $unit_contact}]
        mcon [column $j] $source
        rect m1 [expr {[column $j] - 0.3}] [expr {$source - 0.115}] [expr {[column $j] + 0.3}] [expr {$source + 0.115}]
        if {$j == 0} {
            place trim_dac_unit_gate [column $j] $y 270
        } elseif {$j == $last} {
            place trim_dac_unit_gate [column $j] $y 90
        } else {
            place trim_dac_unit [column $j] $y 90
        }
        if {$j < $last} {
            rect poly [expr {[column $j] + $unit_w / 2.0}] [expr {$y - $unit_l / 2.0}] \
                [expr {[column [expr {$j + 1}]] - $unit_w / 2.0}] [expr {$y + $unit_l / 2.0}]
        }
    }
}
unit_row $lower_y $lower_last 1
unit_row $upper_y $upper_last -1

# vbdac joins the gate contacts of the two left end units across the gap
set vbdac_x [expr {[column 0] - [gate_strip $unit_w]}]
rect m1 [expr {$vbdac_x - 0.115}] $lower_y [expr {$vbdac_x + 0.115}] $upper_y

# substrate ties
tap_strip psd psc $left $right $tie_low
tap_strip psd psc $left $right $tie_high

# Sources onto the ties. The plates stop at the contact centres to clear the
# gate strips of the end units.
rect m1 [expr {$left + 0.1}] $tie_low [expr {$right - 0.1}] [expr {$lower_y - $unit_contact}]
rect m1 [expr {$left + 0.1}] [expr {$upper_y + $unit_contact}] [expr {$right - 0.1}] $tie_high

# End dummies, with their gate contacts outside. A metal 1 plate over each
# dummy puts its gate, source and drain on vss, or LVS would keep it. The
# left plates run the full height and join the two ties.
proc dummy_plate {x side y y1 y2} {
    global unit_w unit_contact
    mcon $x [expr {$y - $unit_contact}]
    mcon $x [expr {$y + $unit_contact}]
    set outer [expr {$x + $side * ([gate_strip $unit_w] + 0.115)}]
    set inner [expr {$x - $side * $unit_w / 2.0}]
    rect m1 [expr {min($outer, $inner)}] $y1 [expr {max($outer, $inner)}] $y2
}
place trim_dac_unit_gate $dummy_left $lower_y 270
place trim_dac_unit_gate $dummy_left $upper_y 270
place trim_dac_unit_gate $dummy_lower_right $lower_y 90
place trim_dac_unit_gate $dummy_upper_right $upper_y 90
dummy_plate $dummy_left -1 $lower_y $tie_low $tie_high
dummy_plate $dummy_left -1 $upper_y $tie_low $tie_high
dummy_plate $dummy_lower_right 1 $lower_y $tie_low [expr {$lower_y + $unit_reach - 0.03}]
dummy_plate $dummy_upper_right 1 $upper_y [expr {$upper_y - $unit_reach + 0.03}] $tie_high

# Bit straps on the drain contacts, one for each run of a bit's columns.
# A strap is a pitch long for every unit, so each bit node carries wiring in
# proportion to its units.
proc straps {bits y} {
    set first 0
    for {set j 1} {$j <= [llength $bits]} {incr j} {
        set bit [lindex $bits $first]
        if {$j < [llength $bits] && [lindex $bits $j] == $bit} {
            continue
        }
        set x1 [expr {[column $first] - 0.3}]
        set x2 [expr {[column [expr {$j - 1}]] + 0.3}]
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
        box [grid [expr {($x1 + $x2) / 2}]]um [grid $y]um [grid [expr {($x1 + $x2) / 2}]]um [grid $y]um
        label n$bit c metal1
        set first $j
    }
}
straps $lower_bits $lower_drain
straps $upper_bits $upper_drain

# Switches. Bit 4 stands on the lower strap with its gate contact on the
# left, and the others hang from the upper straps with theirs on the right.
# The gates go down to the bottom edge on metal 2, crossing out and n4 but
# no other bit node.
proc gate_line {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $y
}

set gate_x {}
foreach {bit j} $switch_column {
    set x [column $j]
    if {$bit == 4} {
        set x [expr {$x + $wide_shift}]
        place trim_dac_switch_wide $x $wide_switch_y 270
        set source [expr {$wide_switch_y - $switch_contact}]
        rect m1 [expr {$x - 0.115}] $lower_drain [expr {$x + 0.115}] $source
        set gx [expr {$x - [gate_strip $switch_wide_w]}]
        gate_line $gx $wide_switch_y
    } else {
        place trim_dac_switch $x $switch_y 90
        set drain [expr {$switch_y - $switch_contact}]
        set source [expr {$switch_y + $switch_contact}]
        rect m1 [expr {$x - 0.115}] $source [expr {$x + 0.115}] $upper_drain
        rect m1 [expr {$x - 0.115}] $out_y [expr {$x + 0.115}] $drain
        set gx [expr {$x + [gate_strip $switch_w]}]
        gate_line $gx $switch_y
        if {[dict exists $trim_plate $bit]} {
            set length [dict get $trim_plate $bit]
            rect m2 [expr {$gx - 0.07}] $switch_y [expr {$gx + 0.07}] $upper_drain
            rect m2 [expr {min($gx, $gx + $length) - 0.07}] [expr {$upper_drain - 0.2}] \
                [expr {max($gx, $gx + $length) + 0.07}] [expr {$upper_drain + 0.2}]
        }
    }
    dict set gate_x $bit $gx
}

# out runs only from bit 4's drain to bit 0's
set out_left [expr {[column [dict get $switch_column 4]] + $wide_shift - $switch_wide_w / 2.0}]
set out_right [expr {[column [dict get $switch_column 0]] + $switch_w / 2.0}]
rect m1 $out_left [expr {$out_y - 0.115}] $out_right [expr {$out_y + 0.115}]

# port labels, in the schematic's order
port_label vss metal1 [expr {($left + $right) / 2}] $tie_low 1
port_label out metal1 [expr {$out_right - 0.1}] $out_y 2
port_label vbdac metal1 $vbdac_x [expr {($lower_y + $upper_y) / 2}] 3
set index 4
foreach bit {0 1 2 3 4} {
    port_label b$bit metal2 [dict get $gate_x $bit] 0.2 $index
    incr index
}

write_cell trim_dac
