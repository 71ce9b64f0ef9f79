# wta_array layout

wta_array is drawn by layout/wta_array.tcl, a Magic script that places the
kit's generated devices and draws every wire itself. The array is ten slices
side by side at a pitch of 18.6 um: the eight rows of wta_row in the middle
and a dummy slice at each end, so every row has a slice of the same kind on
both sides. It measures 190.6 x 48.5 um (9247 um2). Only the array is drawn.
The other blocks of dapsel_core stay schematic.

![wta_array as drawn](wta_array.png)

The picture is made by layout/render_png.py from the GDS of `make layout` at
the commit that added it (`make layout-png`). Metal 3 is purple, metal 2
orange, metal 1 blue, poly red, diffusion green and the n-well pale green.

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
| Landings | Metal 2 pads where the gate taps end, 0.6 um below the bottom shield |
| Bundle | Eight out tracks and nine shields on metal 3 |
| PMOS | The preset (pfet_01v8, W = 1, L = 0.15) at the left, then the seven loads (pfet_01v8_lvt, W = 7.5, L = 0.4, one finger) at a 2.25 um step, all in one n-well strip that runs the whole length of the array. Each load has its drain on the left strip and its source on the right. Drains join on a short metal 3 bar inside the slice, which ends at the last load's drain |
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

The device sizes are variables at the top of the script, and the script
checks two limits: the tail and the switch must fit the pitch side by side,
and a device with more than one finger needs L of 0.26 um or more, because
below that the generator alternates the gate contacts between top and bottom.
The wiring has been checked only at the sizes above, so any size change needs
`signoff run signoff/wta_array.toml --only drc,lvs` again.

## Tracks and shields

The out tracks are 0.3 um wide on metal 3 with 0.9 um of space, and a grounded
shield lies between every pair and outside the two outer ones. Tracks and
shields end 2 um beyond the outermost taps of the rows. The shields close into
a comb at both ends, and the bottom shield runs on to metal 3 bars at the
array's ends that drop onto the vss plate.

Every slice has eight metal 2 columns, and each column crosses the whole
bundle. Column 0 is the row's drain, from the preset's drain down to the
input's middle diffusion. Columns 1 to 7 come from the gates of loads 0 to 6
and end on a landing below the bottom shield. A via 2 joins column c of row i
to out[(i + c) mod 8], so load k of row i takes out[(i + 1 + k) mod 8] and
every slice has the same pattern. For example, row 2 drains onto out2, and its
loads take out3 to out7, out0 and out1 in turn. Over the eight slices every out
net fills each column position once, so every net crosses the same shields and
tracks the same number of times.

The dummy slices have the same devices and columns with no via 2, and every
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
| out0 to out7 | metal 3 | Left end of each track |
| vc | metal 1 | Strap between the inputs and the tails |
| vb | metal 1 | Bar under the tails' gates |
| preset_b | metal 1 | Bus over the preset gates (the bar over the switch gates carries no label) |

## Extracted capacitance

The array bench sums every capacitor on each net of the extracted netlist
(capacitance only). These figures are from `signoff run
signoff/wta_array.toml` at commit 447dfc3, which gives the same values at all
three corners.

| Net | Least | Greatest | Spread |
|---|---|---|---|
| out0 to out7 | 54.53 fF (out3) | 54.70 fF (out0) | 0.17 fF |
| g0 to g7 | 2.590 fF | 2.591 fF | 0.001 fF |

The split of out3, an inner track, is given below.

| To | Capacitance |
|---|---|
| vss, mainly the shields | 29.4 fF |
| The seven other outputs | 14.3 fF |
| vdd | 8.9 fF |
| g3, vc and preset_b | 2.0 fF |

The nets at the ends of the column pattern carry a little more. Row 0's drain
column (out0) and row 7's last gate column (out6) each have a dummy's column,
tied to vdd, beside them where every other column has a tap of the
neighbouring row. That moves about 0.4 fF from the other outputs to vdd. out0
also lies next to the landings below the bundle, which adds 0.15 fF to vss.

With metal 1 on every load strip each out had 61.9 fF in the two-finger
drawing and 61.2 fF with single fingers. Local interconnect on the drain
strips brings that down to 54.5 fF, below the 59.4 fF of the first drawing, although the PMOS row
is now 3.75 um taller and the preset's drain strip down to the out bar is as
much longer. The total is 9.4 fF above
the 45 fF estimate in the architecture's budget (dapsel architecture,
Budgets). The decision times in the failure note on the out capacitance were
taken on the first drawing.

## Building and checking

| Command | What it does |
|---|---|
| `make layout` | Runs the script in Magic and writes build/layout/wta_array.gds |
| `signoff run signoff/wta_array.toml --only drc,lvs,pex` | KLayout's deck and Magic's full rules, LVS against spice/wta_array.sp with the wta_row netlist, and extraction |
| `signoff extract signoff/wta_array.toml wta_array` | Writes build/extracted/wta_array.spice with the schematic's port order |
| `make layout-png` | Remakes doc/wta_array.png (needs $PYTHON_EXE with the klayout module) |

`signoff run signoff/wta_array.toml` at commit 447dfc3 ended SIGNOFF PASS,
with no DRC error in either deck and "176 devices and 21 ports match". The
array bench's row_offset_spread was 0.10 mV at tt, 0.15 mV at ss_cold and
0.00 mV at ff_hot, against 0.5 mV. The planted fault
tests/faults/tap_track_offset.patch lands every tap one track too far, and
LVS catches it, as it does the schematic fault tests/faults/row3_self_load.patch.
