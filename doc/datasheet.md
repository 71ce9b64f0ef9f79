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
what was simulated. "Extracted cells" means that wta_array, the eight trim
DACs and the eight slicers are the capacitance extractions of their drawn
layouts, while bias_mirror and cal_switch are their schematics and
dapsel_core carries estimated wiring for them and for the wire between the
drawn cells. Note that signoff itself prints every one of these rows as "on
the schematic", because two analog blocks are still schematics, so the
column is read from the run's own netlists instead. The sequencer bench, the
reset test and the flow have no process corner, so their figure stands in
the tt column; the flow's slacks are the worst over its slow and fast
libraries. Every row of
the specification was measured in this run.

<!-- BEGIN generated results: written by dapsel/datasheet.py (make datasheet), edits here are lost -->
Worst value at each corner from signoff run signoff/dapsel.toml at commit 3db7012 (verdict SIGNOFF OPEN).

| Row | Limit | Unit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|---|
| Staircase of 10 mV, share of correct frames (typical) | at least 1 |  | 1 |  |  | met | extracted cells |
| Staircase of 10 mV, share of correct frames | at least 1 |  | 1 | 1 | 1 | met | extracted cells |
| One input 1 mV ahead, share of correct frames | at least 1 |  | 1 | 1 | 1 | met | extracted cells |
| One input 1 mV ahead, decision time | at most 100 | ns | 18.72 | 13.77 | 32.86 | met | extracted cells |
| Calibration rounds, sequencer in the loop | at most 64 |  | 33 | 30 | 39 | met | extracted cells |
| Lowest code left | at least 1 |  | 8 | 9 | 8 | met | extracted cells |
| Highest code left | at most 30 |  | 15 | 15 | 15 | met | extracted cells |
| Detectability after trim | at most 3 | mV | 1.8 | 1.857 | 1.91 | met | extracted cells |
| Detectability after trim, stretch | at most 1.5 | mV | 1.8 | 1.857 | 1.91 | missed (stretch) | extracted cells |
| Model detectability against the transistors | at most 1 | mV | 0.55 | 0.65 | 0.575 | met | model against the extracted cells |
| Decision time, 5 mV lead | at most 20 | ns | 11.75 | 9.321 | 17.55 | met | extracted cells |
| Decision time, 5 mV lead, stretch | at most 10 | ns | 11.75 | 9.321 | 17.55 | missed (stretch) | extracted cells |
| Power with the reference current, 1 MHz | at most 0.4 | mW | 0.3393 |  |  | met | extracted cells |
| Sequencer bench, failed checks | at most 0 |  | 0 |  |  | met | RTL and model, Icarus |
| Reset test, unknown outputs | at most 0 |  | 0 |  |  | met | RTL, Icarus |
| Flow violations | at most 0 |  | 0 |  |  | met | gate netlist, OpenROAD flow (slow and fast) |
| Flow setup slack | at least 0 | ns | 97.32 |  |  | met | gate netlist, OpenROAD flow (slow and fast) |
| Flow hold slack | at least 0 | ns | 0.15 |  |  | met | gate netlist, OpenROAD flow (slow and fast) |
| Two-spot, nominal devices | at least 1 |  | 1 | 1 | 1 | met | extracted cells |
| Two-spot trough above V_M, nominal devices, 1.62 to 1.98 V | at least 0.1 | V | 0.0902 | 0.05483 | 0.1155 | missed, pending | extracted cells |
| Slicer threshold inside the window, nominal devices | at least 0 | V | 0.2858 | 0.1017 | 0.4712 | met | extracted cells |
| Two-spot, untrimmed mismatch | at least 1 |  | 0.7778 |  |  | missed, pending | extracted cells |
| Two-spot after trim | at least 1 |  | 0.929 | 0.929 | 0.929 | missed, pending | extracted cells |
| Two-spot split after trim, least split that the brighter needs | at most 3 | mV | 3.4 | 3.05 | 4.6 | missed, pending | extracted cells |
| Trim step, nominal devices | at least 0.75, at most 1.3 | mV | 1 |  |  | met | extracted cells |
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

**tt** (extracted cells, signoff run signoff/dapsel.toml at commit 3db7012)

