# Two-spot frames after trim

## Failure
The trim bench runs 14 two-spot frames after its calibration search (a spot
of 1.300 V and 1.297 V on each neighbouring pair of columns, both orders,
six columns at 1.0 V). In the `.ci/run` of the drawn array, 13 of 15 runs
gave every frame right, but sample 4 lost one frame (0.929) at tt and at
ff_hot, with its lowest loser at 0.353 V at tt. A loser that low is a wrong winner, not a two-hot
frame.

Both failing frames are the same case: row 7 at 1.300 V and row 6 at
1.297 V, where row 6 wins (searches.log of the trim runs). After trim both
rows win a single lead of at most 1 mV (lead_1v29_row6_mv 0.48 and 0.63 mV,
lead_1v29_row7_mv 1.00 and 0.38 mV at tt and ff_hot).

## Cause
In the two-spot state each bright row is pulled up by the one load that the
other bright row gates, and that load carries about 80 uA. The trim is
searched at 1.15 V with every row held by seven loads at a few uA each, so it
takes out the mismatch of the seven loads together and leaves that of any
single load.

We measured this on the netlists of the failing run (tt sample 4 of the
`.ci/run` of commit 2449d0a, its codes 12, 12, 14, 11, 15, 15, 15, 13) with

    python3 -m dapsel.twospot_split RUN 12,12,14,11,15,15,15,13 7:6 6:7 5:4 4:5

which searches the least split of one pair in the two-spot state to 0.1 mV.

| Pair (bright above dim) | Least split that the bright row wins |
|---|---|
| row 7 above row 6 | 3.19 mV |
| row 6 above row 7 | -3.12 mV |
| row 5 above row 4 | 2.75 mV |
| row 4 above row 5 | -2.69 mV |

So the pair of rows 6 and 7 carries an offset of about 3.15 mV in the two-spot
state, although each of them wins a single lead of 1 mV or less after trim.
The two orders agree within the resolution, which marks it as an offset of
the pair and not a bench effect. The 3 mV split of the case is just inside it.

## What would fix it
The pair offset scales with the single load's mismatch, so meeting a 3 mV
split with margin asks for about twice the load area, or a trim that is
searched in the two-spot state as well. Twice the load area adds gate and
drain capacitance on every out and g, and the decision time at ff_hot is
already 19.19 ns against the specification's 20 ns. Neither has been tried.

## Status
Open, on the pending list with its best figure (0.929).
