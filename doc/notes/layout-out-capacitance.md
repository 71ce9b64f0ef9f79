# Out wiring above the estimate

## Failure
The first extraction put 80.4 to 80.8 fF of wiring on every out net, against
the 45 fF estimate in the budget of the dapsel architecture, with a spread of 0.35 fF.

## Cause
Every tap crosses the whole bundle, so each out net has 8 columns crossing 16
lines and is crossed by 56 columns of other nets. The first bundle had 0.4 um
lines at 0.3 um spacing and 0.3 um columns, and the tracks also ran over both
dummy slices.

## Fix
Tracks are 0.3 um wide with 0.9 um of space, columns are 0.14 um wide away
from their vias, and tracks and shields end 2 um beyond the outermost taps of
the rows. The totals fell to 59.35 to 59.52 fF (spread 0.17 fF). Wider spaces
than 0.9 um lengthen the columns and raise the coupling between outputs more
than they save on the shields. The remaining 14 fF over the estimate is still
open, and the decide bench at ff_hot on this netlist gave 20.27 ns against the
specification's 20 ns.
