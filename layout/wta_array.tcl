# wta_array: eight wta_row slices with a dummy slice at each end, drawn flat

# device sizes (W is the total over all fingers)
set input_w 14
set input_l 1
set input_nf 2
set tail_w 6
set tail_l 0.5
set tail_nf 12
set switch_w 4
set switch_l 0.5
set switch_nf 1
set preset_w 1
set preset_l 0.15
set preset_nf 1
set load_w 7.5
set load_l 0.4
set load_nf 1

# floorplan, um
set rows 8
set track_width 0.14
set track_space 0.6
set track_end 1.0
set column_width 0.14

source [file join [file dirname [info script]] lib draw.tcl]

# Source and drain strips of a generated device, left to right.
proc strips {x l nf} {
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
    }
    return $result
}

# devices
device_cell wta_array_preset pfet_01v8 pfet $preset_w $preset_l $preset_nf topc 1 botc 0
# The loads' drain strips stay on local interconnect, because metal 1 along
# the 7.5 um strips put 6.8 fF more on every out. The source strips carry
# metal 1 for the two-spot current, and the generator's mid-strip contact on
# the drain gets a metal 1 pad of legal area.
device_cell wta_array_load pfet_01v8_lvt pfetlvt $load_w $load_l $load_nf topc 0 botc 1 viasrc 0 viadrn 1
device_cell wta_array_input nfet_01v8 nfet $input_w $input_l $input_nf topc 1 botc 0
device_cell wta_array_tail nfet_01v8 nfet $tail_w $tail_l $tail_nf topc 0 botc 1
device_cell wta_array_switch nfet_01v8 nfet $switch_w $switch_l $switch_nf topc 1 botc 0
load wta_array

# finger widths
set input_finger [expr {double($input_w) / $input_nf}]
set tail_finger [expr {double($tail_w) / $tail_nf}]
set switch_finger [expr {double($switch_w) / $switch_nf}]
set preset_finger [expr {double($preset_w) / $preset_nf}]
set load_finger [expr {double($load_w) / $load_nf}]

# slice x offsets and pitch
# The pitch follows the devices, so the bundle is no longer than they need.
# The loads stand 0.81 um apart strip to strip, load 0 leaves room for the
# left preset_b joint, and the slice ends 0.8 um after the last load for the
# right one. Beside the tail and its switch the slice keeps 0.7 um more than
# they need, so that the right end's preset_b via clears row 7's switch
# drain, which carries vc.
set preset_x 1.9
set preset_reach [expr {$preset_nf * ($preset_l + 0.29) / 2}]
set load_reach [expr {$load_nf * ($load_l + 0.29) / 2}]
set load_step [grid [expr {2 * $load_reach + 0.81}]]
set load_x0 [grid [expr {$preset_x + $preset_reach + 0.9 + $load_reach}]]
set tail_span [expr {$tail_nf * ($tail_l + 0.29) + 0.6}]
set switch_span [expr {$switch_nf * ($switch_l + 0.29) + 0.6}]
set pitch [expr {max($load_x0 + ($rows - 2) * $load_step + $load_reach + 0.8, $tail_span + $switch_span + 2.0)}]
set pitch [expr {ceil($pitch * 20) / 20.0}]

