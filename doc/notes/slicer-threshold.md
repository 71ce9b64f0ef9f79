# Slicer threshold under the window

## Failure
The first slicer (pull-up W = 0.42, L = 1, pull-down W = 1, L = 0.5) had its
threshold at 0.69 V at ff_hot, while the winner rests at V_L = 0.58 V with
1.29 V inputs there. The window needs V_M >= V_L + 0.15 V = 0.73 V. It also
made every decision slower, because the winner had to slew down to it.

## Cause
An inverter's threshold follows the pull-down's V_T more than the supply. We
had sized it only for the low end of the window at ss_cold.

## Fix
Pull-up W = 5, L = 0.35 against a long pull-down W = 0.42, L = 4. A DC sweep of
the cell at each corner gives V_M = 0.68 V (ss, -40 C, 1.62 V), 0.88 V (tt),
1.12 V (ff, 85 C, 1.98 V) and 0.84 V (ff, 85 C, 1.62 V). The long pull-down
also slows win's fall at the start of preset, which lifts the hold margin of
the sampling edge above 1 ns at ff_hot.
