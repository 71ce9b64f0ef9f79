# Trim step under the floor with the vc keeper

## Failure
With a 15 uA keeper on vc (six unswitched tail units) the trim bench gave a
nominal step of 0.70 mV at ss_cold and 0.80 mV at tt, against 0.85 and
0.90 mV without it, so ss_cold fell under the 0.75 mV floor (schematic
array with 47.5 fF on every out, trim bench with nominal devices).

## Cause
The keeper's current adds to the tails' while the rows decide, which raises
the input devices' g_m at the trim point, and the step is the unit current
over that g_m.

## Fix
The DAC diode in bias_mirror has fourteen units in place of sixteen, so
every trim unit carries 0.36 uA, 14 % more, and the keeper was cut to five
units (12.5 uA) to stay inside the 0.34 mW budget. The nominal step is
0.85 mV at ss_cold, 0.95 mV at tt and 0.90 mV at ff, 85 C, 1.62 V, and 0.90
to 1.30 mV on the fifteen samples (`signoff run signoff/dapsel.toml` and
`make crossings` at commit 4dba224).
