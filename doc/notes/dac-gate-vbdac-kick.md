# Trim sinks switched off during preset

## Failure
To save the sinks' current during preset, the first cut put one NMOS on
preset_b between the sources of all 31 units of each trim_dac and vss. Power
at tt fell from 0.389 to 0.342 mW, but the decide bench at ff_hot went from
18.46 to 20.79 ns (vcm 1.0 V, `signoff sim signoff/dapsel.toml decide
--corner ff_hot --samples 0`).

## Cause
With the switch open the units' common source floats up (0.22 V at ff_hot
after 500 ns), so their channels empty. At release the switch pulls it back
to vss, and the charge that refills the 248 channels comes through their
gates from vbdac. A transient of the first decide frame showed vbdac falling
from 0.604 to 0.470 V at release and taking about 300 ns to recover through
the 5 uA diode, so the trim current was mostly missing during the decision.

## Attempts

| Step | Change | Result |
|---|---|---|
| 1 | Source switch only | vbdac 0.604 to 0.470 V at release, decide 20.79 ns at ff_hot |
| 2 | Switch on the drain side, between out and the bit switches | vbdac undisturbed, decide 17.08 ns, but the bit nodes charge from out at release. The trim bench at ff_hot (two samples) gave a step of 2.5 to 2.65 mV and a detectability of 3.7 to 4.3 mV, over the specification's 3 mV |
| 3 | Source switch, and a 0.5 pF capacitor driven from preset_b that returns the charge to vbdac | Frame benches fine (18.25 ns), but the common source floats, so after an operating point with preset asserted it starts higher. The trim bench, whose frames start from such a point, gave a step of 0.2 to 0.3 mV |
| 4 | Common source driven to vdd during preset by a small PMOS, so ns is the output of an inverter on preset_b; capacitor 18 um square | Same state at every release. vbdac within 20 mV during the decision at ff_hot and back within 0.1 V 5 ns after release at ss_cold |
| 5 | As 4, with 800 um2 of PMOS gate capacitance from vbdac to vdd | vbdac at ff_hot between 0.600 and 0.631 V around 0.622 V, decide 18.60 ns. vbdac still sags by about 20 mV during the decision, and the units' current is steep in it: the trim bench at ff_hot (two samples) gave a step of only 0.45 to 0.75 mV |
| 6 | As 5, capacitor 21 um square | vbdac 0 to 12 mV above 0.622 V during the decision at ff_hot, 40 to 65 mV above 0.724 V for about 50 ns at ss_cold. Trim bench at ff_hot (two samples): step 0.70 to 1.20 mV |

The vbdac figures come from a 1.1 us transient of the decide deck with vbdac
saved, the steps from `signoff sim signoff/dapsel.toml trim --corner ff_hot
--samples 2`.

## Fix
Withdrawn. Step 6 kept vbdac close in the frame benches, but the trim bench
then gave an untrimmed offset of up to 5.1 trim steps (against 2.0), a trim
step that no longer followed the unit current, and on ss_cold sample 5 a
regeneration frame with no growing split, so that sample printed no
detectability (see the note on the offset against the trim step). The
sinks are on through the whole frame again, as in the first whole circuit,
with the 16-unit diode and no charge-return capacitor. Power at tt stays
under the specification's 0.4 mW (0.391 mW on the extracted array,
`signoff sim signoff/dapsel.toml power --corner tt --samples 0`), and the
0.38 mW target stands as a missed margin on the pending list.

Note that vbdac is a slow node (tens of pF behind a 5 uA diode). A later
attempt at switching the sinks needs units that are insensitive to vbdac,
for example in strong inversion or cascoded, and a transient of vbdac at
tt, ss_cold and ff_hot.
