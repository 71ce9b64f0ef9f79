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
fall from 1.8 V to about 1.35 V in about 4 ns, the split grows with a time
constant of about 3 ns, and the winner's win crosses 0.9 V 13.0 ns after
release (decide bench and trim bench of the sign-off run below).

## Sizes

| Device | Size | Why |
|---|---|---|
| Input NMOS, nfet_01v8 | W = 14, L = 1, nf = 2 | 14 um2 for about 1 mV of V_T sigma. Regular V_T keeps V_L low for the slicer, and W/L = 14 leaves vc at 0.24 V with 1.0 V inputs at ss, -40 C |
| Tail, nfet_01v8 | 8 units of W = 10, L = 4 | 20 uA a row, 2:1 from the 10 uA reference. Weak inversion and L = 4 keep the tail saturated down to 0.15 V |
| Loads, pfet_01v8_lvt | W = 6, L = 0.5, nf = 2 | Low V_T keeps v* near 1.0 V at ss, -40 C, 1.62 V. The small area keeps the gate load on the other rows' outputs down, which sets the decision time at ff, 85 C |
| Preset, pfet_01v8 | W = 4, L = 0.15 | Holds out within 20 mV of vdd against 24 uA |
| Trim unit, nfet_01v8 | W = 1, L = 4, repeated | 0.31 uA a unit, about 1 mV input-referred. Each bit is made of the same unit so that every step is equal |
| Slicer | pull-up W = 5, L = 0.35; pull-down W = 0.42, L = 4 | Threshold between V_L + 0.15 V and v* - 0.1 V at every corner |
| Input switches, LVT | W = 8 each half | 1.84 kOhm worst (ss, -40 C, 1.62 V, 1.0 V input), against a 2 kOhm budget |

The estimated wiring is plain capacitance in wta_array and dapsel_core (45 fF
on every out, 40 fF on vc and vbdac, a few fF on every gate). It stands for
the routed wires and shields, not for a device, and gives way to the
extracted capacitance once the array is drawn.

The tails are the largest users of power. The first cut had 15 uA a row,
which left the decision at ff_hot over 20 ns (see the failure notes). With
20 uA the circuit draws 0.389 mW at tt against the specification's 0.4 mW.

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

The figures are from `signoff run signoff/dapsel.toml` of 2026-12-23
(schematic, nominal devices, lead and twospot benches), from `make crossings`
for ff, 85 C, 1.62 V, and, for V_M, from a DC
sweep of the slicer cell at each corner.

| Corner | V_M | V_L at 1.0 V | V_L at 1.29 V | v* | Window | Two-spot trough |
|---|---|---|---|---|---|---|
| tt | 0.88 V | 0.27 V | 0.51 V | 1.34 V | 0.66 to 1.24 V | 1.00 V |
| ss_cold | 0.68 V | 0.21 V | 0.45 V | 0.95 V | 0.60 to 0.85 V | 0.68 V |
| ff_hot | 1.12 V | 0.34 V | 0.58 V | 1.70 V | 0.73 to 1.60 V | 1.30 V |
| ff, 85 C, 1.62 V | 0.84 V | 0.31 V | 0.55 V | 1.34 V | 0.70 to 1.24 V | 0.94 V |

V_M lies inside the window at every corner. v* at ss_cold is 0.95 V, a little
under the 1.0 V we budgeted, which still leaves 0.17 V above V_M. The
two-spot trough is the weak point: at ss_cold the losing bright row dips to
0.68 V, level with V_M. Its win did not reach vdd/2 in any frame, because
the dip is short, but there is no margin, and this stands on the pending
list.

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
