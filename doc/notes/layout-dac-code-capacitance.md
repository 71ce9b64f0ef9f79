# Trim DAC code capacitance

## Failure
The redrawn trim_dac missed the dac_code_cap row. The largest change of
wiring between neighbouring codes was -0.614 fF at code 15 to 16 in the first
layout that passed LVS, and after the gate lines were moved it was still
0.46 to 0.48 fF at code 11 to 12 (`signoff sim signoff/trim_dac.toml dac --corner
tt` and the extracted netlist, on trial builds before commit b83833f).

## Cause
There were three causes. First, the gate lines of bits 0 to 3 went up on
metal 2 across the upper straps to the top edge, so each of those bit nodes
carried 0.12 to 0.15 fF to the gate lines and n4 only 0.05 fF. Second, each
switch couples its bit node to out by about 0.08 fF, and a code that sets
the bit takes this off twice, from out and from the node. Because each unit
only adds about 0.16 fF, the small bits came out light, and a code where
several small bits hand over to a larger one jumped. Third, neighbouring
bits in a row couple by 0.04 to 0.07 fF across their 0.27 um gap. The
coupling between two bits counts at every code change that sets the lower
one or a bit between them, so it does least harm between consecutive bits,
and the old order (bit 3, 0, 1, 2 from the left) put bits 0 and 3 side by
side.

## Fix
The gate lines go down to the bottom edge and cross only out and n4. The
upper row runs bit 3, 2, 1, 0 from the left, so that every pair of
neighbours is a pair of consecutive bits. The gate lines of bits 1 and 2 run
over their own straps for 1 um and 2 um on metal 2 and that of bit 0 only
rises to its strap, which gives the small bits what their switches take
off. The largest change was then 0.246 fF and code 15 to 16 was -0.185 fF
(`signoff run signoff/trim_dac.toml -j 3` at commit ddba847). A vss shield
on the out track beside the switches was tried as well, but it only turned
coupling between n3 and n4 into coupling to vss, so it was left out.
