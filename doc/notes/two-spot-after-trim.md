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
left the failure where it was, so that guess is wrong.

The cause is the weight of the trim. The untrimmed offset of a pair is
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
row's out-of-reach entry names.

## Status
Out of reach with the current-sink trim that the specification sets, and
printed as unmet with its best figure (0.929). A trim whose weight follows
the row's operating point, or untrimmed offsets small enough that
neighbouring rows differ by less than about 5 mV, would be needed.
