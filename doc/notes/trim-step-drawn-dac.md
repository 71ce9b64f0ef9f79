# Trim step under the floor on one sample with the DAC drawn

## Failure
With the trim DACs drawn and extracted, the trim bench gave a step (lsb_mv,
row 0 from code 16 to 15) of 0.70 mV at ss_cold sample 5, 0.80 mV at tt
sample 5 and 0.85 mV at ff_hot sample 5, against the 0.75 to 1.3 mV that
the design notes ask of every corner and sample (`signoff run
signoff/dapsel.toml` at commit 3db7012). With the schematic DACs the same
seeds gave 0.90 to 1.30 mV (commit 4dba224). The nominal steps did not move
(1.00 mV at tt against 0.95 mV).

## Cause
Most of the spread between samples is in the whole DAC's current, not in
the one step. In the DAC's own bench the mean step over five samples at tt
runs from 0.247 to 0.427 uA against 0.351 uA nominal
(`signoff run signoff/trim_dac.toml` at commit 3db7012), while the average
of 31 units of 4 um2 can move only about a per cent. The mean step is set by
vbdac, which bias_mirror derives from iref through devices of 0.25 um2
(the diode Md0 to Md3 and the mirror Ms, W = 0.5, L = 0.5), so their
mismatch scales every unit of a sample together; which of them dominates
was not separated. On top of that, code 16 to 15 is the major carry, where
all 31 units change sides, and the DAC's own row puts its step up to 0.22
off the sample's mean. The extracted DAC lists its devices in another order
than the schematic, so the whole circuit draws other mismatch on the same
seeds, and this time one of fifteen draws lands under the floor.

## Fix
None yet. The cheaper lever is the bias mirror, not the units: larger
devices in the chain from iref to vbdac (Ms with Md0 to Md3, kept in one
geometry so that the ratio holds) narrow the spread of every sample's step.
Narrowing the 16 to 15 spread itself needs larger units, with more gate on
vbdac, whose kick at release the design notes already budget. The row
stands on the pending list (margin_trim_step).
