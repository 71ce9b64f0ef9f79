# Two-spot trough under the slicer window at ss_cold

## Failure
The two-spot case (1.300 V and 1.297 V on two rows, six rows at 1.0 V) must
leave the losing bright row's lowest out (twospot bench, lowest_loser_v) at
least 0.1 V above the slicer threshold V_M. At ss_cold the first whole
circuit gave 0.679 V against V_M = 0.679 V, so there is no margin.

## Cause
The two bright rows share the whole 160 uA tail between them, and until the
split grows each is pulled up by one load only, the one that the other
bright row gates. That load carries about 85 uA, deep in strong inversion,
so the trough sits near vdd - V_SG(load, 85 uA). At ss_cold this is about
0.69 V whatever the out capacitance, because the fall and the split both
scale with 1/C_out. V_M cannot simply drop: the window needs
V_M >= V_L + 0.15 V, and V_L at 1.29 V inputs is 0.447 V there, so V_M must
stay at or above 0.60 V while the trough would have to reach 0.70 V.

## Attempts
Each with `signoff sim signoff/dapsel.toml twospot --corner ss_cold --samples 0`.

| Step | Change | Trough | V_M | Margin |
|---|---|---|---|---|
| 1 | Trim sinks off during preset, 12-unit DAC diode (more trim current) | 0.663 to 0.690 V | 0.68 V | none |
| 2 | Slicer threshold at ss_cold lowered towards the window's floor (low-VT pull-down) | 0.690 V | 0.674 V | 0.016 V |
| 3 | Loads W = 7.5, L = 0.4 (same area, twice the W/L) | 0.802 V | 0.674 V | 0.128 V |

Step 3 meets the margin, but the higher v* and the shorter loads' output
conductance took the decide bench at ff_hot from 16.65 to 22.66 ns
(`signoff sim signoff/dapsel.toml decide --corner ff_hot --samples 0`, vcm
1.0 V), over the specification's 20 ns, so it was taken back.

## Status
Open. Step 3 was later found to have paid a model-binning penalty, because
its loads were drawn as 3.75 um fingers (failure note on the load finger
width). With switched 30 uA tails and the loads as single 7.5 um fingers the
margin is 0.068 V at ss_cold and the decision at ff_hot 19.80 ns (design
notes, Room to decide). A single 9 um finger gave 0.107 V but 22.09 ns, and
loads at L = 0.5 gave 0.020 V and -0.021 V, so the margin needs a stronger
cross load in the two-spot state without a higher v* at ff_hot, which the
loads' size alone cannot give. It stands on the pending list with its best
figure.
