# Trim sinks switched at their sources

## Failure
To save the sinks' current during preset, the first cut put one NMOS on
preset_b between the sources of all 31 units of each trim_dac and vss. Power
at tt fell from 0.389 to 0.342 mW, but the decide bench at ff_hot went from
18.46 to 20.79 ns (vcm 1.0 V, `signoff sim signoff/dapsel.toml decide
--corner ff_hot --samples 0`).

## Cause
With the switch open the units' common source floats up (0.22 V at ff_hot),
so their channels empty. At release the switch pulls it back to vss, and the
charge that refills the 248 channels comes through their gates from vbdac. A
transient of the first decide frame showed vbdac falling from 0.604 to
0.470 V at release and taking about 300 ns to recover through the 5 uA
diode, so the trim current was mostly missing during the decision.

## Fix
The switch moved to the drain side, between out and the bit switches. The
units keep their channels during preset (their drains sit at vss), so
vbdac stays put. At release the bit switches' nodes charge from out, which
kicks every out down by an amount that grows with its code, so it acts as a
small addition to the trim step. The same bench then gave 17.08 ns and
0.356 mW at tt.
