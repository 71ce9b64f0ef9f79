# Real-number model

dapsel_model (rtl/dapsel_model.sv) stands in for dapsel_core wherever ngspice
would be too slow: the sequencer's self-checking bench and the records of
thousands of calibrations. It has the core's ports, with the inputs as reals.
At every release of preset_b it adds each row's offset and trim to the row's
input, names the highest row, and raises that row's win after a decision
time. Every parameter is taken from the trim bench's own figures in the same
run, so each corner and mismatch sample gets its own model.

## Equations

Row i's level in a frame, with v_i its input (vcal while cal is high) and c_i
its code, is

    level_i = v_i + offset_i + (c_i - 16) step_i

The highest level wins. The lead is the gap between the two highest levels,
and the winner's win rises after

    t_d = fall + tau ln(swing / (gain max(lead, noise)))

which is never taken below fall. With a lead inside the noise, the winner is
drawn from a seeded generator among the rows whose level lies within the
noise of the highest. win falls hold_ns after preset_b falls, so the
sequencer never samples a win that changes in the same time step as its
clock edge. A decision still pending at the next preset is dropped, and that
frame has no winner.

For example, with fall = 4 ns, tau = 3 ns, swing = 800 mV, gain = 100 and a
noise of 0.15 mV, a 1 mV lead decides in 4 + 3 ln 8 = 10.24 ns and a 0.05 mV
lead in 4 + 3 ln(800/15) = 15.93 ns (tests/test_model.py checks both in
Icarus).

A bench can clear the model's draw bit. The highest row then wins even
inside the noise, which is what the noiseless transient of the trim bench
does, and the decision time is unchanged.

## Parameters

The parameter file has one `name value` line for each entry below. The
model stops with $fatal on a missing file, an unreadable line, an unknown
name, a name given twice or a missing one, and on a time, swing, gain or
noise that is not positive.

| Name | Unit | Meaning | Taken from |
|---|---|---|---|
| offset_rowN_mv | mV | Added to row N's input, positive helps the row | The untrimmed least winning leads offset_rowN_mv of the trim bench, solved as below |
| step_rowN_mv | mV | Row N's trim step | lsb_mv, row 0's step from code 16 to 15, for every row |
| fall_ns | ns | Common fall from release to the losers' trough | The regeneration frame |
| tau_ns | ns | Regeneration time constant | The exponential fit of the split from the trough in the regeneration frame |
| swing_mv | mV | Split at the decision | The split (mean of the losers' outs less the winner's out) when the winner's win crosses vdd/2 in the regeneration frame |
| gain | | Split at the trough per mV of lead | Set so that the model gives the regeneration frame's own decision time at the frame's own lead |
| noise_mv | mV | Input-referred noise | noise_block_uv, the block's own .noise estimate |
| hold_ns | ns | win fall after preset_b | 0.62 ns, the lower of the decide bench's hold figures (ff, -40 C, 1.98 V, from `make crossings`) |

The trim bench measures each row's least winning lead over seven equal
inputs, L_i = h_i - min over j != i of h_j, where h_i is row i's handicap. The
row with the lowest L is the favourite f. Every other row is measured against
f, and f against the runner-up, so the leads fix the ordering, and the eight
equations with a zero mean are solved for h by least squares. The model takes
offset_i = -h_i. On real data the two measures of the gap between f and the
runner-up differ by a bisection step or so, and the solution splits the
difference.

The regeneration frame is row 0 at 1 mV beyond its own least winning lead,
with codes at 16 and a 0.1 ns step. The decision time is the winner's last
upward crossing of vdd/2 after release, as in the frame benches. With the
model's offsets, row 0's lead in that frame is close to 1 mV, and

    gain = swing / (lead exp((t_d - fall) / tau))

The trim bench prints the split at the trough as trough_split_mv for
comparison. In `signoff sim signoff/dapsel.toml trim --corner tt --samples 2
--out build/signoff/model-tt` (extracted array) it was 31.6 and 29.5 mV at
about 1 mV of lead, against gains of 24.5 and 36.4. The gain is the figure
that reproduces the decision time, and the split at the trough is printed
only for comparison.

## Agreement with the transistors

After its own detectability, the trim bench writes the parameter file
(model.txt) into its run folder, compiles benches/model_trim.sv with the
model and the sequencer in Icarus, and runs it. The bench resets the
sequencer, starts a calibration with a start pulse and waits for done. It
then finds each row's least winning lead after trim at 1.0 and 1.29 V by
bisection to 0.05 mV from a bracket of plus or minus 12.8 mV, with the draw
cleared. The model's detectability is its worst lead after trim plus three
times noise_mv, the same definition as the transistors'. model_error_mv is
the absolute difference of the two, and the specification holds it to 1 mV
at every corner and sample.

| Corner | Sample | Transistors, mV | Model, mV | model_error_mv | Rounds, transistors and model |
|---|---|---|---|---|---|
| tt | 1 | 1.284 | 1.384 | 0.100 | 46, 49 |
| tt | 2 | 1.801 | 1.301 | 0.500 | 21, 26 |
| tt | 3 | 1.416 | 1.591 | 0.175 | 18, 19 |
| tt | 4 | 1.670 | 1.620 | 0.050 | 21, 22 |
| tt | 5 | 1.225 | 1.400 | 0.175 | 30, 30 |
| ss_cold | 1 | 1.689 | 1.064 | 0.625 | 47, 48 |
| ss_cold | 2 | 1.616 | 1.291 | 0.325 | 20, 22 |
| ss_cold | 3 | 1.124 | 1.224 | 0.100 | 20, 21 |
| ss_cold | 4 | 1.516 | 1.291 | 0.225 | 21, 23 |
| ss_cold | 5 | 1.169 | 1.294 | 0.125 | 30, 28 |
| ff_hot | 1 | 1.578 | 1.428 | 0.150 | 45, 46 |
| ff_hot | 2 | 1.819 | 1.394 | 0.425 | 23, 31 |
| ff_hot | 3 | 1.472 | 1.772 | 0.300 | 18, 18 |
| ff_hot | 4 | 1.646 | 1.871 | 0.225 | 22, 21 |
| ff_hot | 5 | 1.441 | 1.691 | 0.250 | 30, 30 |

