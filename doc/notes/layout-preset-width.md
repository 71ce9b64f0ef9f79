# Preset PMOS at W = 2 in the drawn array

## Failure
During the margin work the preset PMOS of wta_row went from W = 4 to 2. With
`set preset_w 2` the layout script ran without error, but `signoff run
signoff/wta_array.toml --only drc,lvs` failed. KLayout found 10 and Magic 70
metal 1 spacing errors along y = 55.5 um, one at every slice. LVS found 10
pfet_01v8 in the layout against 8 in the schematic, and every out net
lacked one pfet source or drain.

## Cause
The PMOS row is aligned to its top edge, and the out bar lies 0.8 um above
the loads' lower edge. At W = 4 the preset's drain strip reached down past the
out bar, where a via stack joins it. At W = 2 the strip ended 0.04 um above the
metal 1 pad of that stack, which is a spacing error in every slice and leaves
every preset drain open. LVS then kept the two dummy presets, whose drains
were no longer on vdd, and found no preset drain on any out net.

## Fix
The preset went back to W = 4, in the schematic and in the script, for a
reason of its own: with the trim sinks on during preset it carries about 25 uA
and W = 2 leaves out too far under vdd. DRC and LVS pass again. The layout
notes now say that the PMOS row is checked only at the drawn sizes. When the
array was drawn again for the W = 1 preset, the preset's drain strip was
carried down to the out bar on metal 1, and DRC and LVS pass at that size.
