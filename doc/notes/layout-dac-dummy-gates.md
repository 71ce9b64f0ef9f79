# Trim DAC dummies kept by LVS

## Failure
The first trim_dac that passed DRC failed LVS with "nfet_01v8: 11 in the
layout, 10 in the schematic (parallel ones as one)", and the extra device
had its gate on vbdac and both diffusions on vss (`signoff run
signoff/trim_dac.toml --only drc,lvs,pex` on a trial build before commit
4f90f56).

## Cause
The dummy rows shared their gate contacts with the unit rows, and the end
fingers of the unit rows sat on the same gate bar, so all 40 dummies had
their gates on vbdac. LVS drops a shorted dummy only when its gate is on the
rail as well, as in the array, where every dummy has all its terminals on its
own rail.

## Fix
Each dummy row has its gate contacts on the side of its tie strip, on a bar
that takes a contact under every vss column, and stands 0.21 um (poly to
poly) from its unit row. The end fingers of the unit rows are strapped to
their neighbouring source strips, and the unit rows' bars stop short of them.
The two vbdac bars are joined on metal 2 over the first unit. LVS then
matched 36 devices and 8 ports.
