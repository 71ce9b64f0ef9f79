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
Not analysed beyond that. That the same mismatch draw fails at two corners points at
the devices rather than the bench. The likely cause is that in the two-spot state each bright
row is pulled up by the one load that the other bright row gates, and that
load carries about 80 uA. The trim is searched at 1.15 V with every row held
by seven loads at a few uA each, so it takes out the mismatch of the seven
loads together and leaves that of any single load, which here is as large as
the 3 mV split.

## Status
Open, on the pending list with its best figure. The next step is to
measure the offset of rows 6 and 7 of sample 4 in the two-spot state alone
(both bright, the others dark) and compare it with the 3 mV split.
