# dapsel design notes

## How the array decides

Eight rows share one tail current through the common source bus vc. Each row
has an input NMOS (gate g[i], drain out[i]) and seven low-VT PMOS loads from
vdd to out[i], whose gates are the seven other rows' outputs. While clk is
high a PMOS preset holds every out at vdd, so every load is off. At the
falling clk edge the preset lets go and all eight outputs fall together at
about (I_B + I_trim) / C_out, until the loads carry the row current at the
trough v* = vdd - V_SG(load) with (I_B + I_trim) / 7 in each load. The row
with the highest input falls fastest. It turns on the load that it gates in
every other row, those rows climb back towards vdd, their outputs turn off the
winner's own loads, and the winner falls to V_L, about vc. That is the
monostable state of Pedroni's eq. 4 ("Low-Offset Neural Winner-Take-All
Network", section II), so the decision holds until the next preset. A static
inverter on every out gives win[i].

For example, at tt with inputs at 1.0 V and one row 5 mV ahead, the outputs
fall from 1.8 V towards v* = 1.34 V, the split grows with a time constant of
about 3 ns, and the winner's win crosses 0.9 V 11.2 ns after release
(`signoff sim signoff/dapsel.toml decide --corner tt --samples 0`, schematic,
after the margin work below).

The trim sinks draw current only in the decision half. A switch on preset_b
in each trim_dac drives the units' common source to vss when preset lets go
and to vdd while preset holds out, so during preset the sinks neither burn
current nor fight the preset PMOS. Their gates sit on vbdac, which is slow
(about 9 pF of unit gates behind a 5 uA diode), and every switching edge
moves the units' channel charge through those gates. A capacitor driven by a
buffered copy of preset_b returns about the same charge at both edges, and a
PMOS gate capacitor from vbdac to vdd takes up what is left. In a 1.1 us
transient of the decide deck with vbdac saved (first release, vcm 1.0 V),
vbdac stays within about 10 mV of its 0.622 V during the decision at
ff_hot. At ss_cold it dips by 0.1 V for 1 ns and then overshoots its
0.724 V by 40 to 65 mV for about 50 ns, so there the sinks carry more than
their DC current during the decision, which shows up as a larger trim step
in the trim bench. Any change to the
units' size or count needs that transient checked again at every corner.

## Sizes

| Device | Size | Why |
|---|---|---|
| Input NMOS, nfet_01v8 | W = 14, L = 1, nf = 2 | 14 um2 for about 1 mV of V_T sigma. Regular V_T keeps V_L low for the slicer, and W/L = 14 leaves vc at 0.24 V with 1.0 V inputs at ss, -40 C |
| Tail, nfet_01v8 | 8 units of W = 10, L = 4 | 20 uA a row, 2:1 from the 10 uA reference. Weak inversion and L = 4 keep the tail saturated down to 0.15 V |
| Loads, pfet_01v8_lvt | W = 6, L = 0.5, nf = 2 | Low V_T keeps v* near 1.0 V at ss, -40 C, 1.62 V. The small area keeps the gate load on the other rows' outputs down, which sets the decision time at ff, 85 C |
| Preset, pfet_01v8 | W = 2, L = 0.15 | Holds out 49 to 53 mV under vdd against the row's 20 uA at ss, -40 C (the sinks are off during preset), at the edge of the 50 mV budget. Small for out capacitance and for the hold loop |
| Trim unit, nfet_01v8 | W = 1, L = 4, repeated | 0.42 uA a unit from a diode of 12 units. Each bit is made of the same unit so that every step is equal |
| Trim source switch | nfet W = 4, L = 0.15 to vss, pfet W = 0.42, L = 0.15 to vdd, both on preset_b | Sinks on only in the decision half. The wide NMOS drops about 1 mV at mid-code |
| vbdac charge return | MIM capacitor 21 by 21 um from a preset_b buffer, 4 pfet of W = 25, L = 8 from vbdac to vdd | Cancels the units' channel charge at both preset edges |
| Slicer | pull-up pfet_01v8 W = 0.42, L = 0.18; pull-down nfet_01v8_lvt W = 0.42, L = 3.5 | Threshold inside the window and under the two-spot trough at tt and ff_hot. 0.5 um2 of gate on out. The long pull-down sets the hold loop at ff, -40 C |
| Input switches, LVT | W = 8 each half | 1.84 kOhm worst (ss, -40 C, 1.62 V, 1.0 V input), against a 2 kOhm budget |

