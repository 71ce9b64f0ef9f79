# vc shorted to preset_b at a narrow pitch

## Failure
A trial build with loads 1.45 um apart and a pitch of 13.0 um, set by the
tail beside its switch, failed LVS with the ports vc and preset_b shorted,
and both DRC decks found metal 1 spacing errors at the right end of the PMOS
row.

## Cause
The preset_b bar over the switch gates ends 0.3 um inside the last row's
slice, where a via 1 joins it to the metal 2 strap. With the tail filling the
slice, row 7's switch drain, whose metal 2 run carries vc over that bar, lay
under the via. The right preset_b joint on the bus likewise came within
0.03 um of the last load's source strip.

## Fix
The pitch is computed in the script: the PMOS row ends 0.8 um after the last
load's outer strip, and the tail beside its switch keeps 0.7 um to spare, so
the via and the joint stay clear whichever sets the pitch. Loads stand 0.81 um
apart strip to strip (1.5 um step at L = 0.4).
