# Preset PMOS at W = 2 in the drawn array

## Failure
During the margin work the preset PMOS of wta_row went from W = 4 to 2. With
`set preset_w 2` the layout script ran without error, but `signoff run
signoff/wta_array.toml --only drc,lvs` failed. KLayout found 10 and Magic 70
metal 1 spacing errors along y = 55.5 um, one at every slice. LVS found 10
pfet_01v8 in the layout against 8 in the schematic, and every out net
lacked one pfet source or drain.

## Cause
Not traced in detail. The script's wiring in the PMOS row was drawn and
checked at W = 4, and the narrower preset leaves its drain contact and the
metal 1 around it where that wiring does not expect them. The PMOS row is
aligned to its top edge, so a shorter preset moves its lower end.

## Fix
The preset went back to W = 4, in the schematic and in the script, for a
reason of its own: with the trim sinks on during preset it carries about
25 uA and W = 2 leaves out too far under vdd. DRC and LVS pass again. The
layout notes now say that the PMOS row is checked only at the drawn sizes.
