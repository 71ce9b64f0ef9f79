# Trim DAC source plates against the gate strips

## Failure
The first build of the redrawn trim_dac gave metal 1 spacing errors in both
decks (m1.2 in KLayout's, met1.2 in Magic's) at the four end units of the
rows, for example at (-0.775, 12.065) (`signoff run signoff/trim_dac.toml
--only drc,lvs,pex` on a trial build before commit b83833f).

## Cause
The metal 1 plates that take the sources to the ties ran up to the inner
edge of the source contacts, 2.03 um from the gate centre. The gate contact
strips of the end units run along the 4 um gate to 1.98 um, so the plate
passed 0.05 um from them.

## Fix
The plates stop at the centre of the source contacts, 2.145 um from the gate
centre, which leaves 0.165 um to the gate strips.
