# Model parameter file with a name given twice

## Failure
dapsel_model accepted a parameter file in which offset_row0_mv appeared
twice and offset_row1_mv not at all. Row 1 then ran with a zero offset and
no error, because the loader only counted the lines.

## Cause
The count of 22 values was the only completeness check, so a duplicate made
up for a missing name.

## Fix
Every name maps to its own slot, a name given twice or a slot left empty
stops the model with $fatal, and the name must match its row exactly
(offset_row3x_mv is refused). tests/test_model.py runs the model in Icarus on
a file with a duplicate, a missing name and a garbled value, and each must
fail.
