# wta_array layout

wta_array is drawn by layout/wta_array.tcl, a Magic script that places the
kit's generated devices and draws every wire itself. The array is ten slices
side by side at a pitch of 13.55 um: the eight rows of wta_row in the middle
and a dummy slice at each end, so every row has a slice of the same kind on
both sides. It measures 140.1 x 40.4 um (5659 um2). Only the array is drawn.
The other blocks of dapsel_core stay schematic.

![wta_array as drawn](wta_array.png)

The picture is made by layout/render_png.py from the GDS of `make layout` at
the commit that added it (`make layout-png`). Metal 4 is teal, metal 3
purple, metal 2 orange, metal 1 blue, poly red, diffusion green and the
n-well pale green.

## Slice

Each slice holds one row, bottom to top in these bands.

| Band | Contents |
|---|---|
| Substrate tie, vss | p+ tie strip with its metal 1 rail, stacked up to the metal 3 vss plate |
| Tail | One nfet_01v8 of 12 fingers, W = 0.5 and L = 0.5 each, the schematic's twelve units with every finger as wide as a unit of the bias mirror. The gates sit on the vb bar below, sources go up to the vss plate, which covers the tails, and drains join on a short metal 1 vt bar just above |
| Tail switch | nfet_01v8, W = 4, L = 0.5, right of the tail, with its lower edge level with the tail's. Its source strip meets the vt bar, its gate contact is on the preset_b bar above, and its drain crosses that bar on metal 2 into the vc strap |
| preset_b bar | Metal 1 over the switch gates, along the eight rows |
| vc strap | Metal 1, 2 um wide, the whole length of the array |
| Input | nfet_01v8 W = 14, L = 1, nf = 2. Outer diffusions go down into the vc strap, the middle one (out) goes up on metal 2, and the gate bar on metal 1 is the g port |
| Substrate tie | Second p+ tie strip above the inputs |
| Bundle | Eight out tracks and nine shields on metal 1, 0.9 um above the tie strip |
| PMOS | The preset (pfet_01v8, W = 1, L = 0.15) at the left, then the seven loads (pfet_01v8_lvt, W = 7.5, L = 0.4, one finger) at a 1.5 um step, all in one n-well strip that runs the whole length of the array. Each load has its drain on the left strip and its source on the right. Drains join on a short metal 3 bar inside the slice, which ends at the last load's drain |
| preset_b, vdd | preset_b bus on metal 1 over the preset gates, n+ well tie and the metal 3 vdd rail |

The loads are drawn as single 7.5 um fingers because the models bin by finger
width, and 3.75 um fingers simulated 5 ns slower at ff, 85 C than the
schematic. Each source strip carries metal 1 along its whole length up to
its via near the top of the row, because it carries the load's whole current,
about 110 uA in the two-spot state. Each drain strip is on local
interconnect only, with its contact at the out bar, because metal 1 along
the drain strips put 6.8 fF more on every out, mostly to the n-well. The
drain strip's resistance, about 0.2 kohm and not in the capacitance-only
extraction, only lowers the load's V_SD by a few mV, which a saturated load
does not notice.

The tail band is about 5 um tall, set by the switch, so the two tie strips
keep every n-diffusion well inside the latch-up distance. The tie columns
that stood between the 20 um tail fingers of the first drawing are gone.

All devices of the PMOS row are aligned to its top edge, so the preset, at
1 um, ends far above the out bar that the loads' drains reach. Its drain strip
is carried down to the out bar on metal 1. The first drawing lacked that strip,
which is why a narrower preset once failed (failure note on the preset width).

The preset_b bar near the switches and the bus above the PMOS are joined by
two straps on metal 2 beyond the ends of the array, 0.4 um outside the
substrate strips, so preset_b crosses neither the tracks nor the shields. From
each strap a metal 2 run passes through the dummy slice between the switches
and the inputs to the bar, and another through the dummy's PMOS row, 2 um below
its top edge, to a metal 1 drop onto the bus. On the left that drop stands beside the
dummy's preset, and the bus runs on over the dummy's loads. A drop next to
row 0's preset had put 0.07 fF more preset_b coupling on out0 than on the
other outputs.

