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
about 3 ns, and the winner's win crosses 0.9 V 13.4 ns after release
(`signoff sim signoff/dapsel.toml decide --corner tt --samples 0`, extracted
array, after the margin work below).

## Sizes

| Device | Size | Why |
|---|---|---|
| Input NMOS, nfet_01v8 | W = 14, L = 1, nf = 2 | 14 um2 for about 1 mV of V_T sigma. Regular V_T keeps V_L low for the slicer, and W/L = 14 leaves vc at about 0.2 V with 1.0 V inputs at ss, -40 C |
| Tail, nfet_01v8 | 12 units of W = 0.5, L = 0.5 | 30 uA a row from four diode units at the 10 uA reference (27 uA settled at tt, because the tail sits at about 0.2 V of V_DS). Short units in moderate inversion carry little channel charge, which would kick vb when the switch closes (failure note on the tail switch's kick) |
| Tail switch, nfet_01v8 | W = 4, L = 0.5 | Between the tail drains and vc, open while preset_b is low, so the tails draw nothing during preset and vb and the sources never move. About 20 mV of drop at ss, -40 C with 1.0 V inputs |
| vb decoupling, pfet_01v8 | 20 of W = L = 10 | About 16 pF from vb to vdd in bias_mirror. The kick at release stays near 1 to 2.4 mV |
| Loads, pfet_01v8_lvt | W = 7.5, L = 0.4, one finger | Low V_T keeps v* near 1.0 V at ss, -40 C, 1.62 V. W/L = 18.75 holds the two-spot trough up, where one load carries about four times I_B. One finger, because the kit's models bin by finger width and fingers under 7 um regenerate more slowly at ff, 85 C (failure note on the load finger width) |
| Preset, pfet_01v8 | W = 1, L = 0.15 | Holds out near vdd against the trim sinks only, since the tails are off during preset. A small drain on out and a slow rise at preset help the hold loop |
| Trim unit, nfet_01v8 | W = 1, L = 4, repeated | One sixteenth of the DAC bias, about 1 mV input-referred at tt. Each bit is made of the same unit so that every step is equal |
| Slicer | pull-up pfet_01v8 W = 0.42, L = 0.18; pull-down nfet_01v8_lvt W = 0.42, L = 3.5 | Threshold inside the window at every corner. 0.5 um2 of gate on out. The long pull-down slows win's fall at preset for the hold loop |
| Input switches, LVT | W = 8 each half | 1.84 kOhm worst (ss, -40 C, 1.62 V, 1.0 V input), against a 2 kOhm budget |

wta_array is drawn (see the layout notes), and every bench simulates its
extraction, which puts about 59 fF of wiring and shields on every out. The
rest of dapsel_core keeps estimated wiring as plain capacitance (13 fF on
every out, 40 fF on vbdac, 30 fF on cal and vcal, see Estimated wiring). The schematic of wta_array carries no wiring
estimate, because the extraction replaces it and LVS compares against it.

The tails are the largest users of power. The first cut had 15 uA a row,
which left the decision at ff_hot over 20 ns (see the failure notes). With
20 uA the circuit draws 0.391 mW at tt on the extracted array (`signoff sim
signoff/dapsel.toml power --corner tt --samples 0`).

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

The figures below are runs with nominal devices on the extracted array:
`signoff sim signoff/dapsel.toml decide power twospot lead --corner
tt,ss_cold,ff_hot --samples 0`, `make crossings` for ff, 85 C, 1.62 V (see
doc/records/crossings.txt), and V_M from the slicer bench (`signoff sim
signoff/dapsel.toml slicer --corner C --samples 0`, a DC sweep of one slicer
loaded by a kit inverter, which prints vm_v).

| Corner | V_M | V_L at 1.0 V | V_L at 1.29 V | v* | Window | Two-spot trough |
|---|---|---|---|---|---|---|
| tt | 0.89 V | 0.27 V | 0.51 V | 1.34 V | 0.66 to 1.24 V | 0.99 V |
| ss_cold | 0.68 V | 0.21 V | 0.45 V | 0.95 V | 0.60 to 0.85 V | 0.68 V |
| ff_hot | 1.12 V | 0.34 V | 0.57 V | 1.70 V | 0.72 to 1.60 V | 1.30 V |
| ff, 85 C, 1.62 V | 0.88 V | 0.31 V | 0.55 V | 1.34 V | 0.70 to 1.24 V | 0.94 V |

V_M lies inside the window at every corner and at both ends of the input
range. At ff, -40 C, 1.98 V the slicer bench gives 0.95 V.

The two-spot trough must sit 0.1 V above V_M. It does at ff_hot (0.18 V)
and nearly at tt (0.10 V) but not at ss_cold, where the losing bright row
dips to 0.68 V, level with V_M. Its win did not reach vdd/2 in any frame,
because the dip is short, but the margin is missing. V_M cannot go lower
there because V_L + 0.15 V is already 0.60 V. The failure notes keep the
attempts, and the case stands on the pending list.

## Margins before layout

Before the array was drawn the schematic was to leave room for the
extracted wiring. The targets, each at tt, ss_cold and ff_hot, were a
decision time of 16 ns or less (also at ff, 85 C, 1.62 V), 0.38 mW or less
at tt, an untrimmed offset sigma of at most 2.0 trim steps, a two-spot
trough 0.1 V above V_M, a hold loop of 1 ns or more at ff_hot and at ff,
-40 C, 1.98 V, and a detectability no worse than the first whole circuit's
1.86 mV.

These pull against each other. Speed wants little capacitance on out and
more current in the decision half. The rounds want a larger trim step
against the loads' mismatch, while the detectability wants a small one. The
hold loop wants a weak preset and a slow slicer pull-down. We kept one step
and withdrew one:

- The slicer's input went from 3.4 to 0.5 um2 of gate. A short pull-up and
  a long low-VT pull-down keep V_M in the window. This took about 1 ns off
  the decision at ff_hot and paid for most of the extracted wiring.
- Switching the trim sinks off during preset saved 0.015 mW and paid for a
  larger trim unit, but the units follow the slow vbdac node, and the trim
  step and one sample's regeneration fit went wrong in the trim bench. It
  was withdrawn (failure note on switching the trim sinks), and the preset
  PMOS, which had shrunk to W = 2 with it, went back to W = 4.

| Target | Now | Where | Status |
|---|---|---|---|
| Decision time, 5 mV lead, 16 ns or less | 19.19 ns on the extracted array | ff_hot, vcm 1.0 V | missed, the specification's 20 ns is met |
| Power at tt, 0.38 mW or less | 0.391 mW | tt | missed, the specification's 0.4 mW is met |
| offset_sigma_mv / lsb_mv, 2.0 or less | 0.89 to 2.14 mV over 0.75 to 0.85 mV | ss_cold, five samples | missed on some samples |
| Two-spot trough 0.1 V above V_M | 0.004 V | ss_cold | missed |
| Hold loop, 1 ns or more | 0.75 ns at ff_hot, 0.62 ns at ff, -40 C, 1.98 V | vcm 1.29 V | missed |
| Detectability, 1.86 mV or less | 1.69 mV | ss_cold sample 1 | met at ss_cold |
| Slicer window | inside | every corner | met |

The nominal figures come from `signoff sim signoff/dapsel.toml decide power
twospot lead --corner tt,ss_cold,ff_hot --samples 0` and the trim figures
from `signoff sim signoff/dapsel.toml trim --corner ss_cold`, both on the
extracted array. The sign-off run in the README gives every corner. The
failure notes keep the attempts on each missed target, and each stands on
the pending list with its best figure.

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

## Model

dapsel_model is a real-number model of the core for the sequencer's bench and
for the calibration records. Each row's level is its input plus its offset
plus (code - 16) times its step, the highest level wins, and the winner's
win rises after fall + tau ln(swing / (gain max(lead, noise))). The trim bench
takes every parameter from its own figures in the same run, runs the model's
calibration and leads after trim in Icarus, and prints model_error_mv, the
difference of the model's detectability from the transistors'. In the
.ci/run of commit 31f8ce8 it was 0.05 to 0.625 mV over the five samples of
tt, ss_cold and ff_hot on the extracted array, against the 1 mV limit. The
model notes (Real-number model) give the equations, where each parameter
comes from, what the model leaves out, and the calibration records of `make
calibrations`.

## Estimated wiring

The blocks of dapsel_core that are still schematic carry their wiring as
capacitors to vss in spice/dapsel_core.sp. Inside wta_array the extraction
replaces these estimates, so the array's own schematic carries none.

| Net | Estimate | Wire it stands for |
|---|---|---|
| vbdac | 40 fF | Bias line from bias_mirror to the eight trim DACs |
| cal | 30 fF | Select line of the eight input switches |
| vcal | 30 fF | Calibration level to the eight input switches |
| out0 to out7 | 13 fF each | Array's out port to its trim DAC's drains and its slicer's gate |

The out estimate follows the floorplan of the drawn core, in which the eight
DACs sit in one compact array with dummies beside the array's left end (one
DAC to a strip of about 7.5 um over the array's 60.5 um height, about 30 um
wide) and the slicers sit on its far side. From its port at the left end of
its track, about 20 um inside the array's edge, each out runs about 20 um to
the edge, 15 um on average up or down from the bundle to its own DAC and
30 um along the DAC to its slicer, about 65 um in all. On metal 3 at the
bundle's 1.2 um pitch between grounded shields that is about 0.2 fF/um (the
extracted tracks carry 29 fF to vss over about 150 um), so 13 fF, the same on
every out because the drawn core must keep the out nets matched.

Every figure of the current design in these notes includes this estimate.
On the design before the switched tails it alone took the decide bench at
ff_hot from 19.19 to 20.36 ns (`signoff sim signoff/dapsel.toml decide
--corner ff_hot --samples 0`, nominal devices, extracted array), over the
specification's 20 ns, which is one reason the design below had to get
faster.
