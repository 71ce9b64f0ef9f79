# Untrimmed offset against the trim step

## Failure
The untrimmed offset sigma over the trim step (trim bench, offset_sigma_mv
over lsb_mv, five samples) must be 2.0 or less at every corner, so that a
re-drawn seed stays under 55 rounds. The first whole circuit reached about
2.7 to 3.0 at ff_hot, with lsb_mv from 0.75 to 1.10 mV there.

## Cause
Most of the offset comes from the seven loads, whose current mismatch
refers to the input through gm_load / gm_in. In current terms the ratio is
set by the loads' gm/I, the row current over the unit current, and the
loads' area, and we keep the area (it also sets the offset in mV) and the
row current (it sets the decision time). That leaves a larger unit current,
paid for by switching the sinks off during preset. Note that lsb_mv is the
step of row 0 from code 16 to 15 alone, the carry where 16 units hand over
to 15 others, so it carries the units' mismatch and moves by a factor of two
from sample to sample.

## Attempts
With `signoff sim signoff/dapsel.toml trim --corner C --samples N`.

| Step | Change | Corner, samples | offset_sigma_mv / lsb_mv | detectability_mv |
|---|---|---|---|---|
| 1 | 12-unit diode (0.42 uA a unit), sinks cut on their drain side during preset | ff_hot, 2 | 1.2 to 1.5 | 3.72 to 4.26 |
| 2 | 12-unit diode, sinks cut on their source side, 18 um charge-return capacitor on vbdac | ff_hot, 2 | 2.7 to 6.0 | 1.19 to 1.21 |
| 3 | As 2 with a 21 um capacitor, smaller slicer and preset | ff_hot, 2 | 1.8 to 4.0 | 1.58 to 1.82 |

Step 1 made the step large through the charge that the bit nodes take from
out at release, which also broke the specification's 3 mV detectability.
Steps 2 and 3 keep vbdac close, but the units' current follows vbdac steeply
(gm/I near 15 /V), so a sag or overshoot of 10 to 20 mV during the decision
changes the step by 20 to 30 %, and the larger unit current did not show as
a larger lsb_mv.

## Status
Open, stands as pending with the figures of the final trim runs in the
design notes. The next step would make the units less sensitive to vbdac
(strong inversion, or a cascoded sink whose gate charge does not move at
the preset edges) before raising their current again.
