# dapsel design notes

## How the array decides

Eight rows share one tail current through the common source bus vc. Each row
has an input NMOS (gate g[i], drain out[i]) and seven low-VT PMOS loads from
vdd to out[i], whose gates are the seven other rows' outputs. While clk is
high a PMOS preset holds every out at vdd, so every load is off, and a
switch between each row's tail and vc is open, so the tails draw nothing
while nothing is decided. At the falling clk edge the preset lets go, the
switches close, and all eight outputs fall together at
about (I_B + I_trim) / C_out, until the loads carry the row current at the
trough v* = vdd - V_SG(load) with (I_B + I_trim) / 7 in each load. The row
with the highest input falls fastest. It turns on the load that it gates in
every other row, those rows climb back towards vdd, their outputs turn off the
winner's own loads, and the winner falls to V_L, about vc. That is the
monostable state of Pedroni's eq. 4 ("Low-Offset Neural Winner-Take-All
Network", section II), so the decision holds until the next preset. A static
inverter on every out gives win[i].

For example, at ss_cold with inputs at 1.0 V and one row 5 mV ahead, the
outputs fall from 1.62 V towards v* = 0.99 V and the winner's win crosses
0.81 V 10.6 ns after release. At ff_hot the loads are far stronger, v* sits at
1.74 V, and the same decision takes 19.8 ns, most of it in the slow split
near v* and the winner's slew from there to the slicer threshold (`signoff
sim signoff/dapsel.toml decide --corner ss_cold,ff_hot --samples 0`, one
corner a run, extracted array at commit cc8bdbd).

## Sizes

| Device | Size | Why |
|---|---|---|
| Input NMOS, nfet_01v8 | W = 14, L = 1, nf = 2 | 14 um2 for about 1 mV of V_T sigma. Regular V_T keeps V_L low for the slicer, and W/L = 14 leaves vc at about 0.2 V with 1.0 V inputs at ss, -40 C |
| Tail, nfet_01v8 | 12 units of W = 0.5, L = 0.5 | 30 uA a row from four diode units at the 10 uA reference (27 uA settled at tt, because the tail sits at about 0.2 V of V_DS). Short units in moderate inversion carry little channel charge, which would kick vb when the switch closes (failure note on the tail switch's kick) |
| Tail switch, nfet_01v8 | W = 4, L = 0.5 | Between the tail drains and vc, open while preset_b is low, so the tails draw nothing during preset and vb and the sources never move. It drops 15.5 mV at ss_cold and 19.7 mV at ff_hot with 1.0 V inputs (`make release` at commit 7869cec, schematic rows) |
| vb decoupling, pfet_01v8 | 20 of W = L = 10 | About 16 pF from vb to vdd in bias_mirror. The kick at release is 0.9 to 2.4 mV (`make release`) |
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

The tails are the largest users of power. Since they are switched, they
draw only in the 500 ns after release, so 30 uA a row costs about as much as
15 uA drawn all the time. The circuit draws 0.308 mW at tt (`signoff sim
signoff/dapsel.toml power --corner tt --samples 0`, extracted array at commit
cc8bdbd), against 0.391 mW for the earlier 20 uA tails that ran through
preset.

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

The figures below are runs with nominal devices on the extracted array at
commit cc8bdbd: `signoff sim signoff/dapsel.toml lead --corner C --samples
0` for v* and V_L, the twospot bench for the trough, `make crossings` for
ff, 85 C, 1.62 V (see doc/records/crossings.txt), and V_M from the slicer
bench (`signoff sim signoff/dapsel.toml slicer --corner C --samples 0`, a DC
sweep of one slicer loaded by a kit inverter, which prints vm_v).

| Corner | V_M | V_L at 1.0 V | V_L at 1.29 V | v* | Window | Two-spot trough |
|---|---|---|---|---|---|---|
| tt | 0.90 V | 0.23 V | 0.47 V | 1.38 V | 0.62 to 1.28 V | 1.06 V |
| ss_cold | 0.68 V | 0.19 V | 0.43 V | 0.98 V | 0.58 to 0.88 V | 0.75 V |
| ff_hot | 1.12 V | 0.27 V | 0.51 V | 1.74 V | 0.66 to 1.64 V | 1.37 V |
| ff, 85 C, 1.62 V | 0.88 V | 0.27 V | 0.51 V | 1.38 V | 0.66 to 1.28 V | 1.01 V |

V_M lies inside the window at every corner and at both ends of the input
range. At ff, -40 C, 1.98 V the slicer bench gives 0.95 V, inside 0.60 to
1.43 V.

The two-spot trough must sit 0.1 V above V_M. It does at tt and ff_hot but
not at ss_cold, where the losing bright row dips to 0.75 V against V_M of
0.68 V. Its win never reaches vdd/2, because the dip is short, but the
margin is missing. V_M cannot go much lower there, because V_L + 0.15 V is
0.58 V, and an inverter whose V_M falls at ss_cold falls further at ff_hot,
where the winner slews down to it. Room to decide below gives the attempts, and the
case stands on the pending list.

## Room to decide

With the array drawn, every row was met but with almost no room: 19.19 ns
against 20 ns at ff_hot, 0.391 mW against 0.4 mW, a two-spot trough level
with V_M at ss_cold and a hold loop of 0.62 ns at ff, -40 C, 1.98 V. The
targets are 20 % of room on every row. They pull against each other through
three facts. The decision time at ff_hot is C_out times the split near v*
and the winner's slew from v* to V_M, over I_B. In the two-spot state one
load holds each bright row with about 4 I_B, so more current deepens the
trough (design review, NR3). And the trough and v* move together with the
loads' strength, so the slicer threshold, an inverter whose V_M spreads
about 0.45 V over the corners against the trough's 0.63 V, cannot follow
both.

We made three changes. The tails are switched off during preset (tail
switch on their drains, short tail units and decoupling on vb, see the
failure note on the tail switch's kick), which pays for 30 uA a row at
0.308 mW. The loads went to W/L = 18.75 at the same area for the trough.
The loads are single 7.5 um fingers, because the kit's models bin by finger
width and the drawn 3.75 um fingers were 5 ns slower at ff_hot than the
schematic (failure note on the load finger width). The preset shrank to
W = 1, since it no longer holds the tail current.

The candidates below were all run on the extracted array with nominal
devices and the 13 fF out estimate. The trough margin is the twospot
bench's losing bright row's lowest out less V_M of its spare slicer. The
slicer is the same in every candidate, with V_M of 0.68 V at ss_cold, 0.90 V
at tt and 0.88 V at ff, 85 C, 1.62 V. The trim columns give the five
samples' range of steps and the largest sigma over step. "Not run" marks
figures that were not measured for a candidate that was dropped.

| Candidate | Decision, ff_hot | Trough margin, ss_cold / tt / ff_hot | Hold, ff, -40 C, 1.98 V | Power, tt | Trim step and sigma over step, ss_cold / ff_hot | Run |
|---|---|---|---|---|---|---|
| 20 uA tails through preset, loads 6/0.5 in 3 um fingers | 19.19 ns (20.36 ns with the out estimate) | 0.004 / 0.10 / 0.18 V | 0.62 ns | 0.391 mW | 0.75 to 0.85 mV, 2.68 / 0.95 to 1.15 mV, 2.64 | .ci/run of commit 32e998c and its make crossings |
| Switched 27.5 uA tails, loads 7.5/0.4 in 3.75 um fingers | 24.72 ns | 0.079 / 0.171 / 0.256 V | not run | 0.291 mW | not run | signoff sim, one bench a corner, commit 73e5840 |
| The same with one 7.5 um load finger | 20.52 ns | 0.075 / 0.171 / 0.267 V | not run | not run | not run | decks of commit 73e5840, load fingers edited |
| The same with one 9 um load finger | 22.09 ns | 0.107 V at ss_cold | not run | not run | not run | as above |
| One 9.4 um load finger at L = 0.5 | 19.61 ns | 0.020 V at ss_cold | not run | not run | not run | as above |
| One 7.5 um load finger, 32.5 uA tails | 18.54 ns | 0.040 V at ss_cold | not run | not run | not run | as above, tail units scaled |
| One 7.5 um load finger, 30 uA tails (chosen, drawn) | 19.80 ns | 0.068 / 0.163 / 0.250 V | 1.60 ns | 0.308 mW | 0.85 to 1.25 mV, 1.66 / 0.95 to 1.20 mV, 2.28 | signoff sim, one bench a corner, and make crossings, commit cc8bdbd; trim from the .ci/run of commit eaa5ae9 |

The chosen design meets the power target and the specification's decision
time, but neither the 16 ns target nor the trough margin at ss_cold. The
only candidate with 0.1 V of trough margin breaks the specification's
20 ns, and the faster ones give up the power target or the margin. The
missed targets stand on the pending list with these attempts.

`make crossings` gives the rest. At ff, 85 C, 1.62 V the decision takes
18.91 ns and the trough margin is 0.138 V. At ff, -40 C, 1.98 V the decision
takes 12.30 ns and the hold loop is 1.60 ns (lead bench, vcm 1.29 V), the
shortest of any corner, against 1.83 ns at ff_hot.

| Target | Figure | Where | Status |
|---|---|---|---|
| Decision time, 5 mV lead, 16 ns or less | 19.80 ns | ff_hot, vcm 1.0 V | missed, the specification's 20 ns is met |
| Power at tt, 0.32 mW or less | 0.308 mW | tt | met |
| Two-spot trough 0.1 V or more above V_M | 0.068 V | ss_cold | missed |
| V_M inside V_L + 0.15 V to v* - 0.1 V | inside | tt, ss_cold, ff_hot, every crossing | met |
| Hold loop, 1 ns or more | 1.60 ns (1.83 ns at ff_hot) | ff, -40 C, 1.98 V, vcm 1.29 V | met |
| Out within 50 mV of vdd at the end of preset | 21.7 mV below vdd | ss_cold | met |
| Tail current within 5 % of settled 2 ns after release | -0.60 % to +0.30 % | tt, ss_cold, ff_hot, schematic rows | met |
| Tail switch drop, 30 mV or less at ss_cold with 1.0 V inputs | 15.5 mV (18.0 mV at tt, 19.7 mV at ff_hot) | ss_cold, schematic rows | met |
| Row 0 lead from the operating-point start against after a full frame, within 0.1 mV | -0.05 to 0.05 mV | every corner and crossing, nominal and every sample | met |
| Trim step 0.75 to 1.3 mV | 0.80 to 0.90 mV nominal, 0.80 to 1.30 mV on the samples | every corner and crossing | met |
| Offset sigma over trim step, 2.0 or less | 1.32 to 2.28 | 2.28 at ff_hot, sample 3 | missed |
| Detectability, 1.82 mV or less | 1.22 to 2.00 mV | 2.00 mV at ff_hot, sample 4 | missed, the specification's 3 mV is met |
| Calibration rounds, 64 or less, and codes 1 to 30 | 22 to 45 rounds, codes 4 to 15 | every corner and crossing | met |

The nominal figures come from `signoff sim signoff/dapsel.toml BENCH
--corner C --samples 0` at commit cc8bdbd, one bench and one corner a run,
and from `make crossings` at the same commit (doc/records/crossings.txt),
which also gives the trim and calibration figures on two mismatch samples.
The preset figure is the largest drop of any out below vdd 2 ns before
release in that decide run at ss_cold. The trim and calibration figures at
tt, ss_cold and ff_hot come from the five samples of the .ci/run of commit
eaa5ae9 (see the README). The release figures come from `make release` at commit 7869cec (schematic rows with
the out estimate, because the deck reads row 0's switch current by its
schematic name).

![vb, vc, the eight outputs and row 0's tail current over the first 5 ns after release](release.png)

The plot shows the common fall of the outputs, the kick on vb (a few mV) and
vc dropping from its preset level, where only the input devices hold it, to
its operating level within about 2 ns. The tail current overshoots while vc
falls and is within 1 % of its settled value 2 ns after release.

## Two spots after trim

A spot across two neighbouring columns puts two rows near 1.3 V and six at
1.0 V. The trim bench searches, after its calibration, the least split by
which the brighter of each neighbouring pair must lead to win, in both
orders (the two-spot split, doc/trim_bench.rst), and the project holds it at
3 mV. It is not met: 1.45 to 5.45 mV over the five samples at tt
(`signoff sim signoff/dapsel.toml trim --corner tt --samples 5` at commit
12b6271).

The binding fact is the loads' mismatch and how the two states weigh it. At
the trim point each out is held by its seven loads together, each gated by
another row's out, and the trim removes their mean error. With two bright
rows the six dark outs stay high, so each bright row is held by the one load
gated by the other bright out, and that load's threshold error enters whole:
6.3 mV of sigma for a 3 um2 pfet_01v8_lvt (mismatch coefficient 10.9 mV um),
about 0.4 of it at the input. With the loads' mismatch set to zero on tt
sample 4 of that run, five of seven pairs' two-spot offsets equalled the
difference of the two rows' trim-point offsets within 0.16 mV and the other
two within 1 mV; with it, they differed by up to 5.8 mV. The trim itself
weighs about 0.7 of its step in the two-spot state (tt sample 2 of that
run, row 4 at codes 16 and 20).

The low VT is what holds v* and the trough at ss_cold and at ff, 85 C,
1.62 V (regular-VT loads gave two winners there), and load area costs gate
capacitance on every other row's out, where the decision time at ff_hot has
0.2 ns in hand. The failure note on two-spot frames after trim gives the
measurements and the six recorded attempts (larger loads, trim units that
follow the row's current, regular-VT loads, a shorter input device).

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
