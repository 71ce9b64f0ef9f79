# dapsel datasheet

dapsel is an eight-input voltage-mode winner-take-all for SKY130 at 1.8 V. It
takes eight analog levels, for example the column sums of a photodiode array
after their column buffers, and once per 1 MHz frame it names the highest of
them on a one-hot digital output. It is the Hopfield-like array of "Low-Offset
Neural Winner-Take-All Network" (V. A. Pedroni, section II): eight amplifying
rows share one tail current through a common source bus, every row carries
seven PMOS loads gated by the other rows' outputs, and a PMOS preset resets the
array in every frame. A 5-bit current trim on every row, set by a calibration
sequencer at start-up, takes out the rows' offsets. Its main figure is the
detectability after trim, the smallest lead of one input over seven equal
inputs that reliably makes it win.

## Block diagram

```
 in[7:0] -> cal_switch x8 - g[7:0] -> wta_array - out[7:0] -+-> slicer x8 -> win[7:0]
   vcal -------'  ^ cal                 ^ vb  ^ preset_b   '-- trim_dac x8 (sink on out[i])
 iref -> bias_mirror - vb, vbdac -------'     |                     ^ trim[39:0]
 clk -> dapsel_sequencer (rst_n, start) -- preset_b, cal, trim -----'   <-- win[7:0]
```

| Block | What it is |
|---|---|
| wta_array | The 8 x 7 array with input NMOS, tails and preset PMOS, drawn in Magic |
| bias_mirror | NMOS mirror that makes vb for the tails and vbdac for the trim units from iref |
| trim_dac | 5-bit binary-weighted NMOS current sink on each row output |
| cal_switch | Transmission gates that tie every input to vcal during calibration |
| slicer | Static CMOS inverter on each row output |
| dapsel_sequencer | Synthesisable SystemVerilog that makes preset_b and runs the trim search |

The analog blocks together are the subcircuit dapsel_core. The sequencer sits
beside it and drives its digital inputs.

## How it is used

Every frame is one period of clk. While clk is high the sequencer holds
preset_b low, which pulls every row output to vdd. The falling edge of clk
releases preset, the row with the highest input wins, and its win output
stays high until the next rising edge, where the sequencer (or the user's
logic) samples it. The inputs must therefore be settled by the falling edge
of clk, and win is valid from the decision time given in the results until
the next rising edge.

At start-up a pulse on start (high across at least one rising edge of clk)
runs one calibration. The sequencer raises cal,
which ties every input to vcal, sets every code to 16 and then lowers the
winning row's code by one in each frame until every row has won once, or for
at most 64 rounds. The codes are kept as the search leaves them, done rises,
and all_won says whether every row won before the cap. A larger code sinks
more current from its row output and favours that row. The search is
described in the sequencer notes (Calibration sequencer, Frames and rounds).

## Pins

| dapsel_core pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in0 to in7 | analog in | Inputs, 1.0 to 1.3 V, tested from a 10 kOhm source |
| vcal | analog in | Calibration level, 1.15 V |
| iref | analog in | Reference current, 10 uA sunk into the mirror's diode |
| preset_b | digital in | Low holds every row output at vdd |
| cal | digital in | High ties every input to vcal and cuts off the input pins |
| trim0 to trim39 | digital in | Row i's code is trim[5i+4:5i], 16 at mid-code |
| win0 to win7 | digital out | One-hot, high for the winner from the decision to the next preset |

| dapsel_sequencer pin | Direction | Meaning |
|---|---|---|
| clk | in | Frame clock, 1 MHz, 50 % duty |
| rst_n | in | Asynchronous reset, active low, returns every code to 16 |
| start | in | A rising edge starts a calibration |
| win[7:0] | in | From dapsel_core |
| preset_b, cal, trim[39:0] | out | To dapsel_core |
| done, all_won, rounds[6:0] | out | Calibration finished, every row won before the cap, rounds used |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Input level | 1.0 to 1.3 V |
| Input source, as tested | 10 kOhm with 50 fF to ground |
| Frame clock | 1 MHz, 50 % duty, 1 ns edges |
| Reference current | 10 uA |
| Calibration level | 1.15 V |

The results below are given at three corners.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

