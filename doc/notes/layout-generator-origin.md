# Layout devices drawn on top of each other

## Failure
The first build of wta_array gave 65 errors in Magic's full DRC rules, among
them nFET abutting p-diffusion and n-diffusion inside the n-well. In the GDS
all hundred devices lay on top of each other at the origin.

## Cause
The kit's device generators reset the box to the origin before they paint, so
every device drawn straight into the top cell landed at (0, 0).

## Fix
Each device kind is drawn once into its own cell (wta_array_preset,
wta_array_load, wta_array_input, wta_array_tail) and placed with `getcell` at
its position.
