# Multi-finger splitter devices

## Failure
In the splitter of attempt 5 on two-spot frames after trim, each bit's
units were first drawn as one nfet_01v8 of 2^k fingers at L 0.5 (W 0.42
and then W 0.5 a finger). ngspice stopped before the transient on the
mismatch draw of tt sample 2 (seed 2): "Fatal error: detected during
BSIM4v5.5.0 parameter checking", with "Dsub is negative" for a W 0.5, nf 8
device. The same units as separate single-finger devices (W 0.5, L 0.5,
the tail unit's size) ran.

## Cause
Not traced: the check failed for the multi-finger devices and not for the
same fingers drawn one by one, and nominal devices were not tried. The
attempt was withdrawn for other reasons, so the multi-finger form was not
needed again.

## Fix
Repeated single-finger units (xschem bus instances), as the DAC and the
tails already use. A multi-finger device of narrow fingers at short L wants
a nominal and a mismatch run at every corner before it goes in a cell.
