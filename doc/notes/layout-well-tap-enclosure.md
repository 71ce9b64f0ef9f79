# Well tie at the ends of the n-well

## Failure
Magic's full DRC rules reported diff/tap.10 errors (n-well overlap of n-tap
under 0.18 um) at both ends of the array.

## Cause
The n+ well tie strip and the n-well both ended at the array's outer edge.

## Fix
The n-well runs 0.3 um beyond the tie strip at both ends.