| Row | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|
| 0 | -0.65 / 0.12 / -0.28 | 4.15 / 0.62 / 0.93 | 5.05 / 0.82 / 0.93 | 3.35 / 0.65 / 0.65 | 3.65 / -0.50 / -0.30 |
| 1 | 4.35 / -0.03 / 0.17 | 0.00 / -0.33 / -0.38 | 5.05 / 0.93 / 0.93 | 1.85 / 0.70 / 0.60 | -1.20 / 1.10 / 0.70 |
| 2 | 0.55 / 0.30 / 0.20 | 1.75 / 0.40 / 0.50 | 4.75 / 0.42 / 0.33 | 6.75 / 0.82 / 1.07 | 3.60 / 0.45 / 0.40 |
| 3 | 2.75 / 0.82 / 0.78 | 4.90 / 0.65 / 0.90 | -2.90 / 0.82 / 0.33 | 2.75 / 1.00 / 0.95 | 1.60 / 1.20 / 1.00 |
| 4 | 5.80 / 0.96 / 1.26 | 0.70 / 0.61 / 0.66 | 4.30 / -0.28 / -0.12 | 3.20 / -0.09 / 0.06 | 5.00 / 1.02 / 1.07 |
| 5 | 4.50 / 0.65 / 0.95 | 2.20 / 0.51 / 0.61 | 2.90 / 0.93 / 0.78 | 3.35 / 0.15 / 0.20 | 1.80 / 0.78 / 0.57 |
| 6 | 1.95 / 1.02 / 1.07 | 0.10 / 0.71 / 0.71 | 4.40 / 0.57 / 0.57 | -1.45 / 0.28 / -0.03 | 4.10 / 1.10 / 1.00 |
| 7 | 5.25 / 0.85 / 0.85 | 4.95 / 0.76 / 1.06 | 3.35 / 0.38 / 0.28 | 1.60 / 1.10 / 1.10 | 1.40 / 0.97 / 0.68 |

**ss_cold** (extracted cells, signoff run signoff/dapsel.toml at commit 3db7012)

| Row | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|
| 0 | -0.20 / 0.68 / 0.42 | 3.80 / 0.15 / 0.40 | 3.80 / 0.50 / 0.70 | 2.70 / 0.30 / 0.40 | 2.85 / 0.25 / 0.25 |
| 1 | 3.15 / 1.32 / 1.18 | -0.95 / 0.65 / 0.45 | 3.95 / 0.80 / 0.75 | 1.40 / 0.80 / 0.85 | -0.90 / 1.45 / 1.20 |
| 2 | 0.15 / 1.05 / 0.85 | 2.10 / 0.15 / 0.20 | 3.80 / 0.55 / 0.55 | 4.95 / 0.70 / 1.05 | 2.95 / 0.55 / 0.50 |
| 3 | 2.25 / -0.35 / -0.40 | 3.60 / 0.40 / 0.70 | -2.40 / 0.95 / 0.50 | 2.00 / 0.75 / 0.70 | 1.25 / 0.45 / 0.35 |
| 4 | 4.00 / 0.26 / 0.51 | 1.80 / -0.12 / -0.28 | 3.20 / -0.28 / -0.17 | 2.30 / 0.17 / 0.28 | 4.10 / 1.20 / 1.35 |
| 5 | 3.60 / 0.42 / 0.72 | 1.75 / 0.70 / 0.75 | 2.35 / 0.65 / 0.65 | 2.25 / 0.95 / 1.05 | 1.25 / -0.15 / -0.25 |
| 6 | 1.10 / 0.90 / 0.80 | 1.35 / 0.53 / 0.47 | 3.30 / 0.40 / 0.40 | -1.15 / 0.23 / 0.07 | 3.60 / 0.30 / 0.40 |
| 7 | 4.00 / 0.93 / 1.07 | 4.75 / 0.50 / 0.80 | 2.65 / 0.45 / 0.40 | 1.25 / -0.15 / 0.05 | 1.00 / 0.80 / 0.65 |

**ff_hot** (extracted cells, signoff run signoff/dapsel.toml at commit 3db7012)

