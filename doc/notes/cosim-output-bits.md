# d_cosim outputs above bit 30

## Failure
The sequencer's d_cosim wrapper has one 51-bit output vector. Built with
`ngspice vlnggen`, every output bit above 30 came out wrong in a test module,
so trim codes of the upper rows and the status bits could not be trusted.

## Cause
ngspice's verilator_shim.cpp tests output bits with `1 << n` on an int, which
overflows past bit 30.

## Fix
`make cosim` builds from a copy of the shim with 64-bit shifts, placed where
vlnggen looks first, and fails if an int shift is left. tests/test_cosim.py
checks the row order, bit order and the cal and preset_b bits on the built
library, and the calibrate post script replays the round rule against the
trim pins after every round.