# heights, bottom up
set vss_rail 0.5
set tail_y [grid [expr {$tail_finger / 2 + 1.75}]]
set vb_bottom [expr {$tail_y - $tail_finger / 2 - 0.54}]
set vb_top [expr {$tail_y - $tail_finger / 2 - 0.16}]
set vt_bottom [expr {$tail_y + $tail_finger / 2 + 0.2}]
set vt_top [expr {$vt_bottom + 0.3}]
set switch_y [expr {$tail_y - $tail_finger / 2 + $switch_finger / 2}]
set switch_top [expr {$switch_y + $switch_finger / 2}]
set preset_bar_bottom [expr {$switch_top + 0.16}]
set preset_bar_top [expr {$switch_top + 0.54}]
set plate_top [expr {$tail_y + 0.3}]
set vc_bottom [expr {$preset_bar_top + 0.3}]
set vc_top [expr {$vc_bottom + 2.0}]
set input_y [grid [expr {$vc_top + 0.3 + $input_finger / 2}]]
set input_top [expr {$input_y + $input_finger / 2}]
set g_bottom [expr {$input_top + 0.16}]
set g_top [expr {$input_top + 0.54}]
set substrate_tie [grid [expr {$g_top + 0.65}]]
set bundle_bottom [grid [expr {$substrate_tie + 0.9}]]
set line_pitch [expr {$track_width + $track_space}]
set bundle_top [expr {$bundle_bottom + 2 * $rows * $line_pitch + $track_width}]
set pmos_top [grid [expr {$bundle_top + 1.05 + max($preset_finger, $load_finger)}]]
set load_y [expr {$pmos_top - $load_finger / 2}]
set preset_y [expr {$pmos_top - $preset_finger / 2}]
set out_bar [grid [expr {$load_y - $load_finger / 2 + 0.8}]]
set vdd_via [expr {$pmos_top - 0.25}]
set preset_bus_bottom [expr {$pmos_top + 0.205}]
set preset_bus_top [expr {$pmos_top + 0.535}]
set well_tie [grid [expr {$preset_bus_top + 0.75}]]
set vdd_bottom [expr {$well_tie - 0.6}]
set vdd_top [expr {$well_tie + 0.6}]

# widths: dummy slices at 0 and rows + 1, comb bars beyond them
set array_right [expr {($rows + 2) * $pitch}]
set comb_left -1.6
set comb_right [expr {$array_right + 1.6}]
set core_left $pitch
set core_right [expr {($rows + 1) * $pitch}]

set tail_x [expr {($pitch - $switch_span - 1.0) / 2}]
set switch_x [expr {$tail_x + ($tail_span + $switch_span) / 2 + 1.0}]

proc line_y {n} {
    global bundle_bottom line_pitch
    return [expr {$bundle_bottom + $n * $line_pitch}]
}

proc track_y {j} {
    global track_width
    return [expr {[line_y [expr {2 * $j + 1}]] + $track_width / 2}]
}

