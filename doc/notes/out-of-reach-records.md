# Out-of-reach entry of two-spot after trim

## Failure
In the .ci/run of commit 32e998c, signoff gave the row two_spot_trimmed an
error instead of its figure: "there is no file Two-spot frames after trim
(failure note), Attempts, attempt 1: ...". The run still ended SIGNOFF OPEN,
because the row is on the pending list.

## Cause
The row's out_of_reach list held one sentence for each attempt. signoff
reads each entry as the path of a record file and wants the records of three
different attempts.

## Fix
One record file for each load attempt ("Two-spot after trim, attempt 1" to
"attempt 3" in the records), each with its change to wta_row, its commands
and its figures, written from the failure note on two-spot frames after
trim. In the .ci/run of commit 31f8ce8 the row reads 0.929 and is printed
as unmet and recorded as out of reach.
