# Two-spot trough read high with the 1 ns step

## Failure
The twospot deck gives the losing bright row's trough at ss_cold as 0.745 V
on the schematic array with 47.5 fF on every out. The same deck and netlist
run with a 0.05 ns maximum step over its first two frames gives 0.722 V,
and with 0.1 ns 0.723 V. The architecture lets the deck's step stand only if
the trough agrees within 5 mV, so the margin over V_M (0.678 V) is 0.045 V
and not the 0.067 V the deck prints. The decision time at ff_hot moves much
less, 17.78 ns against 17.95 ns with 0.05 ns, but that is still more than
the 0.05 ns the architecture allows. At tt the deck reads the trough 31 mV
high (1.075 V against 1.044 V) and at ff, 85 C, 1.62 V 7 mV high.

## Cause
The trough is a dip of about 1 ns, about 2.5 ns after release, on an edge
that falls at 0.3 to 0.5 V/ns. With a 1 ns step ngspice places only one or
two points near the bottom, and the truncation-error control does not pull
the step in, because nothing in the circuit is switching then.

## Fix
Every trough figure in the design notes' schematic trials comes from frame 0
of the deck rerun with a 0.1 ns maximum step to 0.56 µs (about 1 minute of
one core), beside the deck's own figure. The decks themselves now run
twospot at 0.33 ns and decide at 0.25 ns, which `make step-check` holds
within 5 mV and 0.05 ns of a 50 ps run (failure note on the coarse time
step). Breakpoints every 0.1 to 0.2 ns around each release were tried first
and did not hold the decision, because ngspice restarts with first-order
integration at every breakpoint.