The device sizes are variables at the top of the script, and the slice
follows them. The loads stand 0.81 um apart strip to strip, and the pitch is
the wider of the PMOS row (with 0.8 um after the last load for the right
preset_b joint) and the tail beside its switch (with 0.7 um to spare, so that
the preset_b via at the right end of the bar clears row 7's switch drain,
which carries vc). At today's sizes the PMOS row sets it. A device with more
than one finger needs L of 0.26 um or more, because below that the generator
alternates the gate contacts between top and bottom, and the script stops on
it. The wiring has been checked only at the sizes above, so any size change
needs `signoff run signoff/wta_array.toml --only drc,lvs` again.

## Tracks and shields

The out tracks are 0.14 um wide on metal 1 with 0.6 um of space, and a
grounded shield of the same width lies between every pair and outside the two
outer ones. Metal 1 is the thinnest metal, so a track couples less to the
shields beside it than on metal 3, and the bundle is only 12 um tall. Tracks
and shields end 1 um beyond the outermost taps of the rows on the right and
2 um on the left, where the port pads sit. The shields close into a comb at
both ends, and the bottom shield runs on to metal 1 drops at the array's ends
that land on the substrate tie strip below, which is stacked onto the vss
plate.

Every slice has eight columns across the bundle, on metal 2 and metal 4 in
turn, so no two neighbouring columns are on the same metal. Column 0 is the
row's drain on metal 2, from the preset's drain down to the input's middle
diffusion, across the whole bundle. Columns 1 to 7 come from the gates of
loads 0 to 6 (the odd ones go up to metal 4 through a via stack beside the
gate) and all end under the bottom track, exactly where a tap onto that track
ends. A via 1 (with via 2 and via 3 on the metal 4 columns) joins column c of
row i to out[(i + c) mod 8], so load k of row i takes out[(i + 1 + k) mod 8]
and every slice has the same pattern. For example, row 2 drains onto out2, and
its loads take out3 to out7, out0 and out1 in turn. Over the eight slices
every out net fills each column position once, so it has four columns on each
metal and crosses the same shields and tracks the same number of times.

No gate column crosses the bottom shield. The fix for LR1 in the design
review ran every tap to a landing beyond the far shield. A gate column that
ends under the bottom track has already crossed every track and every other
shield, like every other gate column, so it keeps what that fix is for, the
same crossings on every out, without the landings' extra wire.

The dummy slices have the same devices and columns with no taps, and every
device in them has its gate, source and drain on its own rail (vdd for the
PMOS, vss for the NMOS), which LVS drops as shorted dummies. A dummy load's
gate column runs on up to the out bar and joins its drain with a short metal 2
bridge there, and the dummy's out bar goes up to the vdd rail on metal 3. The dummy
switch has a metal 1 patch over its top that joins both strips to its gate,
and its vt bar lands on the tail drains, which go to the vss plate like the
sources.

## Ports

All 21 ports are labelled in the top cell and carry the schematic's order.

| Port | Layer | Where |
|---|---|---|
| vdd | metal 3 | Rail along the top |
| vss | metal 3 | Plate along the bottom |
| g0 to g7 | metal 1 | Gate bar of the row's input |
| out0 to out7 | metal 3 | Pad over the left end of each track, on a via stack to the track |
| vc | metal 1 | Strap between the inputs and the tails |
| vb | metal 1 | Bar under the tails' gates |
| preset_b | metal 1 | Bus over the preset gates (the bar over the switch gates carries no label) |

## Extracted capacitance

The array bench sums every capacitor on each net of the extracted netlist
(capacitance only). These figures are from `signoff extract
signoff/wta_array.toml wta_array` at commit e1cde3d, summed pair by pair, and
`signoff run signoff/wta_array.toml` at the same commit printed the same
spreads at all three corners.

| Net | Least | Greatest | Spread |
|---|---|---|---|
| out0 to out7 | 40.12 fF (out7) | 40.25 fF (out2) | 0.13 fF |
| g0 to g7 | 2.529 fF | 2.529 fF | 0.001 fF |

The split of out3, an inner track, is given below.

