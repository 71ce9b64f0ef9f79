# Two-spot after trim, attempt 6: the loads' mismatch in the two-spot state

Record of the third of three further attempts on the row two_spot_trimmed
that the failure note "Two-spot frames after trim" sums up. The note's
measurements found that the part of a neighbouring pair's offset that only
the two-spot state has comes from the low-VT PMOS loads: each bright row is
held there by one load, whose threshold error (6.3 mV for a 3 um2
pfet_01v8_lvt) the trim at seven equal inputs cannot see alone. This attempt
went at that cause without adding capacitance on the outs, where the
decision time at ff_hot has 0.2 ns in hand: regular-VT loads, whose
mismatch coefficient is 5.9 in place of 10.9 mV um, at three sizes, and a
shorter input device, whose larger transconductance lowers the share of a
load's error that reaches the input. All four were withdrawn.

## Change

Each in a copy of commit beeed99 (1e22d16 for 6d, which differs only in
documents), in cells/wta_row.sch only, run on the schematic netlists (the
drawn array keeps its low-VT loads and its input device, so these runs
compare with the same runs of the design before):

| Variant | Loads (seven a row) | Input device |
|---|---|---|
| 6a | pfet_01v8, W 7.5, L 0.4 (as drawn, regular VT) | W 14, L 1, nf 2 |
| 6b | pfet_01v8, W 12, L 0.25 (3 um2, W/L 48) | W 14, L 1, nf 2 |
| 6c | pfet_01v8, W 15, L 0.4 (6 um2, W/L 37.5) | W 14, L 1, nf 2 |
| 6d | pfet_01v8_lvt, W 7.5, L 0.4 (as drawn) | W 14, L 0.5, nf 2 |

## Runs

    signoff sim signoff/dapsel.toml decide --corner ff_hot --samples 0 --schematic
    signoff sim signoff/dapsel.toml twospot --corner ss_cold --samples 0 --schematic
    signoff sim sweeps/crossings.toml twospot --corner ff_hot_lowv --samples 0 --schematic

and for 6d, on the netlists and mismatch draw of tt sample 4 of a schematic
trim run, each row's untrimmed lead at 1.15 V and each neighbouring pair's
least two-spot split with every code at 16, searched with the trim bench's
session as in the failure note; the same on the design before.

## Figures (schematic netlists, nominal devices unless said)

| Figure | Design before | 6a | 6b | 6c | 6d |
|---|---|---|---|---|---|
| Decision time, 5 mV lead, ff_hot, vcm 1.0 V | 14.97 ns | 5.02 ns, two winners | 8.50 ns | 7.73 ns | 14.12 ns |
| Lowest loser out, ff_hot decide (V_M 1.12 V) | 1.74 V | 1.11 V | 1.27 V | 1.16 V | 1.74 V |
| two_spot, ss_cold | 1 | 0 | 0 | 0 | 1 |
| Trough above V_M, ss_cold | 0.064 V | -0.423 V | -0.321 V | -0.375 V | 0.070 V |
| two_spot, ff, 85 C, 1.62 V | 1 | 0 | 0 | 0 | 1 |
| Trough above V_M, ff, 85 C, 1.62 V | 0.127 V | -0.461 V | -0.195 V | -0.355 V | 0.123 V |

Regular-VT loads are too weak cold or at the low supply: at ss_cold and at
ff, 85 C, 1.62 V both bright rows fell to the winner's level (two
winners), and at ff_hot the losers sat 0.01 V below V_M (6a, two
winners) or only 0.04 to 0.15 V above it (6c, 6b). The low VT is what holds
v* and the trough there (wta_row's note on the loads), and making a
regular-VT load as strong would take several times its gate area on every
other row's out.

The shorter input device cost nothing on these rows, so 6d was taken
further. On tt sample 4 (schematic netlists, every code at 16), the part of
each neighbouring pair's offset that only the two-spot state has (its least
split less the difference of the two rows' untrimmed leads at 1.15 V):

| Pair | Design before | 6d |
|---|---|---|
| row 0 above row 1 | -0.29 mV | -0.25 mV |
| row 1 above row 2 | 1.15 mV | 1.40 mV |
| row 2 above row 3 | 1.89 mV | 1.51 mV |
| row 3 above row 4 | -5.99 mV | -4.96 mV |
| row 4 above row 5 | -0.17 mV | 0.04 mV |
| row 5 above row 6 | 0.86 mV | 0.78 mV |
| row 6 above row 7 | -5.84 mV | -3.94 mV |

The untrimmed leads spread from -3.45 to 7.00 mV before and from -1.70 to
5.95 mV with 6d. The largest two-spot-only offsets fell by 17 to 33 %,
where the 3 mV split needs them about three times smaller, and the higher
transconductance would also shrink the trim step, which is 0.90 mV with
nominal devices against its 0.75 mV floor. A trim run of 6d was started and
stopped when these figures showed that it could not meet the row.