The estimated wiring is plain capacitance in wta_array and dapsel_core (45 fF
on every out, 40 fF on vc and vbdac, a few fF on every gate). It stands for
the routed wires and shields, not for a device, and gives way to the
extracted capacitance once the array is drawn.

The tails are the largest users of power. The first cut had 15 uA a row,
which left the decision at ff_hot over 20 ns (see the failure notes). With
20 uA the first whole circuit drew 0.389 mW at tt. Switching the trim sinks
off during preset brought it to 0.374 mW with the larger trim step
(`signoff sim signoff/dapsel.toml power --corner tt --samples 0`).

## Slicer window

A loser's win must never cross vdd/2, and every loser first falls to v*
before it climbs back. The slicer threshold V_M must therefore sit below v*,
and above the winner's resting level V_L, which rises with the input because
V_L is about vc. We hold it to V_L + 0.15 V <= V_M <= v* - 0.1 V. V_M comes
from a DC sweep of the slicer cell, v* is the lead bench's lowest loser out
(lowest_loser_v) and V_L is its winner's out at the sampling edge
(winner_low_v). The two-spot case (1.300 V and 1.297 V on two rows, six rows
at 1.0 V) leaves each bright row with one active load, so its trough v*_2 is
deeper than v*. The dark rows' trim current pulls their outputs down part of
the way during the fall, which turns on some of the bright rows' other
loads and keeps v*_2 from falling as far as one load alone would set it.

The figures below are schematic runs with nominal devices after the margin
work: `signoff sim signoff/dapsel.toml lead --corner C --samples 0` and the
same for twospot, `signoff sim sweeps/crossings.toml lead --corner
ff_hot_lowv --samples 0`, and V_M from the slicer bench (`signoff sim
signoff/dapsel.toml slicer --corner C --samples 0`, a DC sweep of one slicer
loaded by a kit inverter, which prints vm_v). The lead and twospot runs were
made with the slicer's pull-down at L = 3 um, one step before its final 3.5 um,
which changes only the slicer's own gate load on out.

| Corner | V_M | V_L at 1.0 V | V_L at 1.29 V | v* | Window | Two-spot trough |
|---|---|---|---|---|---|---|
| tt | 0.89 V | 0.25 V | 0.49 V | 1.32 V | 0.64 to 1.22 V | 1.00 V |
| ss_cold | 0.68 V | 0.21 V | 0.45 V | 0.93 V | 0.60 to 0.83 V | 0.69 V |
| ff_hot | 1.12 V | 0.29 V | 0.53 V | 1.69 V | 0.68 to 1.59 V | 1.31 V |
| ff, 85 C, 1.62 V | 0.88 V | 0.29 V | 0.53 V | 1.34 V | 0.68 to 1.24 V | not run |

V_M lies inside the window at every corner and at both ends of the input
range. At ff, -40 C, 1.98 V the slicer bench gives 0.95 V, and the decide
bench there puts V_L + 0.15 V at 0.63 V and its lowest loser at 1.48 V.

The two-spot trough must sit 0.1 V above V_M. It does at tt (0.11 V) and
ff_hot (0.19 V) but not at ss_cold, where the losing bright row dips to
0.69 V against V_M = 0.68 V. Its win did not reach vdd/2 in any frame,
because the dip is short, but the margin is missing. V_M cannot go lower
there because V_L + 0.15 V is already 0.60 V. The failure notes keep the
attempts, and the case stands on the pending list.

## Margins before layout

Before the array is drawn the schematic has to leave room for the extracted
wiring. The targets, each at tt, ss_cold and ff_hot, are a decision time of
16 ns or less (also at ff, 85 C, 1.62 V), 0.38 mW or less at tt, an
untrimmed offset sigma of at most 2.0 trim steps, a two-spot trough 0.1 V
above V_M, a hold loop of 1 ns or more at ff_hot and at ff, -40 C, 1.98 V
(the corner ff_cold_highv of the crossings), and a detectability no worse
than the first whole circuit's 1.86 mV.

