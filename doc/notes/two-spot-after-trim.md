# Two-spot frames after trim

## Failure
The trim bench runs 14 two-spot frames after its calibration search (a spot
of 1.300 V and 1.297 V on each neighbouring pair of columns, both orders,
six columns at 1.0 V). In the `.ci/run` of the drawn array (commit 2449d0a),
13 of 15 runs gave every frame right, but sample 4 lost one frame (0.929) at
tt and at ff_hot, with its lowest loser at 0.353 V at tt. A loser that low is
a wrong winner, not a two-hot frame. Both failing frames are the same case:
row 7 at 1.300 V and row 6 at 1.297 V, where row 6 wins. After trim both rows
win a single lead of at most 1 mV.

## Pair offsets
We measured the least split of a pair in the two-spot state with

    python3 -m dapsel.twospot_split RUN CODES BRIGHT:DIM ...

which searches the split to 0.1 mV on the netlists and mismatch draw of one
trim run (its header.spice and cells.spice). On tt sample 4 of the run above,
with its codes 12, 12, 14, 11, 15, 15, 15, 13:

| Pair (bright above dim) | Least split that the bright row wins |
|---|---|
| row 7 above row 6 | 3.19 mV |
| row 6 above row 7 | -3.12 mV |
| row 5 above row 4 | 2.75 mV |
| row 4 above row 5 | -2.69 mV |

The two orders agree within the resolution, so this is an offset of the pair
and not a bench effect, and the 3 mV split of the case is just inside it.

## Cause
A first guess was the mismatch of the single load that pulls each bright row
up in the two-spot state, which the trim at equal inputs averages over seven
loads. The three attempts below made the loads up to four times larger and
left the failure where it was, so that guess was set aside; the measurements
below show that it was right, and that larger loads shrank the offset but
not below the split.

The cause was first read as the weight of the trim (the sections after the
attempts below measure it again and find the loads). The untrimmed offset of a pair is
nearly the same at equal inputs and in the two-spot state, because it comes
from threshold mismatch. The trim is a fixed sink current on the row output,
and its input-referred weight is that current over the row's
transconductance. In the two-spot state each bright row carries about four
times its current at the trim point, so the same code is worth much less
there. On the failing pair of the schematic runs below (rows 2 and 1 of tt
sample 3, codes 15 and 9):

| Netlist | Untrimmed offset at 1.15 V | Untrimmed pair offset, two-spot | Trimmed pair offset, two-spot | Code difference | Trim weight, two-spot over trim point |
|---|---|---|---|---|---|
| Schematic loads as drawn | 7.90 mV | 7.78 mV | 5.32 mV | 6 steps of 1.00 mV | 0.41 |
| Loads four times larger (attempt 2) | 5.45 mV | 5.94 mV | 3.88 mV | 5 steps of 1.00 mV | 0.41 |

The untrimmed offsets come from the trim bench (offset_row2_mv less
offset_row1_mv), the pair offsets from `dapsel.twospot_split` on that run
with codes 16 and with the run's own codes. So the trim takes out only about
40 % of a pair's offset in the two-spot state, and any neighbouring pair
whose untrimmed offsets differ by more than about 5 mV keeps more than the
3 mV split. With an untrimmed sigma of 0.9 to 2.9 mV (trim bench, every
corner) such a pair turned up in 2 of 15 extracted runs and in 1 of 5
schematic runs at tt.

## Attempts
Each attempt changed the seven loads of cells/wta_row.sch (pfet_01v8_lvt,
drawn as W 6 L 0.5 nf 2) at constant W/L, in a copy of commit 44984ad (9c01989
for the third, which differs only in documents), and ran the schematic
netlists with

    signoff sim signoff/dapsel.toml decide --corner ff_hot --samples 0 --schematic
    signoff sim signoff/dapsel.toml trim --corner tt --samples 5 --schematic -j 2

The schematic of wta_array carries no wiring estimate, so its decision time
is about 5.9 ns below the extracted array's 19.19 ns. The same schematic
runs of the drawn sizes gave 13.31 ns and two_spot_trimmed 0.929 (tt sample
3, row 2 above row 1), with detectability 1.45 to 1.71 mV.

| Attempt | Loads | Area | Decision time, ff_hot, schematic | Change | two_spot_trimmed | Failing frame | Detectability |
|---|---|---|---|---|---|---|---|
| 1 | W 8.5 L 0.7 nf 2 | 2.0 x | 18.23 ns | +4.92 ns | 0.929 | sample 3, row 2 above row 1 | 1.27 to 1.63 mV |
| 2 | W 12 L 1 nf 4 | 4.0 x | 30.48 ns | +17.17 ns | 0.929 | sample 3, row 2 above row 1 | 1.14 to 1.49 mV |
| 3 | W 7.2 L 0.6 nf 2 | 1.44 x | 15.24 ns | +1.93 ns | 0.929 | sample 3, row 2 above row 1 | 1.23 to 2.04 mV |

None of them moved the failing frame, and every one of them would put the
extracted decision time at ff_hot over the specification's 20 ns (the
smallest by about 1.9 ns). All three were withdrawn. Each has a record of its change, runs and figures
("Two-spot after trim, attempt 1" to "attempt 3" in the records), which the
row's out-of-reach entry named until attempts 4 to 6 below.

