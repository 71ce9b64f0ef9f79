# Decision time at ff_hot

## Failure
With the first-cut sizes (loads pfet_01v8_lvt W = 12, L = 0.5, 15 uA tails, a
slicer with its threshold near 0.6 V) the decide bench took 35 ns at ff_hot
from preset release to the winner's win crossing vdd/2, against the
specification's 20 ns. tt and ss_cold were at 23 to 24 ns.

## Cause
At 85 C and 1.98 V the loads sit in deep weak inversion at about 0.25 V of
V_SG. Their gm/I is only about 13 /V there and their output conductance is a
third of their gm (operating point of the symmetric state), so the
regeneration time constant C_out / (g_m3 - sum g_ds) is several ns. After the
split the winner still has to slew from v* (1.7 V) to the slicer threshold.
The loads that the winner gates in the seven other rows turn on hard during
that slew, and their gate capacitance roughly doubles the winner's load.

## Fix
Four steps, each run with `signoff sim signoff/dapsel.toml decide --corner
ff_hot` at vcm 1.29 V (and 1.0 V for the last two):

| Step | Change | Decision time |
|---|---|---|
| 1 | slicer threshold raised to about 0.81 V at tt | 29.2 ns |
| 2 | loads W = 8, L = 0.5, tails 17.5 uA (mirror 7:4) | 21.8 ns |
| 3 | loads W = 6, L = 0.5 | 19.8 ns (1.29 V), 20.04 ns (1.0 V) |
| 4 | slicer pull-up W = 5, L = 0.35, pull-down L = 4 | 19.9 ns (1.0 V) |
| 5 | tails 20 uA (mirror 2:1), after the trim DAC moved to repeated units | 18.5 ns (1.0 V) |

Step 5 is the figure of `signoff run signoff/dapsel.toml` of 2026-12-23. It
costs power: 0.389 mW at tt against the specification's 0.4 mW. The
extracted array will add wiring beyond the 45 fF estimate only if the layout
misses its budget, so the row stays under watch when the array is drawn. Smaller loads
raise the untrimmed offset, which costs calibration rounds but not
detectability after trim.