# One slice at x0. Row -1 draws a dummy, with every device shorted to its own rail.
proc slice {x0 row} {
    global input_w input_l input_nf tail_w tail_l tail_nf switch_l switch_nf preset_w preset_l preset_nf load_w load_l load_nf
    global input_finger tail_finger switch_finger preset_finger load_finger
    global tail_y vb_bottom vb_top vt_bottom vt_top switch_y switch_top preset_bar_bottom preset_bar_top
    global tail_x switch_x vc_bottom vc_top input_y input_top g_bottom g_top substrate_tie
    global bundle_bottom bundle_top pmos_top load_y preset_y out_bar vdd_via preset_bus_bottom preset_bus_top
    global well_tie vdd_bottom vss_rail pitch preset_x load_x0 load_step column_width rows
    set dummy [expr {$row < 0}]

    # preset and loads
    set px [expr {$x0 + $preset_x}]
    place wta_array_preset $px $preset_y
    set preset_strips [strips $px $preset_l $preset_nf]
    set columns [list [lindex $preset_strips 0]]
    for {set k 0} {$k < $rows - 1} {incr k} {
        set lx [expr {$x0 + $load_x0 + $k * $load_step}]
        place wta_array_load $lx $load_y
        lappend columns $lx
    }

    # preset gate on the preset_b bus
    set pad_left [expr {[lindex $preset_strips 0] + 0.075}]
    set pad_right [expr {[lindex $preset_strips end] - 0.075}]
    rect m1 $pad_left $preset_bus_bottom $pad_right $preset_bus_top
    if {$dummy} { via1 $px [expr {$preset_bus_top - 0.16}] }

    # The preset is far shorter than the loads, so its drain strip is carried
    # down to the out bar on metal 1.
    set preset_drain [lindex $preset_strips 0]
    rect m1 [expr {$preset_drain - 0.115}] $out_bar [expr {$preset_drain + 0.115}] [expr {$preset_y - $preset_finger / 2 + 0.1}]

    # Drains take the strips of one parity, which puts a one-finger load's
    # drain on its left strip, nearest the preset, and keeps the out bar short.
    # With an even finger count the drains are the inner strips.
    set drain_parity [expr {$load_nf % 2 == 0}]
    set load_drains {}
    for {set c 1} {$c < $rows} {incr c} {
        set k 0
        foreach sx [strips [lindex $columns $c] $load_l $load_nf] {
            if {$k % 2 == $drain_parity} {
                lappend load_drains $sx
            }
            incr k
        }
    }

    # drains on the local out bar, sources up to vdd
    set bar_left [expr {[lindex $preset_strips 0] - 0.165}]
    set bar_right [expr {[lindex $load_drains end] + 0.165}]
    rect m3 $bar_left [expr {$out_bar - 0.25}] $bar_right [expr {$out_bar + 0.25}]
    set k 0
    foreach sx $preset_strips {
        if {$k % 2 == 0} {
            stack $sx $out_bar
        } else {
            via1 $sx $vdd_via
            rect m2 [expr {$sx - 0.15}] $vdd_via [expr {$sx + 0.15}] [expr {$well_tie + 0.15}]
        }
        incr k
    }
    for {set c 1} {$c < $rows} {incr c} {
        set lx [lindex $columns $c]
        set k 0
        foreach sx [strips $lx $load_l $load_nf] {
            if {$k % 2 == $drain_parity} {
                mcon $sx $out_bar
                stack $sx $out_bar
                rect m1 [expr {$sx - 0.145}] [expr {$load_y - 0.2}] [expr {$sx + 0.145}] [expr {$load_y + 0.2}]
            } else {
                mcon $sx $vdd_via
                via1 $sx $vdd_via
                rect m2 [expr {$sx - 0.15}] $vdd_via [expr {$sx + 0.15}] [expr {$well_tie + 0.15}]
            }
            incr k
        }
    }

    # load gates down to the columns
    set gate_via [expr {$load_y - $load_finger / 2 - 0.37}]
    set load_half [expr {$load_nf * ($load_l + 0.29) / 2 - 0.145}]
    for {set c 1} {$c < $rows} {incr c} {
        set lx [lindex $columns $c]
        rect m1 [expr {$lx - $load_half}] [expr {$gate_via - 0.165}] [expr {$lx + $load_half}] [expr {$load_y - $load_finger / 2 - 0.205}]
        via1 $lx $gate_via
        if {$c % 2} { via234 $lx $gate_via }
        if {$dummy} {
            set drain [lindex [strips $lx $load_l $load_nf] $drain_parity]
            rect m2 [expr {$lx - 0.15}] $gate_via [expr {$lx + 0.15}] $out_bar
            rect m2 [expr {min($lx, $drain) - 0.15}] [expr {$out_bar - 0.185}] [expr {max($lx, $drain) + 0.15}] [expr {$out_bar + 0.185}]
        }
    }

    # The drain column crosses the whole bundle. Every gate column ends
    # under the bottom track, where a tap onto that track would end, so all
    # columns cross the same tracks and shields whichever track they take.
    # Odd columns are on metal 4, so neighbouring columns are on different
    # metals, and every out net has four columns on each.
    set half [expr {$column_width / 2}]
    set input_x [lindex $columns 0]
    set drain_via [expr {$input_top - 0.3}]
    set column_end [expr {[track_y 0] - 0.16}]
    rect m2 [expr {$input_x - $half}] $drain_via [expr {$input_x + $half}] $out_bar
    for {set c 1} {$c < $rows} {incr c} {
        set cx [lindex $columns $c]
        if {$c % 2} {
            rect m4 [expr {$cx - 0.15}] [expr {$column_end - 0.005}] [expr {$cx + 0.15}] $gate_via
        } else {
            rect m2 [expr {$cx - $half}] $column_end [expr {$cx + $half}] $gate_via
        }
    }
    if {!$dummy} {
        for {set c 0} {$c < $rows} {incr c} {
            set cx [lindex $columns $c]
            set y [track_y [expr {($row + $c) % $rows}]]
            via1 $cx $y
            if {$c % 2} { via234 $cx $y }
        }
    }

    # input device
    place wta_array_input $input_x $input_y
    set input_strips [strips $input_x $input_l $input_nf]
    set g_left [expr {[lindex $input_strips 0] + 0.075}]
    set g_right [expr {[lindex $input_strips end] - 0.075}]
    if {$dummy} {
        set g_left [expr {[lindex $input_strips 0] - 0.115}]
        set g_right [expr {[lindex $input_strips end] + 0.115}]
        rect m1 $g_left $g_bottom $g_right [expr {$substrate_tie - 0.1}]
        foreach sx $input_strips {
            rect m1 [expr {$sx - 0.115}] [expr {$input_top - 0.1}] [expr {$sx + 0.115}] $g_bottom
        }
    } else {
        rect m1 $g_left $g_bottom $g_right $g_top
        set k 0
        foreach sx $input_strips {
            if {$k % 2 == 0} {
                rect m1 [expr {$sx - 0.115}] $vc_top [expr {$sx + 0.115}] [expr {$input_y - $input_finger / 2 + 0.1}]
            } else {
                via1 $sx $drain_via
            }
            incr k
        }
        set odd [lrange $input_strips 1 end-1]
        if {[llength $odd] > 1} {
            rect m2 [expr {[lindex $odd 0] - 0.13}] [expr {$drain_via - 0.16}] [expr {[lindex $odd end] + 0.13}] [expr {$drain_via + 0.16}]
        }
    }

    # tail: gates on the vb bar, sources up to the vss plate, drains on the vt bar
    set tx [expr {$x0 + $tail_x}]
    place wta_array_tail $tx $tail_y
    set tail_strips [strips $tx $tail_l $tail_nf]
    set k 0
    foreach sx $tail_strips {
        if {$k % 2 == 0 || $dummy} {
            stack $sx $tail_y
        }
        if {$k % 2 == 1} {
            rect m1 [expr {$sx - 0.115}] [expr {$tail_y + $tail_finger / 2 - 0.1}] [expr {$sx + 0.115}] $vt_top
        }
        incr k
    }
    if {$dummy} {
        set tail_half [expr {$tail_nf * ($tail_l + 0.29) / 2}]
        rect m1 [expr {$tx - $tail_half}] $vb_bottom [expr {$tx + $tail_half}] $vb_top
        rect m1 [expr {$tx - 0.5}] [expr {$vss_rail}] [expr {$tx + 0.5}] $vb_bottom
    }

    # tail switch: source on the vt bar, gate on the preset_b bar, drain
    # over that bar on metal 2 into the vc strap
    set sw [expr {$x0 + $switch_x}]
    place wta_array_switch $sw $switch_y
    set switch_strips [strips $sw $switch_l $switch_nf]
    set switch_source [lindex $switch_strips 0]
    set switch_drain [lindex $switch_strips end]
    rect m1 [expr {[lindex $tail_strips 1] - 0.115}] $vt_bottom [expr {$switch_source + 0.115}] $vt_top
    if {$dummy} {
        rect m1 [expr {$switch_source - 0.115}] [expr {$switch_top - 0.1}] [expr {$switch_drain + 0.115}] $preset_bar_top
    } else {
        set switch_via [expr {$switch_top - 0.3}]
        set vc_via [expr {$vc_bottom + 0.5}]
        via1 $switch_drain $switch_via
        via1 $switch_drain $vc_via
        rect m2 [expr {$switch_drain - 0.15}] [expr {$switch_via - 0.16}] [expr {$switch_drain + 0.15}] [expr {$vc_via + 0.16}]
    }

    # the dummy's own out bar and columns sit on vdd
    if {$dummy} {
        rect m3 [expr {$x0 + $load_x0 - 0.25}] $out_bar [expr {$x0 + $load_x0 + 0.25}] $well_tie
    }
}

