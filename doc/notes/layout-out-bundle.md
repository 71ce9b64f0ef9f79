# Out bundle that would not get leaner

## Failure
Two of the first changes aimed at the 54.5 fF on every out saved little or
nothing. Widening the spaces between the metal 3 tracks and their shields
from 0.9 to 1.5 um took out3 from 54.53 to 56.27 fF (`signoff extract
signoff/wta_array.toml wta_array` on commit a7df6b3 with track_space 1.5).
Moving tracks and shields to metal 4 saved only 3.3 fF (51.25 fF, the same
command on a trial build of commit a7df6b3 with the bundle on metal 4), and
on metal 4 spaces of 1.2 and 1.6 um gave 49.58 and 50.82 fF against 49.69 fF
at 0.9 um (commit e4fbf80 with track_space changed).

## Cause
Every out has eight columns across the bundle, and each 0.1 um of space makes
the bundle 1.6 um taller, so the columns gain about as much as the track
saves on its shields. Cut from the flattened array and extracted alone, the
columns cost about 0.1 fF/um, half of it to the neighbouring columns and the
rest to the substrate and the lines they cross. On metal 4 a column crossing
a line couples about half as much as under metal 3, but the thicker metal 4
track couples more to its shields, so the saving came from the crossings alone.

## Fix
Tracks and shields went to metal 1, the thinnest metal, at 0.14 um with
0.6 um spaces, which is about where the shields and the columns balance. The
pitch now follows the devices, which shortened the tracks by 27 %, and the
gate columns alternate between metal 2 and metal 4. Together with the gate
columns ending under the bottom track, every out came down to 40.12 to
40.25 fF at commit e1cde3d (layout document, Extracted capacitance).

What is left to the 34.5 fF target is about 5.6 fF. Cut from the flattened
array of commit 7598454 (Magic's own extraction, `ext2spice cthresh 0`, of
the bands), each out has about 13.5 fF in its track and shields, 11 fF in its
eight columns, 14 fF in the PMOS row and 1.5 fF at the input. A bundle whose
tracks step down one place in every slice would let the gate columns stop at
their own track, about half their length today, which is worth some 5 fF, but
the net that leaves the bottom place must cross back to the top in every
slice and the steps lengthen every track, which take back about 3 fF. The
pitch is within 0.1 um of the tail's own limit, and the PMOS row is made of
the devices' own strips, so the rest cannot come from the bundle alone.
