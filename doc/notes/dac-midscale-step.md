# Uneven trim DAC midscale step

## Failure
The first trim bench runs at tt and ss_cold gave a trim step of 2.1 to
2.95 mV for code 16 to 15, against about 0.9 mV for the neighbouring steps,
and a detectability after trim of up to 3.19 mV (3 of 5 samples over the
3 mV limit at ss_cold).

## Cause
Each bit was one device of width 1, 2, 4, 8 or 16 um at L = 4 um. The narrow
devices carry less current per um than the wide one, so a DC run of the DAC
alone gave 0.64 uA for the 15 to 16 step against 0.22 uA for the others at tt,
and 0.80 against 0.19 uA at ss, -40 C. Splitting each bit into fingers of
1 um (nf) made it worse (1.04 uA), because the model's narrow-width terms
then applied to the wide bits as well.

## Fix
Every bit is built of repeated unit devices of W = 1 um, L = 4 um (1, 2, 4, 8
and 16 of them), and the vbdac diode is made of the same units. The same DC
run then gave steps of 0.312 to 0.321 uA at every corner. With a diode of 20
units (0.25 uA a unit) the trim bench found 0.5 to 1.1 mV a step and up to
52 rounds, so the diode went back to 16 units (0.31 uA), which gave (signoff sim trim, five samples at each corner) up to
42 rounds and a detectability of 0.98 to 1.86 mV over the three corners.
