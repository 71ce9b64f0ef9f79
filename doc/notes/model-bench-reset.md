# Model bench without a reset

## Failure
The first run of the model's trim bench printed `model_rounds X`.

## Cause
rst_n started low and rose before the first rising clk edge. The
sequencer's reset is asynchronous on the falling edge of rst_n, and a
variable that starts at 0 has no falling edge, so its registers stayed
unknown.

## Fix
The model benches start rst_n high, pull it low at 10 ns and release it at
0.75 us. The Python reader refuses any line it cannot parse, which is how the
unknown value showed up instead of passing.
