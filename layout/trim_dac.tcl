# trim_dac: 31 current units in two facing rows behind five bit switches

# device sizes
set unit_w 1
set unit_l 4
set switch_w 0.42
set switch_wide_w 0.84
set switch_l 0.15

# floorplan, um
set pitch [expr {$unit_l + 0.29}]
set row_gap 1.8                 ;# facing diffusions, room for two switch levels
set dummy_pitch 1.78            ;# poly ends of a unit row and its dummy row 0.21 apart
set tie_offset 1.3
set end_margin 2.0

proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc tap_strip {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# The generators draw at the origin of the edit cell, so every device kind
# is a cell of its own, placed by its origin.
proc device_cell {name w l nf args} {
    load $name
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    foreach {key value} $args { dict set p $key $value }
    sky130::sky130_fd_pr__nfet_01v8_draw $p
}

proc place {name x y {orientation 0}} {
    getcell $name $orientation child 0 0 parent [grid $x]um [grid $y]um
}

# devices
device_cell trim_dac_row_low $unit_w $unit_l 18 topc 0 botc 1
device_cell trim_dac_row_high $unit_w $unit_l 18 topc 1 botc 0
device_cell trim_dac_row_short $unit_w $unit_l 16 topc 1 botc 0
device_cell trim_dac_end $unit_w $unit_l 1 topc 1 botc 0
device_cell trim_dac_switch $switch_w $switch_l 1 topc 1 botc 0
device_cell trim_dac_switch_wide $switch_wide_w $switch_l 1 topc 1 botc 0
load trim_dac

# Strip j of a row lies at x_j = j * pitch. An 18-finger row has strips 0
# to 18 and its origin on strip 9.
proc strip {j} {
    global pitch
    return [expr {$j * $pitch}]
}

# rows, bottom up
set dummy_low_y 0
set low_y [expr {$dummy_low_y + $dummy_pitch}]
set high_y [expr {$low_y + 0.655 + $row_gap + 0.655}]
set dummy_high_y [expr {$high_y + $dummy_pitch}]
set tie_low [expr {$dummy_low_y - $tie_offset}]
set tie_high [expr {$dummy_high_y + $tie_offset}]
set left [expr {[strip 0] - $end_margin}]
set right [expr {[strip 18] + $end_margin}]

place trim_dac_row_low [strip 9] $dummy_low_y
place trim_dac_row_low [strip 9] $low_y
place trim_dac_row_short [strip 8] $high_y
place trim_dac_end [expr {[strip 17] + $pitch / 2}] $high_y
place trim_dac_row_high [strip 9] $dummy_high_y

# levels in the gap between the unit rows
set gap_bottom [expr {$low_y + 0.655}]
set gap_top [expr {$high_y - 0.655}]
set strap_y [expr {$gap_bottom + 0.48}]
set switch_y [expr {$gap_bottom + 0.70}]
set out_y [expr {$gap_bottom + 0.92}]
set switch0_y [expr {$gap_bottom + 1.14}]
set strap0_y [expr {$gap_bottom + 1.36}]
set gate_via_y [expr {$gap_bottom + 1.42}]

# Drain strips: column c (1 to 8) is strip 2c. Columns 1 to 4 are bit 4,
# 5 and 6 bit 3, 7 bit 2, and column 8 holds bit 1 in the lower row and
# bit 0, the last unit of the upper row, above it.

# substrate ties and vss
tap_strip $left $right $tie_low
tap_strip $left $right $tie_high
foreach x [list [expr {$left + 0.4}] [expr {$right - 0.4}]] {
    via1 $x $tie_low
    via1 $x $tie_high
    rect m2 [expr {$x - 0.13}] $tie_low [expr {$x + 0.13}] $tie_high
}

# Sources and every strip of the dummy rows go to the nearer tie on metal 1.
# A lower source runs down over the gate bar and its dummy strip, an upper
# one up over the other.
proc vss_strip {x from to} {
    mcon $x $from
    rect m1 [expr {$x - 0.115}] [expr {min($from, $to) - 0.145}] [expr {$x + 0.115}] [expr {max($from, $to) + 0.145}]
}
for {set j 0} {$j <= 18} {incr j} {
    set x [strip $j]
    set source [expr {$j % 2 == 1 || $j == 0 || $j == 18}]
    vss_strip $x [expr {$dummy_low_y + 0.2}] $tie_low
    vss_strip $x [expr {$dummy_high_y - 0.2}] $tie_high
    if {$source} {
        vss_strip $x [expr {$low_y - 0.2}] $tie_low
        vss_strip $x [expr {$high_y + 0.2}] $tie_high
    }
}

# Gate bars. Every dummy has its gate on vss too, or LVS keeps it: the
# dummy rows' bars take a contact under each vss column, and the end
# fingers of the unit rows are strapped to the strips beside them.
proc gate_bar {x1 x2 y} {
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}
set gate_offset 0.62
gate_bar [expr {[strip 0] - 0.085}] [expr {[strip 18] + 0.085}] [expr {$dummy_low_y - $gate_offset}]
gate_bar [expr {[strip 0] - 0.085}] [expr {[strip 18] + 0.085}] [expr {$dummy_high_y + $gate_offset}]
for {set j 0} {$j <= 18} {incr j} {
    mcon [strip $j] [expr {$dummy_low_y - $gate_offset}]
    mcon [strip $j] [expr {$dummy_high_y + $gate_offset}]
}
set low_bar [expr {$low_y - $gate_offset}]
set high_bar [expr {$high_y + $gate_offset}]
gate_bar [expr {[strip 1] + 0.145}] [expr {[strip 17] - 0.145}] $low_bar
gate_bar [expr {[strip 1] + 0.145}] [expr {[strip 16] - 0.145}] $high_bar
foreach {j y} [list 0 $low_bar 17 $low_bar 0 $high_bar 17 $high_bar] {
    mcon [expr {[strip $j] + $pitch / 2}] $y
    rect m1 [expr {[strip $j] - 0.115}] [expr {$y - 0.115}] [expr {[strip [expr {$j + 1}]] + 0.115}] [expr {$y + 0.115}]
}

# vbdac joins the two unit rows' bars on metal 2 over the first unit
set vbdac_x [expr {[strip 1] + 1.0}]
foreach y [list $low_bar $high_bar] {
    mcon $vbdac_x $y
    via1 $vbdac_x $y
}
rect m2 [expr {$vbdac_x - 0.1}] $low_bar [expr {$vbdac_x + 0.1}] $high_bar

# Bit nodes. Every column joins its two drain strips across the gap on local
# interconnect, and a metal 1 strap takes the columns of one bit to its
# switch. Each strap is two pitches long for every four units, so each bit
# node carries wiring in proportion to its units.
for {set c 1} {$c <= 7} {incr c} {
    set x [strip [expr {2 * $c}]]
    rect li [expr {$x - 0.085}] [expr {$gap_bottom - 0.02}] [expr {$x + 0.085}] [expr {$gap_top + 0.02}]
    mcon $x $strap_y
}
set x8 [strip 16]
rect li [expr {$x8 - 0.085}] [expr {$gap_bottom - 0.02}] [expr {$x8 + 0.085}] [expr {$strap_y + 0.085}]
mcon $x8 $strap_y
rect li [expr {$x8 - 0.085}] [expr {$strap0_y - 0.085}] [expr {$x8 + 0.085}] [expr {$gap_top + 0.02}]
mcon $x8 $strap0_y

proc strap {bit x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    box [grid [expr {($x1 + $x2) / 2}]]um [grid $y]um [grid [expr {($x1 + $x2) / 2}]]um [grid $y]um
    label n$bit c metal1
}
strap 4 [expr {[strip 1] + 0.1}] [expr {[strip 9] - 0.1}] $strap_y
strap 3 [expr {[strip 9] + 0.1}] [expr {[strip 13] - 0.1}] $strap_y
strap 2 [expr {[strip 13] + 0.1}] [expr {[strip 15] - 0.1}] $strap_y
strap 1 [expr {[strip 15] + 0.1}] [expr {$x8 + 0.145}] $strap_y
strap 0 [expr {$x8 - 1.2}] [expr {$x8 + 0.86}] $strap0_y

# out runs over every strap to the right end
rect m1 [expr {[strip 1] + 0.1}] [expr {$out_y - 0.115}] $right [expr {$out_y + 0.115}]

# Switches, rotated so that one strip lands on the strap and the other on
# out. Bits 1 to 4 hang under out with the gate contact on the left, over
# a source strip of the upper row. The gate goes up on metal 2.
proc gate_column {x y_from y_via} {
    global tie_high
    rect li [expr {$x - 0.085}] [expr {$y_from - 0.165}] [expr {$x + 0.085}] [expr {$y_via + 0.085}]
    mcon $x $y_via
    via1 $x $y_via
    rect m2 [expr {$x - 0.1}] $y_via [expr {$x + 0.1}] [expr {$tie_high + 0.6}]
}

proc switch_at {bit gate_x} {
    global switch_y out_y strap_y gate_via_y
    if {$bit == 4} {
        set x [expr {$gate_x + 0.54}]
        place trim_dac_switch_wide $x $switch_y 270
    } else {
        set x [expr {$gate_x + 0.33}]
        place trim_dac_switch $x $switch_y 270
    }
    set strip_x [expr {$x + 0.155}]
    mcon $strip_x $strap_y
    mcon $strip_x $out_y
    gate_column $gate_x $switch_y $gate_via_y
}
switch_at 4 [strip 5]
switch_at 3 [strip 11]
switch_at 2 [strip 13]
switch_at 1 [strip 15]

# Bit 0 stands over out with its gate contact on the right, in the upper
# row's empty place after its last unit.
set switch0_x [expr {$x8 + 0.7}]
place trim_dac_switch $switch0_x $switch0_y 90
mcon [expr {$switch0_x - 0.155}] $out_y
mcon [expr {$switch0_x - 0.155}] $strap0_y
gate_column [expr {$switch0_x + 0.33}] $switch0_y [expr {$gap_top}]

# port labels, in the schematic's order
proc port_label {name layer x y index} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make $index
}

port_label vss metal1 [expr {($left + $right) / 2}] $tie_low 1
port_label out metal1 [expr {$right - 0.3}] $out_y 2
port_label vbdac metal2 $vbdac_x [expr {($low_y + $high_y) / 2}] 3
set index 4
foreach bit {0 1 2 3 4} x [list [expr {$switch0_x + 0.33}] [strip 15] [strip 13] [strip 11] [strip 5]] {
    port_label b$bit metal2 $x [expr {$tie_high + 0.45}] $index
    incr index
}

# write out
select top cell
writeall force
gds write trim_dac.gds
quit -noprompt