The corner crossings that the ranges allow (fast and hot at low supply, fast
and cold at high supply, passives against transistors) were run outside the
sign-off by `make crossings`, and are kept in doc/records/crossings.txt.

## Results

Each figure below is the worst value of its row at that corner, over both
input levels or all five mismatch samples where the row has them. A row with
a lower and an upper limit gives its range instead. The status
is the one that signoff gave the row in the same run. The netlist column says
what was simulated. "Extracted array" means that wta_array is the capacitance
extraction of its drawn layout, while bias_mirror, trim_dac, cal_switch and
slicer are their schematics with estimated wiring. Note that signoff itself
prints every one of these rows as "on the schematic", because four of the
five analog blocks are still schematics, so the column is read from the
run's own wta_array netlist instead. The sequencer bench, the reset test and
the flow have no process corner, so their figure stands in the tt column; the
flow's slacks are the worst over its slow and fast libraries. Every row of
the specification was measured in this run.

<!-- BEGIN generated results: written by dapsel/datasheet.py (make datasheet), edits here are lost -->
Worst value at each corner from signoff run signoff/dapsel.toml at commit ae2d130 (verdict SIGNOFF OPEN).

| Row | Limit | Unit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|---|
| Staircase of 10 mV, share of correct frames (typical) | at least 1 |  | 1 |  |  | met | extracted array |
| Staircase of 10 mV, share of correct frames | at least 1 |  | 1 | 1 | 1 | met | extracted array |
| One input 1 mV ahead, share of correct frames | at least 1 |  | 1 | 1 | 1 | met | extracted array |
| One input 1 mV ahead, decision time | at most 100 | ns | 21.38 | 16.12 | 37.14 | met | extracted array |
| Calibration rounds, sequencer in the loop | at most 64 |  | 38 | 39 | 45 | met | extracted array |
| Lowest code left | at least 1 |  | 6 | 6 | 5 | met | extracted array |
| Highest code left | at most 30 |  | 15 | 15 | 15 | met | extracted array |
| Detectability after trim | at most 3 | mV | 1.894 | 1.905 | 2.004 | met | extracted array |
| Detectability after trim, stretch | at most 1.5 | mV | 1.894 | 1.905 | 2.004 | missed (stretch) | extracted array |
| Model detectability against the transistors | at most 1 | mV | 0.425 | 0.475 | 0.3 | met | model against the extracted array |
| Decision time, 5 mV lead | at most 20 | ns | 13.24 | 10.58 | 19.8 | met | extracted array |
| Decision time, 5 mV lead, stretch | at most 10 | ns | 13.24 | 10.58 | 19.8 | missed (stretch) | extracted array |
| Power with the reference current, 1 MHz | at most 0.4 | mW | 0.3079 |  |  | met | extracted array |
| Sequencer bench, failed checks | at most 0 |  | 0 |  |  | met | RTL and model, Icarus |
| Reset test, unknown outputs | at most 0 |  | 0 |  |  | met | RTL, Icarus |
| Flow violations | at most 0 |  | 0 |  |  | met | gate netlist, OpenROAD flow (slow and fast) |
| Flow setup slack | at least 0 | ns | 97.32 |  |  | met | gate netlist, OpenROAD flow (slow and fast) |
| Flow hold slack | at least 0 | ns | 0.15 |  |  | met | gate netlist, OpenROAD flow (slow and fast) |
| Two-spot, nominal devices | at least 1 |  | 1 | 1 | 1 | met | extracted array |
| Two-spot trough above V_M, nominal devices | at least 0.1 | V | 0.1631 | 0.06795 | 0.2503 | missed, pending | extracted array |
| Two-spot, untrimmed mismatch | at least 1 |  | 0.8889 |  |  | missed, pending | extracted array |
| Two-spot after trim | at least 1 |  | 0.786 |  |  | missed, pending | extracted array |
| Two-spot split after trim, least split that the brighter needs | at most 3 | mV | 5.45 |  |  | missed, pending | extracted array |
| Trim step, nominal devices | at least 0.75, at most 1.3 | mV | 0.9 |  |  | met | extracted array |
<!-- END generated results -->