# slices
for {set s 0} {$s < $rows + 2} {incr s} {
    set row [expr {$s - 1}]
    if {$s == 0 || $s == $rows + 1} { set row -1 }
    slice [expr {$s * $pitch}] $row
}

# substrate and vss
tap_strip psd psc $comb_left $comb_right $vss_rail
rect m3 $comb_left 0 $comb_right $plate_top
rect via1 [expr {$comb_left + 0.2}] [expr {$vss_rail - 0.13}] [expr {$comb_right - 0.2}] [expr {$vss_rail + 0.13}]
rect m2 [expr {$comb_left + 0.1}] [expr {$vss_rail - 0.2}] [expr {$comb_right - 0.1}] [expr {$vss_rail + 0.2}]
rect via2 [expr {$comb_left + 0.2}] [expr {$vss_rail - 0.14}] [expr {$comb_right - 0.2}] [expr {$vss_rail + 0.14}]
tap_strip psd psc $comb_left $comb_right $substrate_tie
foreach x [list $comb_left [expr {$comb_right - 0.6}]] {
    rect m3 $x 0 [expr {$x + 0.6}] [expr {$substrate_tie + 0.3}]
    stack [expr {$x + 0.3}] $substrate_tie
}

# vb bar, preset_b bar and vc strap
rect m1 $core_left $vb_bottom $core_right $vb_top
rect m1 $core_left $preset_bar_bottom $core_right $preset_bar_top
rect m1 $comb_left $vc_bottom $comb_right $vc_top