| Row | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|
| 0 | -1.10 / 0.38 / 0.28 | 4.80 / 0.60 / 0.80 | 6.30 / 0.85 / 0.95 | 4.05 / 0.65 / 0.70 | 4.30 / -0.07 / -0.03 |
| 1 | 5.55 / 0.88 / 0.97 | 0.85 / 0.00 / -0.10 | 6.25 / 0.85 / 0.85 | 2.30 / 0.60 / 0.65 | -1.45 / 1.48 / 1.18 |
| 2 | 1.00 / -0.12 / -0.28 | 2.45 / 0.05 / 0.15 | 5.70 / -0.45 / -0.40 | 8.50 / 0.97 / 1.23 | 4.10 / 0.10 / 0.05 |
| 3 | 3.30 / 1.02 / 1.12 | 6.10 / 0.80 / 0.95 | -3.45 / 0.70 / 0.45 | 3.60 / 0.20 / 0.30 | 1.85 / 0.80 / 0.70 |
| 4 | 7.60 / 1.12 / 1.23 | 0.90 / 1.02 / 1.02 | 5.30 / 0.88 / 0.93 | 3.95 / 0.47 / 0.57 | 5.80 / 1.00 / 1.00 |
| 5 | 5.35 / 0.12 / 0.33 | 2.85 / 0.20 / 0.25 | 3.50 / 0.80 / 0.70 | 4.35 / 0.70 / 0.80 | 2.25 / 0.50 / 0.35 |
| 6 | 2.75 / 0.12 / 0.23 | -1.00 / 0.75 / 0.75 | 5.50 / 0.53 / 0.53 | -1.70 / -0.23 / -0.33 | 4.45 / 0.75 / 0.70 |
| 7 | 6.45 / 0.53 / 0.68 | 5.45 / 0.65 / 0.90 | 3.90 / 0.70 / 0.70 | 1.85 / 1.20 / 1.20 | 1.70 / 0.35 / 0.15 |
<!-- END generated offsets -->

The trim bench also gives the figures that set calibration. Their meaning is
given in the trim bench notes (Trim bench, Figures).

<!-- BEGIN generated trim: written by dapsel/datasheet.py (make datasheet), edits here are lost -->
Range over the samples of every corner, trim bench of signoff run signoff/dapsel.toml at commit 3db7012 (extracted cells).

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Untrimmed offset sigma | mV | 1.984 to 2.646 | 1.653 to 2.091 | 2.271 to 3.225 |
| Largest untrimmed offset | mV | 4.95 to 6.75 | 3.95 to 4.95 | 5.8 to 8.5 |
| Trim step, input-referred | mV | 0.8 to 1.1 | 0.7 to 1 | 0.85 to 1.1 |
| Regeneration time constant | ns | 1.978 to 3.345 | 1.349 to 2.286 | 3.505 to 5.606 |
| Common fall, release to trough | ns | 3.34 to 3.751 | 3.634 to 4.179 | 3.106 to 3.515 |
| Rounds of the search |  | 20 to 38 | 19 to 31 | 23 to 44 |
| Lowest code left |  | 9 to 11 | 9 to 11 | 8 to 10 |
| Highest code left |  | 15 | 15 | 15 |
| Largest lead after trim, 1.0 V | mV | 0.763 to 1.2 | 0.7 to 1.45 | 0.875 to 1.475 |
| Largest lead after trim, 1.29 V | mV | 0.925 to 1.262 | 0.75 to 1.35 | 0.95 to 1.225 |
| Two-spot split after trim, neighbouring pair near 1.3 V | mV | 2.45 to 3.4 | 1.975 to 3.05 | 2.825 to 4.6 |
| Block noise, input-referred (estimate) | uV | 147.9 to 179.2 | 135.5 to 158 | 138.3 to 166.7 |
| Noise with the 10 kOhm sources (estimate) | uV | 199.3 to 238.9 | 187.1 to 215.7 | 184.8 to 222.6 |
| Noise bandwidth | MHz | 53.9 to 75.3 | 64.7 to 83.8 | 38 to 55 |
| Detectability | mV | 1.394 to 1.8 | 1.207 to 1.857 | 1.411 to 1.91 |
<!-- END generated trim -->

## Decision time against lead

A larger lead gives a faster decision, because the regenerative split starts
from a larger difference. The sweep runs the decide bench (one row in turn
ahead of seven inputs at vcm, codes at 16, nominal devices, nine frames) at
each lead, and each point is the slowest of its nine frames.

![Decision time against lead](datasheet_decision.png)

<!-- BEGIN generated decision: written by dapsel/datasheet.py (make datasheet), edits here are lost -->
Decision time in ns from the decide sweep of commit 4ff68d7 (nominal devices, extracted cells).

| Lead (mV) | tt, 1.00 V | tt, 1.29 V | ss_cold, 1.00 V | ss_cold, 1.29 V | ff_hot, 1.00 V | ff_hot, 1.29 V |
|---|---|---|---|---|---|---|
| 1 | 18.87 | 18.09 | 14.05 | 13.31 | 33.06 | 31.84 |
| 2 | 15.52 | 14.79 | 11.82 | 11.17 | 25.12 | 24.18 |
| 5 | 11.75 | 11.12 | 9.321 | 8.792 | 17.55 | 16.84 |
| 10 | 9.359 | 8.85 | 7.732 | 7.289 | 13.32 | 12.71 |
| 20 | 7.343 | 6.885 | 6.388 | 6.005 | 9.925 | 9.424 |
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
> from the trim bench figures of signoff run signoff/dapsel.toml at commit 4dba224.

