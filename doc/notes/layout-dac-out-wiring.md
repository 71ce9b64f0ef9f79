# Trim DAC out wiring

## Failure
The first drawn trim_dac put 11.55 fF of wiring on out at code 0, 6.72 fF of
it to the bit nodes, 3.04 fF to vss and 1.43 fF to vbdac (`signoff run
signoff/trim_dac.toml -j 3` at commit ccf6d6f). At about 0.08 ns of decision
time a fF, that wiring alone cost the array about 0.9 ns.

## Cause
The units were fingers with the 4 um gate length along the row, so the cell
was 81.5 um long. Out ran on metal 1 for about 77 um in the gap, right beside
the bit straps, and picked up coupling over its whole length.

## Fix
The cell was redrawn with each unit as a vertical strip, the 4 um length
across the row, so that the rows shrank to 16 and 15 strips at a 1.27 um
pitch and the cell to 24.84 x 13.43 um. The five switches stand together in
the gap, and out runs only from bit 4's drain to bit 0's, 11.0 um, with no
strap beside it. Out then carried 1.97 fF at code 0 and the largest change
between neighbouring codes was 0.246 fF (`signoff run signoff/trim_dac.toml
-j 3` at commit ddba847).
