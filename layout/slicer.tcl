# slicer: the inverter that reads one out of the array and drives win

# device sizes
set pullup_w 0.42
set pullup_l 0.18
set pulldown_w 0.42
set pulldown_l 3.5

source [file join [file dirname [info script]] lib draw.tcl]

# The pull-down gets no gate contact, because the generator runs the contact
# and its metal 1 along the whole 3.5 um gate. Its gate reaches the pull-up's
# contact in poly.
device_cell slicer_pullup pfet_01v8 pfet $pullup_w $pullup_l 1 topc 0 botc 1
device_cell slicer_pulldown nfet_01v8_lvt nfetlvt $pulldown_w $pulldown_l 1 topc 0 botc 0
load slicer

# Source and drain strips sit half a gate length and 0.145 um of contact
# beyond the gate centre.
set pullup_strip [expr {$pullup_l / 2 + 0.145}]
set pulldown_strip [expr {$pulldown_l / 2 + 0.145}]

# floorplan, um: vss tie, pull-down, pull-up, well tie, bottom up. The
# pull-up's gate contact lies below it in the n-well, and that well's edge
# 0.34 um above the pull-down sets 1.3 um between the gates.
set vss_y 0.25
set pulldown_y [expr {$vss_y + 0.6 + $pulldown_w / 2}]
set pullup_y [expr {$pulldown_y + 1.3}]
set vdd_y [grid [expr {$pullup_y + $pullup_w / 2 + 0.6}]]
set win_x [expr {-$pulldown_strip - 0.5}]
set left [expr {$win_x - 0.3}]
set right [expr {$pulldown_strip + 0.4}]

place slicer_pulldown 0 $pulldown_y
place slicer_pullup 0 $pullup_y

# ties and rails
tap_strip psd psc $left $right $vss_y
rect nwell [expr {$left - 0.3}] [expr {$pullup_y - 0.71}] [expr {$right + 0.3}] [expr {$vdd_y + 0.55}]
tap_strip nsd nsc $left $right $vdd_y

# sources onto the rails
rect m1 [expr {$pulldown_strip - 0.115}] $vss_y [expr {$pulldown_strip + 0.115}] $pulldown_y
rect m1 [expr {$pullup_strip - 0.115}] $pullup_y [expr {$pullup_strip + 0.115}] $vdd_y

# win: both drains, around the left end of the pull-down's gate pad
rect m1 [expr {$win_x - 0.13}] [expr {$pulldown_y - 0.115}] [expr {-$pulldown_strip + 0.115}] [expr {$pulldown_y + 0.115}]
rect m1 [expr {$win_x - 0.13}] [expr {$pulldown_y - 0.115}] [expr {$win_x + 0.13}] [expr {$pullup_y + 0.115}]
rect m1 [expr {$win_x - 0.13}] [expr {$pullup_y - 0.115}] [expr {-$pullup_strip + 0.115}] [expr {$pullup_y + 0.115}]

# out: a poly bridge between the gates, and the contact pad grown to the
# metal 1 minimum area
rect poly -0.165 [expr {$pulldown_y + $pulldown_w / 2}] 0.165 [expr {$pullup_y - 0.6}]
set joint_y [expr {$pullup_y - 0.6}]
rect m1 -0.145 [expr {$pullup_y - 0.73}] 0.145 [expr {$pullup_y - 0.42}]

# port labels, in the schematic's order
port_label vdd metal1 0 $vdd_y 1
port_label vss metal1 0 $vss_y 2
port_label out metal1 0 $joint_y 3
port_label win metal1 $win_x [expr {($pulldown_y + $pullup_y) / 2}] 4

write_cell slicer