The detectability is the largest least winning lead after trim, over all
eight rows and both common modes, plus three times the noise estimate below.
Decision times run from preset release at the array to the winner's slicer
output crossing vdd/2. The two-spot rows put two neighbouring inputs at
1.300 V and 1.297 V with the other six at 1.0 V. The specification does
not name this case. We hold it because a laser spot across two columns
makes it. The two-spot split (trim summary below, every corner) is the
figure to read for it: the least split by which the brighter of two
neighbouring columns near 1.3 V must lead to be named, after trim, worst
over the seven pairs in both orders. Two columns further apart than that are
always told apart on that sample.

## Offsets before and after trim

The offset of a row is its least winning lead, the smallest amount by which
its input must lead seven equal inputs for it to win, found by bisection to
0.05 mV. Before trim it is taken with every code at 16 and the inputs at
1.15 V. After trim it is taken with the codes that the search left, at a
common mode of 1.0 V and of 1.29 V. A negative lead means that the row wins
even slightly behind the others.

![Offsets before and after trim](datasheet_offsets.png)

Each cell gives the offset before trim, then the leads after trim at 1.0 V
and 1.29 V, in mV.

<!-- BEGIN generated offsets: written by dapsel/datasheet.py (make datasheet), edits here are lost -->
Before trim each figure is a least winning lead over seven equal inputs, so it is biased positive by the largest offset of the seven other rows. For normal offsets that bias is about 1.35 sigma on average, the mean of the largest of seven draws.

**tt** (extracted array, signoff run signoff/dapsel.toml at commit ae2d130)

| Row | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|
| 0 | 4.25 / 0.95 / 1.10 | 2.10 / 1.35 / 1.25 | 4.05 / 0.57 / 0.78 | 1.05 / 0.23 / 0.12 | 1.35 / 0.50 / 0.60 |
| 1 | 3.15 / -0.20 / 0.00 | 2.80 / 0.05 / 0.05 | 1.45 / -0.57 / -0.53 | 3.20 / -0.07 / 0.17 | 1.10 / 0.25 / 0.35 |
| 2 | 1.90 / 0.62 / 0.53 | 4.85 / 0.30 / 0.40 | 3.05 / 0.80 / 0.80 | 4.20 / 0.53 / 0.62 | 1.35 / 0.23 / 0.28 |
| 3 | 3.65 / 0.47 / 0.53 | 2.35 / 0.00 / 0.00 | 0.95 / 0.93 / 0.82 | 0.75 / 0.93 / 1.02 | 3.45 / 0.15 / 0.35 |
| 4 | 5.60 / 0.65 / 0.90 | 2.05 / 0.28 / 0.17 | 1.40 / 0.74 / 0.69 | 6.20 / 0.97 / 1.32 | 3.70 / 0.24 / 0.44 |
| 5 | -1.20 / 0.28 / 0.07 | -0.40 / 1.07 / 0.82 | 2.80 / 0.94 / 0.89 | 2.45 / 0.57 / 0.42 | 1.70 / 0.74 / 0.84 |
| 6 | 1.80 / 0.35 / 0.15 | 0.90 / 0.74 / 0.59 | -1.10 / 1.47 / 1.27 | 2.55 / 0.30 / 0.40 | 1.80 / 0.74 / 0.69 |
| 7 | 1.20 / 0.53 / 0.42 | 0.50 / 0.55 / 0.35 | 5.15 / 0.90 / 1.05 | -0.70 / 0.17 / -0.07 | -1.20 / -0.20 / -0.25 |

**ss_cold** (extracted array, signoff run signoff/dapsel.toml at commit ae2d130)

