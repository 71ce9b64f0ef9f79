# Load strips too close to the preset_b bus

## Failure
With the devices placed, Magic's full DRC rules found 442 errors, nearly all
of them metal 1 spacing between the tops of the load strips and the preset_b
bus and around the preset's gate pads.

## Cause
The generators centre a device on its bounding box. With gate contacts on one
side only (loads at the bottom, preset and input at the top), the gate sits
0.155 to 0.18 um off the cell's origin, so every strip and pad was that far
from where the wiring expected it.

## Fix
The script reads the centre of each device cell's gate area after drawing it
and places the cell so that the gate centre is where the wiring expects it.
Magic then found no error.
