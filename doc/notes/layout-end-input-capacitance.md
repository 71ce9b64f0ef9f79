# Extra capacitance on the end row's input

## Failure
With the shield comb dropping to the vss plate right beside the rows, the
extracted g0 carried 2.74 fF against 2.58 fF on g1 to g7.

## Cause
The comb's metal 3 bar ran down past the gate bar of row 0's input, 1.2 um
away, and no other row has ground metal there.

## Fix
The comb now spans the bundle only. The bottom shield continues to the array's
outer ends, where separate bars drop to the vss plate. g0 to g7 then agree
within 0.001 fF.
