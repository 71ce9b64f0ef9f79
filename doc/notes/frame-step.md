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