# The preset_b bar near the switches joins the bus above the PMOS through
# straps on metal 2 beyond both ends of the array, so preset_b never crosses
# the bundle. They pass the dummy slices in the gap between the tail switches
# and the inputs, and in the middle of the PMOS row. On the left the bus runs
# on over the dummy's loads to a joint beside its preset, which keeps the
# joint away from row 0's preset drain and gives row 0 the bus overhead that
# every other row has on its left.
set preset_bar_y [expr {($preset_bar_bottom + $preset_bar_top) / 2}]
set strap_y [expr {$pmos_top - 2.0}]
set left_joint [expr {([lindex [strips $preset_x $preset_l $preset_nf] end] + [lindex [strips $load_x0 $load_l $load_nf] 0]) / 2}]
set bus_joints [list $left_joint [expr {$core_right + 0.3}]]
foreach {bar_end strap bus_joint} [list \
        [expr {$core_left + 0.3}] [expr {$comb_left - 0.55}] [lindex $bus_joints 0] \
        [expr {$core_right - 0.3}] [expr {$comb_right + 0.55}] [lindex $bus_joints 1]] {
    via1 $bar_end $preset_bar_y
    rect m2 [expr {min($bar_end, $strap) - 0.15}] [expr {$preset_bar_y - 0.15}] [expr {max($bar_end, $strap) + 0.15}] [expr {$preset_bar_y + 0.15}]
    rect m2 [expr {$strap - 0.15}] [expr {$preset_bar_y - 0.15}] [expr {$strap + 0.15}] [expr {$strap_y + 0.15}]
    rect m2 [expr {min($bus_joint, $strap) - 0.15}] [expr {$strap_y - 0.15}] [expr {max($bus_joint, $strap) + 0.15}] [expr {$strap_y + 0.15}]
    via1 $bus_joint $strap_y
    rect m1 [expr {$bus_joint - 0.13}] $strap_y [expr {$bus_joint + 0.13}] [expr {$preset_bus_bottom + 0.1}]
}