The figures are the trim bench's in the .ci/run of commit 32e998c, on the
extracted array, five mismatch samples at each corner; the errors run from
0.05 to 0.625 mV, the largest at ss_cold sample 1. The same run's trim bench
with nominal devices at tt gave 0.545 mV for the transistors and 0.595 mV
for the model (error 0.05 mV). Before that, the same
model was replayed in Python without the draw on the trim figures of the
.ci/run of commit 2449d0a (15 runs, three corners), which gave errors from
0.03 to 0.73 mV, the largest at ss_cold sample 2. On that sample the draw
changed the model's search (22 rounds, against 25 without the draw, and three
codes one higher), and the error came to 0.33 mV instead of 0.73 mV.

Most of the error is the trim step. Row 0's step from 16 to 15 serves every
row, but that step is the DAC's major carry and carries the units' mismatch,
so another row's step can differ by a few tenths of a mV, as lsb_mv does
from sample to sample (0.85 to 1.00 mV at tt in the .ci/run of commit
32e998c). The model then
trims that row to a different place than the transistors do. In tt sample 2
the transistors left one row needing 1.35 mV, where the model's worst row
needed 0.85 mV.

## What the model leaves out

- Each row's own trim step and the DAC's uneven steps. Every row takes row
  0's step from 16 to 15.
- The common mode. The transistors' leads after trim move by up to 0.15 mV
  between 1.0 and 1.29 V, while the model's are the same at both levels.
- Noise as a probability. A lead inside the noise draws a winner, and a lead
  outside it always wins.
- Input settling through the source impedance and the input switches, the
  preset itself, supply and power.
- Frames with two winners. The model never names more than one, so the
  sequencer's bench drives win itself for those cases.
- The two-spot state. The model's offsets and trim step are those of seven
  equal inputs. With two bright rows the trim weighs about 0.7 of its step
  (tt sample 2 of a trim run at commit 12b6271), and each bright row sees
  the threshold error of one load rather than the mean of seven, which can
  move a neighbouring pair by several mV (failure note on two-spot frames
  after trim). The trim bench measures the two-spot split on the
  transistors; the model has no figure for it.

## Calibration records

`make calibrations` runs thousands of model calibrations a corner and writes
doc/records/calibrations.txt. It reads offset_sigma_mv, lsb_mv and
noise_block_uv of every sample from a signoff run's trim folder
(TRIM_RUN, by default build/signoff/dapsel/spec/trim, and TRIM_RUN_NAME for
the record's header). A missing folder, corner or figure fails the target.
One Icarus run a corner (benches/model_calibrations.sv) runs the sequencer
around the model with offsets drawn normal from a fixed seed, 5000 times at
each of two settings:

- rms: the RMS of the samples' offset_sigma_mv with their mean lsb_mv,
- worst: the sigma and step of the sample with the largest sigma over step.

offset_sigma_mv is the spread of the untrimmed leads, which we take as the
spread of the offsets. The timing parameters play no part in rounds and are
placeholders that keep every decision within a few ns.

From the figures of the .ci/run of commit eaa5ae9 (calibration record):

| Corner | Setting | Sigma, mV | Step, mV | Sigma over step | Above 55 rounds | Above 64 rounds | Code below 3 |
|---|---|---|---|---|---|---|---|
| tt | rms | 1.883 | 1.140 | 1.65 | 0 | 0 | 0 |
| tt | worst | 2.154 | 1.250 | 1.72 | 0.06 % | 0 | 0 |
| ss_cold | rms | 1.505 | 1.050 | 1.43 | 0 | 0 | 0 |
| ss_cold | worst | 1.413 | 0.850 | 1.66 | 0.02 % | 0 | 0 |
| ff_hot | rms | 2.198 | 1.090 | 2.02 | 0.42 % | 0.02 % | 0 |
| ff_hot | worst | 2.506 | 1.100 | 2.28 | 1.3 % | 0.10 % | 0.10 % |

At the rms settings the search almost never passes 55 rounds. At the worst
sample's ratio (2.28 at ff_hot, against the 2.0 target) about one
calibration in a thousand hits the cap. This is the open margin on the
offset over the step.

## The model's fault

The project row trim_step_nominal holds the trim bench's lsb_mv between 0.75
and 1.3 mV at tt with nominal devices. Below 0.75 mV the search runs past
its round budget, and above 1.3 mV the residual after trim, about 1.5 steps,
eats the detectability margin. The row is one trim run, so the fault aimed
at it reruns about 3 CPU minutes.

The fault (tests/faults/dac_diode_half.patch) draws the DAC diode in the
bias mirror with half its units (eight of sixteen when these figures were
taken, seven of fourteen now). The same 5 uA then sets twice the unit current. With nominal devices at tt, lsb_mv was 1.000 mV on
the design (`signoff sim signoff/dapsel.toml trim --corner tt --samples 0
--out build/signoff/model-nominal`) and 1.900 mV with the patch applied to a
copy (the same command in that copy, after `make sch`). With nominal devices
the step was 0.85 mV at ss_cold and 1.10 mV at ff_hot (the nominal runs
inside model-ss_cold and model-ff_hot).