| To | Capacitance |
|---|---|
| vss, mainly the shields and the substrate under the columns | 18.7 fF |
| The seven other outputs | 10.5 fF |
| vdd | 8.9 fF |
| g3, vc and preset_b | 2.0 fF |

Of the 10.5 fF to the other outputs, out1 and out5 take 2.4 fF each, because
their columns run beside out3's on the same metal two columns away, and the
others 0.7 to 1.4 fF. The nets whose columns sit next to a dummy slice's
columns (out0, out1, out5 and out6) carry about 0.2 fF more to vdd and as much
less to the other outputs.

The bundle came down in these steps, each taken with `signoff extract` at its
commit.

| Commit | Change | out0 to out7 |
|---|---|---|
| a7df6b3 | Metal 3 tracks 0.3 um wide with 0.9 um spaces, landings below the bundle, pitch 18.6 um | 54.53 to 54.70 fF |
| e4fbf80 | Tracks and shields on metal 4, gate columns ending under the bottom track | 49.69 to 49.89 fF |
| 7ccf64a | Port pads back at the left end of the tracks | 49.95 to 50.12 fF |
| b102de9 | Tracks and shields on metal 1, 0.14 um wide | 45.17 to 45.35 fF |
| db78af9 | Pitch from the devices (13.55 um), spaces 0.75 um | 41.31 to 41.48 fF |
| ed2c55d | Odd gate columns on metal 3 | 40.73 to 40.87 fF |
| e81d215 | Spaces 0.6 um | 40.45 to 40.56 fF |
| 7598454 | Odd gate columns on metal 4 | 40.12 to 40.25 fF |

Wider spaces did not help at any step. Each 0.1 um of space makes the bundle
1.6 um taller and every column as much longer, and the eight columns of each
net then gain about as much as the track saves on its shields (failure note
on the out bundle). The shorter pitch took 27 % off the track length. Cut
from the flattened array of commit 7598454 and extracted by Magic alone
(`ext2spice cthresh 0`), each out now has about 13.5 fF in its track and
shields, 11 fF in its eight columns, 14 fF in the PMOS row and 1.5 fF at the
input. The PMOS row's share, most of it the 8.9 fF to vdd where the loads'
drain and gate strips lie beside their source strips, did not change. The
total is 4.8 fF under the 45 fF estimate in the architecture's budget (dapsel
architecture, Budgets). The decision times in the failure note on the out
capacitance were taken on the first drawing.

The decide bench at ff_hot on this array (`signoff sim signoff/dapsel.toml
decide --corner ff_hot --samples 0`, commit e1cde3d) gave 18.48 ns at a
common level of 1.0 V and 17.70 ns at 1.29 V, against 19.80 and 18.97 ns on
the array of commit a7df6b3, so a fF on out is worth about 0.09 ns there. The
twospot bench at ss_cold (`signoff sim signoff/dapsel.toml twospot --corner
ss_cold --samples 0`, commit e1cde3d) gave a trough margin
of 0.083 V against 0.068 V, so the leaner bundle costs the two-spot state
nothing.

## trim_dac

trim_dac is drawn by layout/trim_dac.tcl with the shared procedures of
layout/lib/draw.tcl, in the same way as the array. The 31 units (nfet_01v8,
W = 1, L = 4) are single devices turned by 90 degrees, so each unit is a
vertical diffusion strip 1 um wide with its source contact at one end, the
4 um gate in the middle and its drain contact at the other end. The units
stand side by side at the diffusion pitch of 1.27 um in two rows whose
drains face each other across a 2.42 um gap, and the five bit switches
stand together in that gap. The cell measures 24.84 x 13.43 um (333.6 um2)
and holds 40 devices: 31 units, 5 switches and 4 dummies. Only the DAC is
drawn here. It is placed beside the array with the rest of the core later.

![trim_dac as drawn](trim_dac.png)

### Floorplan

