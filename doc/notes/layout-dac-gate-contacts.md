# Trim DAC gate contacts too close

## Failure
The first build of trim_dac gave 385 licon.2 errors in KLayout's deck
(licon spacing under 0.17 um) along the two vbdac bars (`signoff run
signoff/trim_dac.toml --only drc,lvs,pex` on a trial build before commit
4f90f56).

## Cause
A unit row and its dummy row were placed 1.57 um apart, so their poly ends
met and the two rows of poly contacts stood 0.16 um apart.

## Fix
The rows were first moved to 1.24 um, where the two rows of contacts fall on
top of each other, which DRC accepts. That left the dummies' gates on vbdac,
which LVS refused (failure note on the trim DAC dummies), so the dummy rows
now have their contacts on the far side and stand 1.78 um from the unit
rows, with 0.21 um between the poly ends.
