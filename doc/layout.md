# wta_array layout

wta_array is drawn by layout/wta_array.tcl, a Magic script that places the
kit's generated devices and draws every wire itself. The array is ten slices
side by side at a pitch of 18.6 um: the eight rows of wta_row in the middle
and a dummy slice at each end, so every row has a slice of the same kind on
both sides. It measures 189.8 x 60.5 um. Only the array is drawn. The other
blocks of dapsel_core stay schematic.

![wta_array as drawn](wta_array.png)

The picture is made by layout/render_png.py from the GDS of `make layout` at
the commit that added it (`make layout-png`). Metal 3 is purple, metal 2
orange, metal 1 blue, poly red, diffusion green and the n-well pale green.

## Slice

Each slice holds one row, bottom to top in these bands.

| Band | Contents |
|---|---|
| Substrate tie, vss | p+ tie strip with its metal 1 rail, stacked up to the metal 3 vss plate |
| Tail | One nfet_01v8 of 4 fingers, W = 20 and L = 4 each (80 um x 4 um in all, the area of the schematic's eight units). The gates sit on the vb bar below, sources go up to the vss plate, which covers the lower half of the tails, and drains run up into the vc strap |
| vc strap | Metal 1, 2 um wide, the whole length of the array |
| Input | nfet_01v8 W = 14, L = 1, nf = 2. Outer diffusions go down into the vc strap, the middle one (out) goes up on metal 2, and the gate bar on metal 1 is the g port |
| Substrate tie | Second p+ tie strip above the inputs |
| Landings | Metal 2 pads where the gate taps end, 0.6 um below the bottom shield |
| Bundle | Eight out tracks and nine shields on metal 3 |
| PMOS | The preset (pfet_01v8, W = 4, L = 0.15) at the left, then the seven loads (pfet_01v8_lvt, W = 6, L = 0.5, nf = 2) at a 2.25 um step, all in one n-well strip that runs the whole length of the array. Drains join on a short metal 3 bar inside the slice |
| preset_b, vdd | preset_b bus on metal 1 over the preset gates, n+ well tie and the metal 3 vdd rail |

Substrate ties also stand between neighbouring tails, because a 20 um finger
is too tall for the ties above and below to keep every point within the
latch-up distance.

The device sizes are variables at the top of the script, and the script
checks two limits: the tail's fingers must fit the pitch, and a device with
more than one finger needs L of 0.26 um or more, because below that the
generator alternates the gate contacts between top and bottom. Note that the
PMOS row has been checked only at the sizes above. A preset of W = 2 drew
without error but failed DRC and LVS (failure note on the preset width), so
any size change needs `signoff run signoff/wta_array.toml --only drc,lvs`
again.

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
PMOS, vss for the NMOS), which LVS drops as shorted dummies.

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
| preset_b | metal 1 | Bus over the preset gates |

## Extracted capacitance

The figures below are totals over every capacitor on each net in
build/extracted/wta_array.spice from `signoff extract signoff/wta_array.toml
wta_array` (capacitance only), summed by hand while drawing. They are not the
project's own measure of the out capacitance, which is still to come.

| Net | Least | Greatest | Spread |
|---|---|---|---|
| out0 to out7 | 59.35 fF (out3) | 59.52 fF (out0) | 0.17 fF |
| g0 to g7 | 2.58 fF | 2.58 fF | 0.001 fF |

The two outer tracks carry a little more than the inner ones. What lies beyond
their outer shields differs (the landings below out0, the PMOS row above out7),
which is the likely cause. Of the 59.4 fF on
out3, 29.2 fF is to vss (mainly the shields), 11.2 fF to vdd, 16.6 fF to the
seven other outputs and 2.4 fF to g3, vc and preset_b. The total is 14 fF above
the 45 fF estimate in the architecture's budget (dapsel architecture, Budgets), and the coupling to the other outputs acts
twice over while the winner and the losers move apart. With this netlist in
place of the schematic, the decide bench at ff_hot gave 20.27 ns at vcm = 1.0 V
and 19.99 ns at 1.29 V (`signoff sim` of decide at ff_hot, no mismatch, with
wta_array listed as an extracted cell), against the specification's 20 ns.
That was with the first slicer. With the smaller slicer of the margin work
the .ci/run of commit 31f8ce8 gives 19.19 ns at ff_hot, vcm = 1.0 V.

## Building and checking

| Command | What it does |
|---|---|
| `make layout` | Runs the script in Magic and writes build/layout/wta_array.gds |
| `signoff run signoff/wta_array.toml --only drc,lvs,pex` | KLayout's deck and Magic's full rules, LVS against spice/wta_array.sp with the wta_row netlist, and extraction |
| `signoff extract signoff/wta_array.toml wta_array` | Writes build/extracted/wta_array.spice with the schematic's port order |
| `make layout-png` | Remakes doc/wta_array.png (needs $PYTHON_EXE with the klayout module) |

`signoff run signoff/wta_array.toml --only drc,lvs,pex` passed with no DRC
error and "136 devices and 21 ports match". The planted fault
tests/faults/tap_track_offset.patch lands every tap one track too far, and
LVS catches it.