## The trim weight measured, and the loads
The weight above was read from one pair whose codes (15 and 9) both lie
below mid-scale, with every other row at its own trimmed code. Searching the
least split of one pair with one row's code alone changed gives the weight
directly. On tt sample 2 of the trim run of commit 12b6271 (extracted array),
row 4 above row 5 needed 3.56 mV with every code at 16 and 0.81 mV with row
4 at code 20: 0.69 mV a step in the two-spot state, against a trim step of
1.00 mV on that sample. The fixed sink weighs about 0.7 of its step there,
not 0.41, so with any trim of weight one the pair would keep at least the
offset that the two states do not share.

That offset is the larger part. With every code at 16, the least split of
each neighbouring pair was compared with the difference of the two rows'
untrimmed leads at 1.15 V (trim bench, same netlists, same session). On tt
sample 4, then again with the mismatch of the 56 low-VT PMOS loads of the
array set to zero (a copy of the kit's pfet_01v8_lvt subcircuit with the
mismatch term multiplied by 0, so every other device keeps its draw):

| Pair | Split, two-spot | Difference of leads, trim point | Two-spot only | Same, loads without mismatch |
|---|---|---|---|---|
| row 0 above row 1 | 3.69 mV | -2.15 mV | 5.84 mV | 0.08 mV |
| row 1 above row 2 | -1.69 mV | -1.00 mV | -0.69 mV | -0.05 mV |
| row 2 above row 3 | 0.19 mV | 3.45 mV | -3.26 mV | 0.16 mV |
| row 3 above row 4 | -3.56 mV | -5.45 mV | 1.89 mV | 0.03 mV |
| row 4 above row 5 | -0.12 mV | 3.75 mV | -3.87 mV | 0.02 mV |
| row 5 above row 6 | -0.69 mV | -0.10 mV | -0.59 mV | -0.94 mV |
| row 6 above row 7 | -1.56 mV | 3.25 mV | -4.81 mV | 0.99 mV |

The untrimmed leads of that sample spread from -0.70 to 6.20 mV with the
loads' mismatch and from -0.95 to 1.90 mV without it. Without it, five of
the seven pairs keep no two-spot-only offset beyond the searches'
resolution and the other two keep about 1 mV, from the mismatch of the
devices left.

So the fact that binds the row is the loads' mismatch, and the way the two
states weigh it. At the trim point a row's out is held by its seven loads
together, each gated by another row's out, and the trim takes out their
mean. In the two-spot state the six dark outs stay high, so each bright row
is held by the one load gated by the other bright row's out, and that single
load's threshold error enters whole. The loads are pfet_01v8_lvt of 3 um2,
and the kit gives that device a threshold mismatch coefficient of
10.9 mV um (against 5.9 for pfet_01v8 and 3.4 for nfet_01v8): 6.3 mV a load.
Worked back through the splits above, about 0.4 of it reaches the input.
No code chosen at the trim point can remove it, whatever the DAC's weight.

## Attempts at the cause
Three more attempts are recorded, one file each ("Two-spot after trim,
attempt 4" to "attempt 6" in the records, which give each attempt's runs).
The design before is the trim run at commit 12b6271 (tt, five samples) and
the twospot runs at ss_cold and at ff, 85 C, 1.62 V at the same commit:

| Attempt | Change | Two-spot weight of a step (row 4, sample 2) | Worst split, tt | Trough above V_M, ss_cold / ff, 85 C, 1.62 V | Other rows |
|---|---|---|---|---|---|
| Design before | fixed sink, 0.31 uA a unit | 0.69 mV | 5.45 mV | 0.068 / 0.138 V | all met |
| 4 | a replica of the input device beside every unit | 0.21 mV | 3.30 mV | 0.141 / 0.199 V | decision time 20.25 ns, trim step 0.70 mV |
| 5 | one replica, a 31-unit splitter and a fold | 0.48 mV | not run (trim bench too slow) | 0.092 / 0.150 V | decision time 19.70 ns |
| 6 | regular-VT loads at three sizes; a shorter input device (L 0.5) | not changed | not run | regular VT: two winners at both; L 0.5: 0.070 / 0.123 V (schematic, against 0.064 / 0.127 V) | regular VT: two winners at ss_cold; L 0.5: largest two-spot-only offset 4.96 mV against 5.99 mV |

The first two follow the row's current as the plan asked and show its
price. A unit that matches to a few per cent at 0.14 uA needs several um2 of
gate, and 31 of them on a node that must follow the row within the frame
put about 1 pF there, charged by a few uA: on the gate (attempt 4) it pulls
the input down at release by an amount that depends on the code, and away
from it (attempt 5) the node settles too late for the decision and the
small, fast nodes hold ngspice to short steps. Neither raised the weight,
and the weight was not the binding fact.

The third went at the loads. Regular-VT loads lose the two-spot state
outright cold and at the low supply, and the low VT is what holds v*
there; a shorter input device raises the input's transconductance and took
only 17 to 33 % off the largest two-spot-only offsets. Area on the loads
halves their error for four times the gate on every other row's out, which
the earlier attempts above showed costs 2 to 17 ns of decision time at
ff_hot, where 0.2 ns is in hand.

## Status
Out of reach on this array: the 3 mV split needs the single-load offsets
about three times smaller, which takes about nine times the load area or a
different way of holding a bright row in the two-spot state, and either
costs more decision time than the specification's 20 ns leaves. Printed as
unmet with its best figure, and its out-of-reach entry names attempts 4 to 6.
The split that a user reads is a project row of its own (two_spot_split),
also open. The next step that the measurements point to is in the array,
not the trim: loads whose gates see more than one other row in the
two-spot state, or room at ff_hot bought elsewhere and spent on load area.