From the bottom up, the cell holds a substrate tie strip, the lower row of
16 units, the gap, the upper row of 15 units and a second tie strip. Each
row has a dummy at each end. The gates of a row are one poly bar, joined
across the 0.27 um gaps between the strips, and the end units carry the
row's gate contacts on their outer sides. The dummies stand one poly space
beyond those contacts with gate contacts of their own on the outside, and a
metal 1 plate over each dummy ties its gate, source and drain to vss. Every
source goes to the nearer tie on a metal 1 plate. The two left dummies share
one plate from tie to tie, which joins the two vss ties, and the gate
contacts of the two left end units are joined across the gap on metal 1 as
vbdac.

Every bit takes a run of whole columns, so each bit's units are contiguous,
and a metal 1 strap along the drain contacts of its run makes the bit node.
A strap is about one pitch long for each unit, so a bit node carries wiring
in proportion to its units. Each switch stands in the gap below or above a
column of its own bit.

| Bit | Row | Columns | Switch at column |
|---|---|---|---|
| 4 | lower | 0 to 15 | 6 (0.25 um to the left) |
| 3 | upper | 0 to 7 | 7 |
| 2 | upper | 8 to 11 | 8 |
| 1 | upper | 12 and 13 | 12 |
| 0 | upper | 14 | 14 |

The switches are turned like the units. Bit 4 stands on the lower strap with
its gate contact on the left, and the other four hang from the upper straps
with their gate contacts on the right. All five drains meet on one metal 1
out line, 11.0 um long, which runs only from bit 4's drain to bit 0's and
carries the out port at its right end. Nothing else runs beside it. The
straps stay on the drain contacts, 0.8 um below and 1.45 um above the line.
Each gate takes a via on its contact and goes down to the bottom edge on
metal 2, so the gate lines cross out and n4 but no other bit node.

The gate lines of bits 0 to 2 also rise from the via to their own straps,
and those of bits 1 and 2 run on over the strap on metal 2 for 1 um and
2 um. These trim plates are there for the change between neighbouring codes
(next section). A switch couples its bit node to out by about 0.08 fF, and
a code that sets the bit takes that coupling off twice, once from out and
once from the node. Without the plates the small bits came out light
against bit 3 (failure note on the DAC code capacitance).

### Ports

The ports carry the schematic's order. The bit nodes are labelled n0 to n4
on their straps and keep those names in the extraction.

