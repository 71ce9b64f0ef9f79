# Decision time against the hold loop at the fast corners

## Failure
Before the array is drawn the decide bench must stay at 16 ns or less at
every corner and at ff, 85 C, 1.62 V, and the hold loop (clk to preset_b to
out to win falling, hold_ns) must stay at 1 ns or more at ff_hot and at
ff, -40 C, 1.98 V. The first whole circuit gave 18.46 ns at ff_hot (vcm
1.0 V).

## Cause
At ff_hot the winner spends about 3 ns in the common fall, 8 ns in
regeneration from a 5 mV lead and 6 ns slewing from v* (1.70 V) down to the
slicer threshold at about 75 mV/ns. The out node carries roughly 270 fF,
most of it the gates of the seven loads that out drives in the other rows,
which we keep. The parts we can take off are the slicer's input (3.4 um2 of
gate) and the preset's drain. Both also set the hold loop, because a
smaller preset lets out rise more slowly at the start of preset and a
weaker slicer pull-down lets win fall more slowly, while a smaller slicer
input and a stronger pull-down speed the decision.

## Attempts
Each with `signoff sim signoff/dapsel.toml decide --corner ff_hot
--samples 0` and `signoff sim sweeps/crossings.toml decide --corner
ff_cold_highv --samples 0`, worst of vcm 1.0 and 1.29 V, with the trim sinks
off during preset and the 12-unit DAC diode.

| Step | Slicer pull-up, pull-down | Preset W | Decision at ff_hot | Hold at ff_hot | Hold at ff_cold_highv |
|---|---|---|---|---|---|
| 0 | pfet W = 5, L = 0.35; nfet W = 0.42, L = 4 | 4 | 17.84 ns | 1.32 ns | not run |
| 1 | pfet W = 0.5, L = 0.15; nfet_lvt W = 0.42, L = 1 | 4 | 16.55 ns | 0.59 ns | not run |
| 2 | pfet W = 0.42, L = 0.15; nfet_lvt W = 0.42, L = 2 | 2 | 16.08 ns | 1.00 ns | 0.91 ns |
| 3 | pfet W = 0.42, L = 0.15; nfet_lvt W = 0.42, L = 2 | 1.5 | 15.93 ns | 1.24 ns | 1.09 ns |
| 4 | pfet W = 0.42, L = 0.18; nfet_lvt W = 0.42, L = 3 | 2 | 16.65 ns | 1.09 ns | 1.00 ns |
| 5 | pfet W = 0.42, L = 0.18; nfet_lvt W = 0.42, L = 3.5 | 2 | 16.57 ns | 1.17 ns | 1.04 ns |

Step 3 meets both, but a transient at ss_cold showed out 67 to 74 mV under
vdd at the end of preset, over the 50 mV that keeps every row starting
level, so it was not kept. Step 5 is the design. Its preset leaves out 49 to
53 mV under vdd at ss_cold (1.1 us transient of the decide deck, vcm 1.0 V,
the leading row lowest), which is already at that budget.

After the trim sinks went back to running through the whole frame (see the
note on switching them off during preset), the preset PMOS returned to
W = 4, because with the sinks on it carries about 25 uA during preset and
W = 2 would leave out more than 50 mV under vdd at ss_cold. The drawn array
was laid out for W = 4 as well. One more step was run on the extracted
array with `signoff sim signoff/dapsel.toml decide twospot slicer --corner
ss_cold,ff_hot --samples 0`:

| Step | Slicer pull-up, pull-down | Preset W | Decision at ff_hot | Hold at ff_hot | V_M at ss_cold | Two-spot trough at ss_cold |
|---|---|---|---|---|---|---|
| 6 | as 5 | 4 | 19.19 ns | 0.75 ns | 0.675 V | 0.679 V |
| 7 | as 5, pull-down L = 5 | 4 | 19.28 ns | 0.93 ns | 0.686 V | 0.678 V |

Step 7 buys 0.18 ns of hold but puts V_M above the two-spot trough at
ss_cold, so step 6 is the design.

## Status
Open, on the pending list. On the extracted array the decision time at
ff_hot is 19.19 ns against the specification's 20 ns, and the hold loop is
0.75 ns at ff_hot against the 1 ns budget. The next step needs more current
in the decision half or less out capacitance than the preset and the slicer
can give, which brings back the switched trim sinks with units that do not
follow vbdac.
