# Datasheet script and the nominal trim run

## Failure
`make datasheet` on the folder of the .ci/run of commit 32e998c stopped with
"spec/trim/tt names no corner and sample", and no table was written.

## Cause
The project row trim_step_nominal added one trim run with nominal devices at
tt, whose folder is named by the corner alone. dapsel/datasheet.py was
written when every trim run was a mismatch sample (CORNER_sample_N), and it
refused any other folder name.

## Fix
A folder named by a corner alone is taken as a nominal-device run and left
out of the per-sample tables, and any other name still fails. Two tests in
tests/test_datasheet.py hold both cases. The same change names the source of
the rows that do not simulate the array (the sequencer's RTL in Icarus, the
flow's gate netlist), which the results table had labelled "extracted
array".
