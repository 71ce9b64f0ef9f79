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
The extracted DAC lists its devices in another order than the schematic, so
every sample draws other unit mismatch. Code 16 to 15 is the major carry,
where all 31 units change sides, and its spread is the largest of the 31
steps: the DAC's own row gives up to 0.22 of the mean step on five samples at
each corner (signoff/trim_dac.toml). With a step sigma of about 0.2 of the
nominal 0.95 mV, the floor at 0.75 mV sits only about one sigma below it,
so some of fifteen draws land under it whichever order the devices take.

## Fix
None yet. Holding every draw inside the band needs a step sigma of about a
third of today's, which is about nine times the unit area (W = 3, L = 12 at
the same current) and as much more gate on vbdac, whose kick at release
the design notes already budget. The row stands on the pending list
(margin_trim_step).
