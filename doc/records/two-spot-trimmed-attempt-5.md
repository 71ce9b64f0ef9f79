# Two-spot after trim, attempt 5: one replica, a splitter and a fold

Record of the second of three further attempts on the row two_spot_trimmed
that the failure note "Two-spot frames after trim" sums up. Attempt 4
showed that replicas of the input device on every unit load the row's gate
with a code-dependent capacitance. This attempt kept the following current but
took it from a single replica of the input device, whose gate load is small
and the same at every code, and divided it by the code on nodes away from
the gate. It was withdrawn: the following part arrived late in the frame,
weighed no more than the fixed part in the two-spot state, and made the trim
bench several times slower.

## Change

Against commit 12b6271, cells/trim_dac.sch redrawn (100 devices in place
of 36), with the bias mirror 1:1 (2.5 uA, 0.16 uA a fixed unit) as in attempt 4
and ports vdd, g and vc added (cells/trim_dac.sym, spice/dapsel_core.sp):

- Fixed part as before: 1, 2, 4, 8 and 16 units of W 1, L 4 on vbdac, each
  bit through an NMOS switch to out.
- Mrep, W 2.2, L 1, gate g, source vc: a copy of the row's input device at
  one sixth of its width, about 4 uA at the trim point.
- Splitter: 31 units of W 0.5, L 0.5 with gates on vdd and sources on the
  replica's drain (node sp), 1, 2, 4, 8 and 16 to each bit. An on bit steers
  its units to node q through a PMOS switch (gate on the bit's inverse from
  a two-device inverter), an off bit to vdd through a PMOS dump, so every
  unit conducts at every code.
- Fold: q is a low-VT PMOS diode (W 3, L 0.35) mirrored 1:1 into an NMOS
  diode, whose 1:1 copy (W 1, L 0.7) sinks from out. Eight fixed units on
  vbdac hold 1.3 uA in q through preset (a keep-alive).

Five versions were run before this one, each checked by a probe transient
(0.1 ns step, tt sample 2, row 4 at 1.300 V and row 5 2.45 mV below, six
rows at 1.0 V) and the split search above:

- On bits straight into out through NMOS switches, no fold: the winner
  stopped at 0.85 V, near the splitter's node, the decision at ff_hot took
  23.43 ns and a step weighed 0.19 mV in the two-spot state (3.94 and
  3.19 mV at codes 16 and 20).
- The fold with NMOS switches into q: they could not pass q's level, so no
  following current flowed (3.44 and 2.06 mV).
- PMOS switches, but splitter units of W 1, L 4 (about 1 pF on sp): sp was
  still settling 100 ns after release (3.38 and 2.00 mV).
- Units of W 0.5, L 0.5 without the keep-alive: q and r woke only when the
  frame was deciding, 4 ns after release at tt (3.44 and 2.00 mV).
- With the keep-alive but a PMOS diode of W 1.5, L 0.7 at q: q sat so low
  that the on units had 0.02 V across them (3.81 and 2.06 mV).

Splitter units of W 0.42 and of W 0.5 at L 0.5, each bit drawn as one
multi-finger device (nf 2 to 16), stopped ngspice in the model's parameter
check on the probe's sample (a negative Dsub for the W 0.5 fingers), so
repeated single-finger units were used (failure note on multi-finger
splitter devices).

## Runs

    python3 -m dapsel.twospot_split RUN CODES 4:5     (tt sample 2, row 4 at code 16 and 20)
    signoff sim signoff/dapsel.toml decide --corner ff_hot --samples 0
    signoff sim signoff/dapsel.toml twospot --corner ss_cold --samples 0
    signoff sim sweeps/crossings.toml twospot --corner ff_hot_lowv --samples 0
    signoff sim signoff/dapsel.toml trim --corner tt --samples 5 -j 6   (stopped, see below)

The split runs used the netlists of tt sample 2 of the trim run with this
DAC put in; the trim step was searched the trim bench's way (row 0's lead at
code 15 less its lead at code 16) on the same netlists and on nominal
devices, with the trim bench's session.

## Figures

| Figure | Before (12b6271) | Attempt 4 | This attempt |
|---|---|---|---|
| Row 4 above row 5, sample 2: least split at code 16 / code 20 | 3.56 / 0.81 mV | 2.94 / 2.12 mV | 4.12 / 2.19 mV |
| Weight of one step in the two-spot state, row 4 | 0.69 mV | 0.21 mV | 0.48 mV |
| Trim step (row 0, 16 to 15), sample 2 | 1.00 mV | 0.75 mV | 1.20 mV |
| Trim step, nominal devices, tt | 0.90 mV | 0.70 mV | 0.80 mV |
| Decision time, 5 mV lead, ff_hot, vcm 1.0 V | 19.80 ns | 20.25 ns | 19.70 ns |
| Two-spot trough above V_M, ss_cold | 0.068 V | 0.141 V | 0.092 V |
| Two-spot trough above V_M, ff, 85 C, 1.62 V | 0.138 V | 0.199 V | 0.150 V |

The step's two-spot weight against its trim-point weight stayed near 0.4,
below the design before. The trim run at tt with five samples had finished
only its first five searches (about 40 frames) in 12 minutes, where the
design before finishes a whole run of 270 frames in about 7, so it was
stopped: the splitter's small, fast nodes hold ngspice to short steps in
every frame. No two_spot_trimmed figure was taken.
