# Two-spot after trim, attempt 4: replica units beside every fixed unit

Record of the first of three further attempts that the failure note
"Two-spot frames after trim" sums up, at the cause that it first named: a
fixed sink is worth only about 0.41 of its trim-point weight in the
two-spot state, where each bright row carries four times its current. The
plan (dapsel architecture, The trim in the two-spot state) gives the
arithmetic for a unit that follows the row's current. This attempt put a
replica of the row's input device beside every fixed unit of the DAC, on the
same bit node, and halved the fixed unit current, so that about half of
each step would follow the row. It was withdrawn: the replicas' gate area
undid the trim in the two-spot state and slowed the decision.

## Change

Against commit 12b6271:

- cells/bias_mirror.sch: the 1:2 PMOS mirror into the DAC diode made 1:1
  (Mpm1 removed), 2.5 uA into the 16-unit diode, 0.16 uA a fixed unit.
- cells/trim_dac.sch: ports g and vc added; beside each fixed unit Mu_k
  (W 1, L 4 on vbdac) a replica Mr_k of W 0.42, L 6 with its gate on the
  row's input gate g and its source on the common source node vc, drain on
  the same bit node (1, 2, 4, 8 and 16 replicas, 0.18 uA each at the trim
  point); bit 4's switch widened to W 0.84.
- cells/trim_dac.sym and spice/dapsel_core.sp: the two new ports, wired to
  g0 to g7 and vc.

The diff of these files (284 lines, most of them the schematic's device
and label lines, with the two planted-fault patches refreshed to the new
port list) is the uncommitted state that these runs used; the schematic's
comments gave the sizing arithmetic: a fixed sink worth 0.46 of its
trim-point weight in the two-spot state and a replica 1.45, so about 45 %
fixed and 55 % following.

## Runs

    signoff sim signoff/dapsel.toml trim --corner tt --samples 5 -j 5
    signoff sim signoff/dapsel.toml decide --corner ff_hot --samples 0
    signoff sim signoff/dapsel.toml twospot --corner ss_cold --samples 0
    signoff sim sweeps/crossings.toml twospot --corner ff_hot_lowv --samples 0

and the same trim and twospot runs on commit 12b6271 for the design before
(extracted array, schematic DAC and slicer in both). On tt sample 2 the
least split of row 4 above row 5 was searched with `python3 -m
dapsel.twospot_split` on the run's netlists with the codes changed, and
with the fixed units or the replicas deleted from its copy of cells.spice.
A transient of the same deck with a 0.1 ns step (row 4 at 1.300 V, row 5
2.45 mV below, six rows at 1.0 V) saved g4, g5 and vc.

## Figures

| Figure (tt, seeds 1 to 5) | Before (12b6271) | This attempt |
|---|---|---|
| two_spot_trimmed, worst | 0.786 (sample 4) | 0.929 (samples 2 and 4) |
| two_spot_split, per sample | 2.43, 4.20, 4.32, 5.45, 1.45 mV | 2.88, 3.20, 2.03, 3.30, 1.98 mV |
| lsb_mv, nominal devices | 0.90 mV | 0.70 mV (under the 0.75 mV floor) |
| lsb_mv, samples | 1.00 to 1.30 mV | 0.40 to 0.80 mV |
| Detectability | 1.28 to 1.89 mV | 1.35 to 1.92 mV |
| Decision time, 5 mV lead, ff_hot, vcm 1.0 V | 19.80 ns | 20.25 ns (over the 20 ns limit) |
| Two-spot trough above V_M, ss_cold | 0.068 V | 0.141 V |
| Two-spot trough above V_M, ff, 85 C, 1.62 V | 0.138 V | 0.199 V |
| CPU time of one trim run | 390 to 450 s | 620 to 720 s |

Row 4 above row 5 on sample 2 (least split, codes 16 on every other row):

| Netlist | Row 4 at code 16 | Row 4 at code 20 | Weight of one step, two-spot |
|---|---|---|---|
| As drawn | 2.94 mV | 2.12 mV | 0.21 mV |
| Replicas deleted (fixed part alone) | 3.38 mV | 2.06 mV | 0.33 mV |
| Fixed units deleted (replicas alone) | 2.31 mV | 2.62 mV | -0.08 mV |

The replicas weighed less than nothing in the two-spot state. The transient
shows why: at release vc falls from 0.56 V to 0.33 V, and every gate,
behind its 10 kOhm source, is pulled down with it by the replicas' gate
capacitance (31 replicas of 2.5 um2 beside an input device of 14 um2); g4
fell from 1.300 V to 1.17 V against 1.22 V before. The replicas on an
off bit sit in triode with their bit node low, those on an on bit in
saturation, so the pull depends on the code: 2 ns after release g4 - g5 was
2.33 mV with row 4 at code 16 and -0.09 mV at code 20, which takes most of
the four steps back just when the split starts to grow. The same gate load
slowed the common fall and put the decision time at ff_hot over its limit.