| Row | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|
| 0 | 3.80 / 1.27 / 1.52 | 1.80 / -0.17 / 0.07 | 3.15 / 0.28 / 0.72 | 1.05 / 0.60 / 0.70 | 1.20 / 0.55 / 0.20 |
| 1 | 2.60 / 0.93 / 0.68 | 2.30 / 0.53 / 0.82 | 0.90 / -0.33 / -0.38 | 2.70 / 0.40 / 0.55 | 0.95 / 0.30 / 0.30 |
| 2 | 1.65 / -0.20 / -0.15 | 4.25 / 0.23 / 0.53 | 1.85 / 0.38 / 0.53 | 3.30 / -0.05 / 0.15 | 1.15 / 0.47 / 0.28 |
| 3 | 3.35 / 0.57 / 0.68 | 2.05 / 0.23 / 0.42 | 0.05 / 0.47 / 0.53 | 0.50 / 1.20 / 0.90 | 2.65 / -0.07 / 0.07 |
| 4 | 4.55 / 0.85 / 1.10 | 2.00 / 0.33 / 0.47 | 0.95 / 0.68 / 0.72 | 4.95 / 0.90 / 1.15 | 2.85 / 0.49 / 0.69 |
| 5 | -0.90 / 1.45 / 1.15 | -0.25 / 1.32 / 0.88 | 2.15 / 0.88 / 1.02 | 1.90 / 0.20 / -0.35 | 1.70 / 0.28 / -0.07 |
| 6 | 1.70 / 0.29 / 0.24 | 0.50 / 0.62 / 0.47 | -0.05 / 0.68 / 0.72 | 1.75 / 1.35 / 1.05 | 1.55 / 0.34 / 0.14 |
| 7 | 0.90 / 0.45 / 0.40 | 0.40 / 0.33 / -0.07 | 3.80 / 0.72 / 0.93 | -0.50 / 1.20 / 0.80 | -1.00 / 0.84 / 0.44 |

**ff_hot** (extracted array, signoff run signoff/dapsel.toml at commit ae2d130)

| Row | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|
| 0 | 4.50 / 1.15 / 1.25 | 2.35 / 0.62 / 0.57 | 5.00 / 0.70 / 0.80 | 1.05 / 0.65 / 0.65 | 1.40 / 0.30 / 0.25 |
| 1 | 3.35 / -0.25 / -0.20 | 3.05 / 0.93 / 0.93 | 2.25 / -0.10 / -0.20 | 3.75 / 0.60 / 0.75 | 1.30 / 0.50 / 0.45 |
| 2 | 2.05 / 0.45 / 0.35 | 5.25 / 0.53 / 0.68 | 4.20 / 0.10 / 0.15 | 4.90 / 0.03 / 0.12 | 1.50 / 0.50 / 0.45 |
| 3 | 3.70 / 0.35 / 0.35 | 2.65 / 0.07 / 0.12 | 1.75 / 0.90 / 0.80 | 0.80 / 1.00 / 1.00 | 4.00 / 0.90 / 0.95 |
| 4 | 6.30 / 1.00 / 1.15 | 2.00 / -0.07 / -0.07 | 1.90 / 0.40 / 0.45 | 7.30 / 0.88 / 1.12 | 4.35 / 0.55 / 0.60 |
| 5 | -1.30 / 0.80 / 0.60 | -0.55 / 0.47 / 0.33 | 3.45 / 0.85 / 0.90 | 2.90 / 1.55 / 1.30 | 1.55 / -0.20 / -0.20 |
| 6 | 1.80 / 1.12 / 1.02 | 1.25 / 0.40 / 0.30 | -1.85 / 0.50 / 0.45 | 3.25 / 0.06 / 0.01 | 1.95 / 0.30 / 0.30 |
| 7 | 1.30 / 0.35 / 0.25 | 0.65 / 0.47 / 0.38 | 6.40 / 0.65 / 0.75 | -0.75 / 0.05 / 0.00 | -1.35 / 0.55 / 0.40 |
<!-- END generated offsets -->

The trim bench also gives the figures that set calibration. Their meaning is
given in the trim bench notes (Trim bench, Figures).

