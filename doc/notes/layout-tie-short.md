# vss shorted to vdd through a dummy column

## Failure
After the tracks were shortened to end near the rows, the extracted netlist
of a trial build showed 43 fF from out3 to vdd and no vss at all, because the shields and the
vss plate had become one net with vdd.

## Cause
The stacked vias that tie the upper substrate strip to the shield comb sat on
the comb bar, which now lay over the left dummy slice. Their metal 2 pad
overlapped that dummy's last column, which is tied to vdd.

## Fix
The upper substrate strip is tied at the array's outer ends, on metal 3 bars
that reach down to the vss plate, clear of every column.
