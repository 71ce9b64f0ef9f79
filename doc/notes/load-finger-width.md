# Load finger width and the decision time of the drawn array

## Failure
With the switched tails, eleven tail units (27.5 uA a row) and loads of
W = 7.5, L = 0.4 drawn as two 3.75 um fingers, the drawn array decided in
24.72 ns at ff_hot against the specification's 20 ns, while its schematic
took 17.99 ns (`signoff sim signoff/dapsel.toml decide --corner ff_hot
--samples 0` at commit 73e5840, extracted and with `--schematic`, vcm
1.0 V). The extracted wiring on out (about 59 fF) accounted for only part
of the gap.

## Cause
The kit's pfet_01v8_lvt models are binned by width, with bin edges at 1, 3,
5 and 7 um. The schematic gave the load as one device of W = 7.5 with
nf = 2, which ngspice bins at 7.5 um, while the extraction gives two devices
of 3.75 um, which fall in the 3 to 5 um bin. The narrower bin sits about
15 mV higher in v* at ff_hot and regenerates more slowly there, so the
split between the winner and the losers grew with a time constant of
about 4.1 ns instead of 3.1 ns even with every wiring capacitor removed.
We found it by rerunning the decide deck on the extracted netlist with
the wiring capacitors removed, and then on the schematic with each load
split into two 3.75 um fingers (either orientation), which gave the
extracted waveform to within a few mV.

## Fix
The same decide and twospot decks were rerun on the extracted netlist of
commit 73e5840 with only the load fingers changed (the finger widths
below, their multiplier set to keep 7.5 um in total unless the table says
otherwise). Decision time at ff_hot, vcm 1.0 V, and the two-spot trough
margin at ss_cold (the losing bright row's lowest out less V_M):

| Load fingers | Tail | Decision time | Trough margin |
|---|---|---|---|
| 2.5 um, L = 0.4 | 27.5 uA | 29.20 ns | 0.081 V |
| 3.75 um, L = 0.4 (as drawn) | 27.5 uA | 24.71 ns | 0.077 V |
| 5.5 um, L = 0.4 | 27.5 uA | 21.39 ns | 0.074 V |
| 7.5 um, L = 0.4 | 27.5 uA | 20.52 ns | 0.075 V |
| 10 or 15 um, L = 0.4 | 27.5 uA | 20.51 ns | not run |
| one 9 um finger, L = 0.4 | 27.5 uA | 22.09 ns | 0.107 V |
| one 12 um finger, L = 0.4 | 27.5 uA | 25.49 ns | not run |
| one 7.5 um finger, L = 0.5 | 27.5 uA | 18.01 ns | -0.021 V |
| one 9.4 um finger, L = 0.5 | 27.5 uA | 19.61 ns | 0.020 V |
| one 7.5 um finger, L = 0.4 | 30 uA | 19.43 ns | 0.058 V |
| one 7.5 um finger, L = 0.4 | 32.5 uA | 18.54 ns | 0.040 V |

Fingers of 7 um or more all land in the widest bin and give the same
result. L = 0.5 lies in the next length bin, whose higher threshold lowers
v* and the trough together. We chose one 7.5 um finger at L = 0.4 and twelve
tail units (30 uA a row), which is the fastest choice that keeps power at
tt under 0.32 mW. The row cell now gives nf = 1, so the schematic and the
drawing use the same bin. An earlier step of the two-spot trough note
(loads W = 7.5, L = 0.4, 22.66 ns) was drawn from the same two-finger
netlist and paid the same penalty.

## Status
Fixed in the row cell and the drawing. Every device whose fingers are
narrower than its schematic width must be checked the same way. The input
pair's 7 um fingers and the single-finger tails, switch and preset land in
the same bin as their schematic.