| Corner | Offsets | Sigma (mV) | Step (mV) | Sigma over step | Calibrations | Median rounds | Most rounds | Above 55 rounds | Above 64 rounds | Code below 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | RMS of the samples | 2.247 | 1.09 | 2.06 | 5000 | 27 | 65 | 0.52 % | 0.04 % | 0.00 % |
| tt | worst sample | 2.731 | 1 | 2.73 | 5000 | 34 | 65 | 5.00 % | 1.70 % | 1.32 % |
| ss_cold | RMS of the samples | 1.788 | 1.02 | 1.75 | 5000 | 23 | 58 | 0.08 % | 0.00 % | 0.00 % |
| ss_cold | worst sample | 2.184 | 0.95 | 2.3 | 5000 | 30 | 65 | 1.00 % | 0.10 % | 0.06 % |
| ff_hot | RMS of the samples | 2.754 | 1.09 | 2.53 | 5000 | 32 | 65 | 3.16 % | 0.90 % | 0.62 % |
| ff_hot | worst sample | 3.307 | 1.05 | 3.15 | 5000 | 39 | 65 | 12.28 % | 4.86 % | 6.14 % |

![Calibration rounds of the model](datasheet_rounds.png)
<!-- END generated calibration -->

## Layout

wta_array is drawn by a Magic Tcl script as ten slices at a 13.55 um pitch,
the eight rows with a dummy slice at each end, and measures 140.1 x 40.4 um.
The out tracks run on metal 1 between grounded shields, and every out net
crosses the same shields and tracks, so the rows see equal capacitance
(40.12 to 40.25 fF extracted). `signoff run signoff/wta_array.toml` at
commit b81c613 ended SIGNOFF PASS with no DRC error (the KLayout deck and
Magic's full rules) and an LVS match of 176 devices. The layout notes
(wta_array layout) give the slice, the tracks and the ports.

trim_dac (24.8 x 13.4 um) holds its 31 units in two facing rows with the
five bit switches between them, so each bit node is short and out carries
1.97 fF of wiring at code 0. The wiring that a code joins to out changes by
0.246 fF at most between neighbouring codes. slicer (5.6 x 3.8 um) puts
1.00 fF of wiring on out. Both end SIGNOFF PASS in their own configurations
(`signoff run` at commit 3db7012), and the layout notes describe them.

![wta_array as drawn](wta_array.png)

![trim_dac as drawn](trim_dac.png)

![slicer as drawn](slicer.png)

The pictures come from `make layout-png`, which renders the GDS of
`make layout` with layout/render_png.py. Metal 3 is purple, metal 2 orange,
metal 1 blue, poly red, diffusion green and the n-well pale green.

## Open items

These are the gaps in the run that the results table comes from. The pending
list in signoff/pending keeps every open row with its reason.

- With nominal devices, the two-spot trough sits only 0.055 V above the
  slicer threshold at ss_cold and 0.090 V at tt with a 1.62 V supply,
  against the project's 0.1 V. No frame is lost.
- With mismatch, the two-spot case loses a frame on two of five untrimmed
  samples (best 0.778), and after trim on one sample at tt, one at ss_cold
  and two at ff_hot (best 0.929). The two-spot split after trim runs from
  1.98 to 4.60 mV over the corners (trim summary above) against the
  project's 3 mV. Both are recorded as out of reach on this array: in the
  two-spot state each bright row is held by the one low-VT load gated by the
  other bright row's out, whose threshold error the trim at seven equal
  inputs cannot see alone. Trim units that follow the row, regular-VT loads
  and a shorter input device were tried (failure note, Two-spot frames after
  trim).
- The decision at ff_hot, 17.55 ns, meets the specification's 20 ns but not
  the project's 16 ns, and the untrimmed offset sigma reaches 3.23 trim
  steps (ff_hot sample 3) against the project's 2.0. The trim step falls to
  0.70 mV on one sample at ss_cold, under the project's 0.75 mV.
- Neither stretch goal (detectability of 1.5 mV, decision time of 10 ns) is
  met at any corner.
- bias_mirror and cal_switch are simulated from their schematics, and the
  wire between the drawn cells is estimated until the core is drawn whole.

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
make datasheet DATASHEET_RUN=path/to/build/signoff/dapsel RUN_NAME="the .ci/run of commit 4dba224"
```