# Tracks and shields are on metal 1, which is thinner than the upper metals
# and couples less to the shields beside it. They end beyond the outermost
# columns of the rows, 1 um further on the left for the port pads. The
# shields close into a comb, and only the bottom shield runs on to the vss
# bars at the array ends, so no ground bar passes near an end row's input.
set first_column [expr {$core_left + [lindex [strips $preset_x $preset_l $preset_nf] 0]}]
set last_column [expr {$core_right - $pitch + $load_x0 + ($rows - 2) * $load_step}]
set track_left [expr {$first_column - $track_end - 1.0}]
set track_right [expr {$last_column + $track_end}]
for {set n 0} {$n <= 2 * $rows} {incr n} {
    set y [line_y $n]
    if {$n == 0} {
        rect m1 $comb_left $y $comb_right [expr {$y + $track_width}]
    } elseif {$n % 2 == 0} {
        rect m1 [expr {$track_left - 1.0}] $y [expr {$track_right + 1.0}] [expr {$y + $track_width}]
    } else {
        rect m1 $track_left $y $track_right [expr {$y + $track_width}]
    }
}
rect m1 [expr {$track_left - 1.0}] $bundle_bottom [expr {$track_left - 0.4}] $bundle_top
rect m1 [expr {$track_right + 0.4}] $bundle_bottom [expr {$track_right + 1.0}] $bundle_top
foreach x [list $comb_left [expr {$comb_right - 0.6}]] {
    rect m1 [expr {$x + 0.1}] $substrate_tie [expr {$x + 0.5}] [expr {$bundle_bottom + $track_width}]
}

# preset_b bus, well and vdd
rect m1 [expr {[lindex $bus_joints 0] - 0.15}] $preset_bus_bottom [expr {[lindex $bus_joints 1] + 0.15}] $preset_bus_top
rect nwell [expr {$comb_left - 0.3}] [expr {$pmos_top - max($preset_finger, $load_finger) - 0.7}] [expr {$comb_right + 0.3}] [expr {$well_tie + 0.5}]
tap_strip nsd nsc $comb_left $comb_right $well_tie
rect via1 [expr {$comb_left + 0.2}] [expr {$well_tie - 0.13}] [expr {$comb_right - 0.2}] [expr {$well_tie + 0.13}]
rect m2 [expr {$comb_left + 0.1}] [expr {$well_tie - 0.2}] [expr {$comb_right - 0.1}] [expr {$well_tie + 0.2}]
rect via2 [expr {$comb_left + 0.2}] [expr {$well_tie - 0.14}] [expr {$comb_right - 0.2}] [expr {$well_tie + 0.14}]
rect m3 $comb_left $vdd_bottom $comb_right $vdd_top

# port labels, in the schematic's order
set index 1
port_label vdd metal3 [expr {$array_right / 2}] $well_tie $index
incr index
port_label vss metal3 [expr {$array_right / 2}] [expr {$tail_y / 2}] $index
incr index
for {set i 0} {$i < $rows} {incr i} {
    port_label g$i metal1 [expr {($i + 1) * $pitch + [lindex [strips $preset_x $preset_l $preset_nf] 0]}] [expr {($g_bottom + $g_top) / 2}] $index
    incr index
}
# out ports on a metal 3 pad over the left end of each track
set pad_x [expr {$track_left + 0.4}]
for {set j 0} {$j < $rows} {incr j} {
    set y [track_y $j]
    stack $pad_x $y
    rect m3 [expr {$pad_x - 0.245}] [expr {$y - 0.245}] [expr {$pad_x + 0.245}] [expr {$y + 0.245}]
    port_label out$j metal3 $pad_x $y $index
    incr index
}
port_label vc metal1 [expr {$array_right / 2}] [expr {($vc_bottom + $vc_top) / 2}] $index
incr index
port_label vb metal1 [expr {$array_right / 2}] [expr {($vb_bottom + $vb_top) / 2}] $index
incr index
port_label preset_b metal1 [expr {$array_right / 2}] [expr {($preset_bus_bottom + $preset_bus_top) / 2}] $index

write_cell wta_array