These pull against each other. Speed wants little capacitance on out and
more current in the decision half. The rounds want a larger trim step
against the loads' mismatch, while the detectability wants a small one. The
hold loop wants a weak preset and a slow slicer pull-down, and the preset
must still hold out within 50 mV of vdd. We took these steps:

- The trim sinks are switched off during preset, which saves their current
  for half of every frame and pays for a trim unit of 0.42 uA instead of
  0.31 uA (a diode of 12 units).
- The slicer's input went from 3.4 to 0.5 um2 of gate. A short pull-up and
  a long low-VT pull-down keep V_M in the window and under the two-spot
  trough at tt and ff_hot.
- The preset PMOS went from W = 4 to 2 um. Now that it carries only the
  row's 20 uA it holds out 49 to 53 mV under vdd at the end of preset at
  ss_cold (the leading row the most), level with the 50 mV rule, so it
  cannot shrink further.

| Target | Now | Where | Status |
|---|---|---|---|
| Decision time, 5 mV lead, 16 ns or less | 16.57 ns | ff_hot, vcm 1.0 V | missed by 0.6 ns |
| The same at ff, 85 C, 1.62 V | 16.08 ns | vcm 1.0 V | missed by 0.1 ns |
| Power at tt, 0.38 mW or less | 0.374 mW | tt | met |
| offset_sigma_mv / lsb_mv, 2.0 or less | up to 5.1 | ss_cold sample 5 | missed |
| Two-spot trough 0.1 V above V_M | 0.015 V | ss_cold | missed |
| Hold loop, 1 ns or more | 1.04 ns | ff_cold_highv, vcm 1.29 V | met |
| Detectability, 1.86 mV or less | 1.81 mV | ff_hot sample 2 | met where printed |
| Slicer window | inside | every corner | met |

Decision times and hold come from `signoff sim signoff/dapsel.toml decide
--corner C --samples 0` and `signoff sim sweeps/crossings.toml decide
--corner C --samples 0`, with tt at 11.24 ns and ss_cold at 8.86 ns, and the
hold loop 1.17 ns at ff_hot. Power is the power bench at tt. The offset,
step and detectability figures are from `signoff sim signoff/dapsel.toml
trim --corner tt,ss_cold,ff_hot`, five samples each:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_sigma_mv | 1.59 to 2.25 | 1.33 to 1.94 | 1.96 to 2.78 |
| lsb_mv | 0.50 to 0.95 | 0.35 to 0.85 | 0.65 to 1.20 |
| offset_sigma_mv / lsb_mv | 1.81 to 4.08 | 1.75 to 5.09 | 1.75 to 3.97 |
| rounds | 22 to 50 | 26 to 52 | 20 to 44 |
| detectability_mv | 1.11 to 1.63 | 0.85 to 1.32, none on sample 5 | 1.30 to 1.81 |

The trim step did not grow with the unit current. The units follow vbdac
steeply, and the charge that the preset edges move through their gates is
cancelled only to 10 to 60 mV, so the current they carry in the decision
half differs from the DC one. On ss_cold sample 5 the trim bench's
regeneration frame found no growing split to fit (no tau_ns), so that
sample prints no noise estimate and no detectability, and the
specification's detectability row reads as not measured there. That must be
cleared before this design replaces the first whole circuit. The step from 16 to
15 is also one carry of one row, so lsb_mv moves by a factor of two between
samples. The failure notes keep the attempts on each missed target.

## Things that do not apply

dapsel has no feedback amplifier and no self-biased block. The bias mirror is
fed by the bench's reference current and starts with it, and the array's
positive feedback is the latch itself, reset by preset in every frame. There
is no memory beyond the sequencer's code registers, which the calibrate bench
writes and reads back on every round.

## Noise

ngspice's devices make no noise in a transient, so noise is an estimate from
.noise at the balanced point of nominal devices. The trim bench prints the
block's own input-referred noise with the source resistors noiseless
(noise_block_uv) and with the 10 kOhm sources (noise_source_uv). Three times
the first enters the detectability.
