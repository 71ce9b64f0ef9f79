# Coarse time step in the frame benches

## Failure
With a 5 ns maximum step the frame decks recorded the decision at points 2 to
4 ns apart, so decision_ns moved by a nanosecond between runs that differed
only in a device size.

## Cause
ngspice's truncation-error control lets the step grow through the slow part
of the common fall, and the crossing is interpolated across that gap.

## Fix
The frame decks run with a 1 ns maximum step. A 9 us run of the whole
circuit takes about 30 s of one core.

## Failure, 1 ns
A check against a 50 ps maximum step (make step-check, first frame of decide
and twospot at ss_cold and ff_hot, commit 71afa79) found the 1 ns step still
too coarse: the decision at ss_cold read 10.585 ns against 10.768 ns, and the
losing bright row's trough at ss_cold 0.746 V against 0.725 V, 21 mV high.

## Cause
The release edge is interpolated across a step of several hundred ps, and the
split and the trough last only a few ns, so a 1 ns step cuts the trough's
bottom and lets the integration error of the split grow. A grid of forced
time points through each decision did not help, because ngspice restarts
with first-order integration at every breakpoint.

## Fix
decide runs with a 0.25 ns maximum step, which agrees with 50 ps within
0.013 ns at ss_cold and 0.002 ns at ff_hot, and twospot with 0.33 ns, whose
trough agrees within 2.8 mV at ss_cold and 0.7 mV at ff_hot (signoff sim of
sweeps/step.toml at commit 71afa79 with --at max_step=2.5e-10,3.3e-10).
0.33 ns missed the decision at ff_hot by 0.05 ns, and 0.5 ns missed the
trough at ss_cold by 6.5 mV. staircase, lead and power keep 1 ns, since they
judge which row wins and an average.