| Port | Layer | Where |
|---|---|---|
| vss | metal 1 | Lower tie strip (the upper tie is joined by the left dummies' plate) |
| out | metal 1 | Right end of the out line, on bit 0's switch |
| vbdac | metal 1 | Join of the two left end units' gate contacts, at the left end of the gap |
| b0 to b4 | metal 2 | Bottom edge, below each switch's gate contact |

### Wiring on out at each code

A code connects out and the bit nodes of its set bits. The DAC bench takes
the capacitors of the extracted netlist and, for each code, sums those with
exactly one terminal in that group, every other net being an AC ground. This
counts the drawn wiring only, because the devices' own junction and gate
capacitance are in their models in schematic and extraction alike. The
largest change between neighbouring codes must be 0.3 fF or less, because a
fF that a code adds to out weighs about 0.3 of a step in the common fall
(design review, NR4).

These figures are from `signoff run signoff/trim_dac.toml -j 3` at commit
ddba847.

| Figure | Value |
|---|---|
| Wiring of the whole cell | 24.79 fF |
| Out at code 0, every capacitor on out | 1.97 fF |
| Code 16 | 4.57 fF |
| Code 31 | 6.87 fF |
| Largest change between neighbours | +0.246 fF at code 4 to 5 (0 to 1, 8 to 9 and 12 to 13 are the same to 0.001 fF) |
| Change from code 15 to 16 | -0.185 fF |

Of the 1.97 fF on out, 1.12 fF couple to the bit nodes (0.63 fF to n4, whose
strap runs under the whole line), 0.46 fF go to vss, 0.37 fF to the bit
inputs and 0.03 fF to vbdac. The drawing before this one put 11.55 fF on out,
because its out line ran 77 um beside the bit straps (failure note on the
DAC out wiring). At about 0.08 ns of decision time a fF, the 9.6 fF saved
are worth about 0.8 ns.

Since no out wiring runs beside the straps any more, each unit adds its
strap and contacts to the code, about 0.16 fF on average from code 0 to 31.
The changes between neighbours lie between -0.185 and +0.246 fF. The
largest come where bit 0 is set over a multiple of 4, and the lowest at code
15 to 16, where the four small bits hand over to bit 4.

### Current steps

The bench holds out at each corner's v*, the lowest level a losing row
reaches in the common fall (1.367 V at tt, 0.978 V at ss_cold and 1.731 V at
ff_hot). vbdac comes from the schematic bias_mirror, fed with 10 uA into vb
and with vc held at 0.5 V. One operating point is taken for each code in one
ngspice session, and every step over the mean step, (I31 - I0) / 31, must lie
within 0.5 to 1.5. A corner that is not in the bench's table fails the run.

The same run gave these figures on five mismatch samples at each corner.

| Corner | Mean step | Step over mean | Largest deviation |
|---|---|---|---|
| tt | 0.247 to 0.427 uA | 0.826 to 1.162 | 0.174 (sample 4, code 15 to 16) |
| ss_cold | 0.214 to 0.396 uA | 0.836 to 1.220 | 0.220 (sample 3, code 15 to 16) |
| ff_hot | 0.269 to 0.445 uA | 0.822 to 1.125 | 0.178 (sample 4, code 15 to 16) |

The mean step differs by up to a factor of two between samples and corners,
and the row judges every step against its own sample's mean. The units'
average cannot move that much, so the spread comes from vbdac, which
bias_mirror sets through devices of 0.25 um2 (failure note on the trim step
with the DAC drawn). With nominal devices at tt the
mean step is 0.351 uA and every step lies within 0.979 to 1.004 of it.

## Slicer

The slicer is drawn by layout/slicer.tcl, a short Magic script in the same
manner as the array's. Each of its two devices is generated into a cell of
its own (slicer_pullup and slicer_pulldown), so that no GDS name can clash
with the array's when both are placed in the core. The cell measures 5.59 x
3.845 um (21.5 um2) and holds exactly the schematic's two devices.

![slicer as drawn](slicer.png)

### Floorplan

From the bottom up, the cell holds a p+ substrate tie strip under the metal
1 vss rail, the pull-down, the pull-up and an n+ well tie under the metal 1
vdd rail. The pull-down (nfet_01v8_lvt, W = 0.42, L = 3.5) lies across most
of the cell's width with its drain strip on the left and its source strip on
the right, which drops straight onto the vss rail. The pull-up (pfet_01v8, W
= 0.42, L = 0.18) sits 1.3 um above it, centred on the same gate line, in an
n-well that spans the whole cell and encloses the well tie. Its source strip
on the right goes up to the vdd rail.

Out is kept as small as we could make it, because every fF there slows the
array's decision. The pull-up's gate contact is below it, facing the
pull-down, and a short poly bridge joins the pull-down's gate to it. The
pull-down has no gate contact of its own, because the generator runs the
contact and its metal 1 along the whole 3.5 um gate, all of which would be
on out. The out port is the metal 1 pad of the pull-up's gate contact, grown
to the layer's minimum area.

Win leaves the pull-down's drain on metal 1 to the left, runs up past the
end of its gate and across to the pull-up's drain strip. It crosses no part
of out.

### Ports

The four ports are labelled on metal 1 in the top cell, in the schematic's
order.

| Port | Where |
|---|---|
| vdd | Rail over the n+ well tie along the top |
| vss | Rail over the p+ substrate tie along the bottom |
| out | Pad of the pull-up's gate contact, in the middle of the cell |
| win | Strap between the two drains, at the left edge |

### Threshold and capacitance

The extraction of `signoff extract signoff/slicer.toml slicer` at commit
0d1c46c puts 1.00 fF of wiring on out: 0.65 fF to vss, 0.28 fF to vdd and
0.08 fF to win, which the slicer's gain multiplies. The gate capacitance of
the two devices comes from their models and is not part of it.

The slicer bench (dapsel/slicer_window.py) sweeps out from 0 to 2 V with win
loaded by a kit sky130_fd_sc_hd__inv_1, takes V_M where v(win) equals
v(out), and prints its distance to both edges of the slicer window of that
corner (design notes, Slicer window). The window runs from V_L + 0.15 V to
v* - 0.1 V, taking the higher low edge and the lower high edge of the two
ends of the input range. The edges come from the lead bench on the extracted
array at commit 4dba224, and the bench holds them in a table by corner. A
corner that the table lacks fails the bench. The row threshold_window needs
the lesser distance to be 0 V or more at every corner and in five mismatch
samples at each.

The nominal figures below come from `signoff sim signoff/slicer.toml
slicer_window --corner tt,ss_cold,ff_hot --samples 0`, with and without
`--schematic`, at commit 0d1c46c. The sample figures come from `signoff run
signoff/slicer.toml` at the same commit, on the extracted cell.

| Corner | Window | V_M, schematic | V_M, extracted | Least distance, extracted | V_M in 5 samples | Worst least distance |
|---|---|---|---|---|---|---|
| tt | 0.611 to 1.266 V | 0.8946 V | 0.8960 V | 0.285 V | 0.878 to 0.905 V | 0.267 V (sample 5) |
| ss_cold | 0.577 to 0.877 V | 0.6755 V | 0.6757 V | 0.099 V | 0.659 to 0.684 V | 0.082 V (sample 5) |
| ff_hot | 0.655 to 1.629 V | 1.1225 V | 1.1262 V | 0.471 V | 1.109 to 1.135 V | 0.454 V (sample 5) |

The low edge binds at every corner, and most tightly at ss_cold. The
extracted V_M is 0.2 to 3.7 mV above the schematic's. The schematic gives
each device nrd and nrs of 0.29 / W squares of source and drain resistance,
which Magic's extraction leaves out. With those two parameters removed, the
schematic gives the extracted V_M to the last printed digit at all three
corners. The wiring capacitance plays no part in a DC sweep.

The mismatch samples of the schematic and of the extracted cell are not
comparable one by one, because the two netlists name and order the devices
differently, so a sample number draws other values in each.

## Building and checking

| Command | What it does |
|---|---|
| `make layout` | Runs every script in layout/ in Magic and writes build/layout/CELL.gds |
| `signoff run signoff/wta_array.toml --only drc,lvs,pex` | KLayout's deck and Magic's full rules, LVS against spice/wta_array.sp with the wta_row netlist, and extraction |
| `signoff extract signoff/wta_array.toml wta_array` | Writes build/extracted/wta_array.spice with the schematic's port order |
| `make layout-png` | Remakes doc/CELL.png for every drawn cell (needs $PYTHON_EXE with the klayout module) |
| `signoff run signoff/trim_dac.toml` | DRC, LVS and extraction of trim_dac, and the DAC bench at every corner |
| `signoff sim signoff/trim_dac.toml dac --corner tt` | The DAC bench alone, while designing |
| `signoff run signoff/slicer.toml` | DRC, LVS and extraction of slicer, and its window bench at every corner and sample |

`signoff run signoff/wta_array.toml` at commit e1cde3d ended SIGNOFF PASS,
with no DRC error in either deck and "176 devices and 21 ports match". The array bench's
row_offset_spread was 0.05 mV at tt, 0.10 mV at ss_cold and 0.00 mV at
ff_hot, against 0.5 mV. The planted fault tests/faults/tap_track_offset.patch
lands every tap one track too far, and LVS catches it, as it does the
schematic fault tests/faults/row3_self_load.patch.

`signoff run signoff/trim_dac.toml -j 3` at commit ddba847 ended SIGNOFF
PASS in 11 s of wall time and 25 s of CPU time, with no DRC error in either deck and "36
devices and 8 ports match". The planted fault tests/faults/dac_drain_on_vss.patch
carries the link of bit 4's switch on down through the lower row to the
source contacts, which shorts n4 to vss, and LVS catches it.

`signoff run signoff/slicer.toml` at
commit 0d1c46c ended SIGNOFF PASS, with no DRC error in either deck, "2
devices and 4 ports match" and the row above met at 0.082 V. The planted
fault tests/faults/win_strap_on_out.patch draws win's upper run at the
height of the out pad, so win lands on out and leaves the pull-up's drain
open, and LVS catches it ("the ports out and win are shorted").