<!-- BEGIN generated trim: written by dapsel/datasheet.py (make datasheet), edits here are lost -->
Range over the samples of every corner, trim bench of signoff run signoff/dapsel.toml at commit ae2d130 (extracted array).

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Untrimmed offset sigma | mV | 1.515 to 2.154 | 1.186 to 1.749 | 1.734 to 2.546 |
| Largest untrimmed offset | mV | 3.7 to 6.2 | 2.85 to 4.95 | 4.35 to 7.3 |
| Trim step, input-referred | mV | 1 to 1.3 | 0.85 to 1.25 | 0.95 to 1.2 |
| Regeneration time constant | ns | 2.59 to 3.464 | 1.823 to 2.651 | 4.345 to 5.804 |
| Common fall, release to trough | ns | 4.089 to 4.7 | 4.546 to 5.294 | 3.762 to 4.171 |
| Rounds of the search |  | 24 to 35 | 19 to 34 | 26 to 41 |
| Lowest code left |  | 8 to 12 | 9 to 12 | 7 to 11 |
| Highest code left |  | 15 | 15 | 15 |
| Largest lead after trim, 1.0 V | mV | 0.744 to 1.469 | 0.837 to 1.45 | 0.9 to 1.55 |
| Largest lead after trim, 1.29 V | mV | 0.838 to 1.325 | 0.688 to 1.525 | 0.9 to 1.3 |
| Two-spot split after trim, neighbouring pair near 1.3 V | mV | 1.45 to 5.45 | 1.725 to 5.05 | 2.3 to 6.5 |
| Block noise, input-referred (estimate) | uV | 140.8 to 158 | 123.6 to 139.1 | 134.8 to 151.2 |
| Noise with the 10 kOhm sources (estimate) | uV | 189.6 to 212.1 | 170.6 to 191.5 | 179.5 to 201.8 |
| Noise bandwidth | MHz | 48.5 to 60.3 | 53.7 to 67.3 | 35.5 to 45.2 |
| Detectability | mV | 1.276 to 1.894 | 1.224 to 1.905 | 1.321 to 2.004 |
<!-- END generated trim -->

## Decision time against lead

A larger lead gives a faster decision, because the regenerative split starts
from a larger difference. The sweep runs the decide bench (one row in turn
ahead of seven inputs at vcm, codes at 16, nominal devices, nine frames) at
each lead, and each point is the slowest of its nine frames.

![Decision time against lead](datasheet_decision.png)

<!-- BEGIN generated decision: written by dapsel/datasheet.py (make datasheet), edits here are lost -->
Decision time in ns from the decide sweep of commit ae2d130 (nominal devices, extracted array).

| Lead (mV) | tt, 1.00 V | tt, 1.29 V | ss_cold, 1.00 V | ss_cold, 1.29 V | ff_hot, 1.00 V | ff_hot, 1.29 V |
|---|---|---|---|---|---|---|
| 1 | 21.38 | 20.52 | 16.12 | 15.17 | 37.14 | 35.84 |
| 2 | 17.55 | 16.69 | 13.45 | 12.69 | 28.18 | 27.13 |
| 5 | 13.24 | 12.63 | 10.58 | 10.04 | 19.8 | 18.97 |
| 10 | 10.71 | 10.01 | 8.825 | 8.323 | 15.04 | 14.35 |
| 20 | 8.443 | 7.909 | 7.365 | 6.981 | 11.29 | 10.84 |
<!-- END generated decision -->

We do not draw the model's decision time, fall + tau ln(swing / (gain lead)),
beside the sweep. The trim bench of the run above gives tau and the fall
time, but not the swing or the gain, so the curve could not be placed without fitting it to the
very points that it would be compared with.

## Power

The power row is measured at tt alone, as the average of vdd times the
supply current plus the reference current over six staircase frames at
1 MHz. Most of it is the tail current (30 uA a row), which a switch lets
flow only in the 500 ns after release. The trim sinks add about 40 uA at
mid-code through the whole frame.

## Noise

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the noise of dapsel is an estimate. The trim bench runs .noise
at the balanced point of nominal devices with the codes at 16, refers the
output noise of row 0 against row 1 to the input, and integrates it from
1 kHz to the noise bandwidth of the decision window (noise_bandwidth_mhz).
noise_block_uv is the block's own noise with the source resistors made
noiseless, and it alone enters the detectability. noise_source_uv adds the
10 kOhm sources. Both are in the trim figures above, and both are estimates.

## Calibration records

The real-number model of dapsel_core runs thousands of calibrations at each
corner with the sequencer in the loop, which would take far too long on the
transistors. Row offsets are drawn from a normal distribution whose sigma,
like the trim step, comes from the trim bench at that corner. Two settings
are run. One takes the RMS of the five samples' offset sigma with their mean
step, and the other takes the single sample with the largest sigma over
step. The record counts how often a calibration needs more than 55 rounds
(the design's budget), more than 64 (the cap, where the search stops with
all_won low), or leaves a code below 3. The model and its parameters are
described in the model notes (Real-number model).

<!-- BEGIN generated calibration: written by dapsel/datasheet.py (make datasheet), edits here are lost -->
From doc/records/calibrations.txt (the model), whose header says:

> Generated by make calibrations (dapsel/calibrations.py around benches/model_calibrations.sv in Icarus),
> from the trim bench figures of the .ci/run of commit eaa5ae9 (extracted array, samples 1 to 5).

| Corner | Offsets | Sigma (mV) | Step (mV) | Sigma over step | Calibrations | Median rounds | Most rounds | Above 55 rounds | Above 64 rounds | Code below 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | RMS of the samples | 1.883 | 1.14 | 1.65 | 5000 | 23 | 54 | 0.00 % | 0.00 % | 0.00 % |
| tt | worst sample | 2.154 | 1.25 | 1.72 | 5000 | 23 | 64 | 0.06 % | 0.00 % | 0.00 % |
| ss_cold | RMS of the samples | 1.505 | 1.05 | 1.43 | 5000 | 20 | 51 | 0.00 % | 0.00 % | 0.00 % |
| ss_cold | worst sample | 1.413 | 0.85 | 1.66 | 5000 | 23 | 63 | 0.02 % | 0.00 % | 0.00 % |
| ff_hot | RMS of the samples | 2.198 | 1.09 | 2.02 | 5000 | 27 | 65 | 0.42 % | 0.02 % | 0.00 % |
| ff_hot | worst sample | 2.506 | 1.1 | 2.28 | 5000 | 30 | 65 | 1.28 % | 0.10 % | 0.10 % |

![Calibration rounds of the model](datasheet_rounds.png)
<!-- END generated calibration -->

## Layout

wta_array is drawn by a Magic Tcl script as ten slices at a 13.55 um pitch,
the eight rows with a dummy slice at each end, and measures 140.1 x 40.4 um.
The out tracks run on metal 1 between grounded shields, and every out net
crosses the same shields and tracks, so the rows see equal capacitance
(40.12 to 40.25 fF extracted). `signoff run signoff/wta_array.toml` at
commit b81c613 ended SIGNOFF PASS with no DRC error (the KLayout deck and
Magic's full rules) and an LVS match of 176 devices. The other blocks are
not drawn yet. The layout notes (wta_array layout) give the slice, the
tracks and the ports.

![wta_array as drawn](wta_array.png)

The picture comes from `make layout-png`, which renders the GDS of
`make layout` with layout/render_png.py. Metal 3 is purple, metal 2 orange,
metal 1 blue, poly red, diffusion green and the n-well pale green.

## Open items

These are the gaps in the run that the results table comes from. The pending
list in signoff/pending keeps every open row with its reason.

- With nominal devices, the two-spot trough at ss_cold sits only 0.068 V
  above the slicer threshold against the project's 0.1 V. No frame is lost.
- With mismatch, the two-spot case loses a frame on four of five untrimmed
  samples (best 0.889), and after trim on three samples at tt, one at
  ss_cold and three at ff_hot (best 0.786, at tt and ff_hot on sample 4).
  The two-spot split after trim runs from 1.45 to 6.50 mV over the corners
  (trim summary above) against the project's 3 mV. Both are recorded as
  out of reach on this array: in the two-spot state each bright row is
  held by the one low-VT load gated by the other bright row's out, whose
  threshold error the trim at seven equal inputs cannot see alone. Trim
  units that follow the row, regular-VT loads and a shorter input device
  were tried (failure note, Two-spot frames after trim).
- Neither stretch goal (detectability of 1.5 mV, decision time of 10 ns) is
  met at any corner.
- Only wta_array is drawn. The other analog blocks are simulated from their
  schematics with estimated wiring.

## Making this datasheet

The tables between the generated markers and the three plots are written by
dapsel/datasheet.py, which `make datasheet` runs. It reads the folder of a
sign-off run of signoff/dapsel.toml (DATASHEET_RUN, by default
build/signoff/dapsel as `make signoff` leaves it, named in the text by
RUN_NAME), the decide sweep in build/datasheet/decide, which the target runs
first when it is missing, and the calibration record (CALIBRATIONS). The
script fails when any input is missing or cannot be read. An empty
CALIBRATIONS leaves the calibration section saying that no record was given.
For example

```
make datasheet DATASHEET_RUN=path/to/build/signoff/dapsel RUN_NAME="the .ci/run of commit eaa5ae9"
```
