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
| vc keeper, nfet_01v8 | 5 tail units of W = 0.5, L = 0.5 in bias_mirror | 12.5 uA on vc that never switches. It holds vc near its operating level through preset, so the outputs start to fall at release (Opening the window at ss_cold) |
| Loads, pfet_01v8_lvt | W = 7.5, L = 0.4, one finger | Low V_T keeps v* near 1.0 V at ss, -40 C, 1.62 V. W/L = 18.75 holds the two-spot trough up, where one load carries about four times I_B. One finger, because the kit's models bin by finger width and fingers under 7 um regenerate more slowly at ff, 85 C (failure note on the load finger width) |
| Preset, pfet_01v8 | W = 1, L = 0.15 | Holds out near vdd against the trim sinks only, since the tails are off during preset. A small drain on out and a slow rise at preset help the hold loop |
| Trim unit, nfet_01v8 | W = 1, L = 4, repeated | One fourteenth of the 5 uA DAC bias (0.36 uA), about 0.8 to 0.9 mV input-referred. Each bit is made of the same unit so that every step is equal |
| Slicer | pull-up pfet_01v8 W = 0.42, L = 0.18; pull-down nfet_01v8_lvt W = 0.42, L = 3.5 | Threshold inside the window at every corner. 0.5 um2 of gate on out. The long pull-down slows win's fall at preset for the hold loop |
| Input switches, LVT | W = 8 each half | 1.84 kOhm worst (ss, -40 C, 1.62 V, 1.0 V input), against a 2 kOhm budget |

wta_array is drawn (see the layout notes), and every bench simulates its
extraction, which puts about 40 fF of wiring and shields on every out. The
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

## Opening the window at ss_cold

The next stage looked for room in the array itself: a wider slicer window at
ss_cold, then speed at ff_hot. The figures in this section are schematic
array runs with 47.5 fF on every out in place of the 13 fF estimate (the
extracted 54.5 fF plus 13 fF, less the 20 fF that the bundle's redraw is to
remove), one bench and one corner a run with nominal devices (`signoff sim
signoff/dapsel.toml BENCH --corner C --samples 0 --schematic`, and
sweeps/crossings.toml for ff_hot_lowv and ff_cold_highv). Troughs are given
twice, from the deck and from frame 0 of the same deck rerun with a 0.1 ns
maximum step, because the deck's 1 ns step reads the trough at ss_cold about
20 mV high (failure note on the two-spot trough and the step). The finer figure is
the one that counts.

### What binds each edge

At ss_cold the window runs from V_L + 0.15 V = 0.583 V to the trough less
0.1 V, 0.623 V, and the slicer's V_M of 0.678 V sits above both.

The top edge is the losing bright row's trough. About 2.5 ns after release
the two bright rows carry 112 uA each (their share of the 230 uA of tails)
and each is held up by one load, the one that the other bright out gates,
at V_SG = 0.96 V. Held symmetric, both rows would settle near 0.66 V, and
the 3 mV split lifts the loser about 65 mV above that, to 0.723 V. The six
dark outs fall only 40 mV below their preset level before the trough,
because nothing but their 5 uA of trim pulls them down, so the other six
loads of each bright row stay off.
Every µA of tail adds four to the load that holds the trough, and the
trim's mid-code 5 uA adds one (current read through 0 V sources in frame 0
of the twospot deck, 0.05 ns step).

The bottom edge is V_L = 0.433 V, the winner's out at 1.29 V inputs. The
winner's out sits a few mV under vc, and vc is 1.29 V less the input
device's V_GS at the losers' current of about 8/7 I_B. A longer or narrower
input would raise V_GS and lower V_L, but vc is already 0.195 V at 1.0 V
inputs, which leaves the tails about 0.18 V after the switch. The bottom edge
does not bind, though: V_M is 0.095 V above it.

The slack at the bottom cannot be used by the slicer. In a DC grid of
inverters (pull-down nfet_01v8_lvt W = 0.42 to 1.5, L = 1.5 to 7, pull-up
pfet_01v8 L = 0.15 to 0.2, and short regular-VT pull-downs), every sizing
with no more than about 2 um2 of gate on out that lowers V_M at ss_cold
lowers it 2.5 to 4.9 times as much at ff_hot, where the winner slews
through V_M at 0.094 V/ns. Doubling the pull-down's width, for example,
gains 31 mV at ss_cold but costs about 0.9 ns of slew and 12 fF of gate on
out at ff_hot. Wide pull-downs of L = 5 to 7 with a 0.15 um pull-up do
widen the spread (up to 0.53 V), but with 4 to 10 um2 of gate they add
30 to 80 fF to out, at about 0.08 ns a fF.

### The decision at ff_hot

The decision at ff_hot falls into four parts, read from the decide deck's
frame 0 (row 0 5 mV ahead at 1.0 V):

| Part | From and to | As built | Chosen |
|---|---|---|---|
| Common fall | release to the winner at v* | 2.73 ns | 2.24 ns |
| Split | winner at v* to 350 mV below the lowest loser | 10.36 ns | 9.87 ns |
| Slew | to V_M = 1.12 V | 3.99 ns | 3.74 ns |
| Slicer | to win at vdd/2 | 0.69 ns | 0.65 ns |
| Total | | 17.78 ns (17.95 ns at 0.05 ns) | 16.49 ns (16.69 ns at 0.05 ns) |

The first nanosecond of the common fall is lost on vc. With the tails off
through preset, vc floats up to about vin - V_T (0.677 V at ff_hot), and at
release the tails must pull it down to 0.28 V before the outs move. As it
falls it drags every input gate 66 mV down through the input devices' C_gs
against the 10 kOhm sources, and the gates take a few ns to recover. The
keeper is five tail units on vc in bias_mirror that never switch (12.5 uA,
0.023 mW at tt). They hold vc near its operating level through preset, and
they add their current to the tails while deciding. The keeper moves the
trough by +2 mV at ss_cold, -2 mV at tt and -6 mV at ff_hot (15 uA keeper,
0.1 ns step), and leaves the hold loop as it was.

The keeper's current also raises the input g_m at the trim point, and with
15 uA the trim step fell from 0.85 to 0.70 mV at ss_cold and from 0.90 to
0.80 mV at tt (trim bench, nominal devices), under the 0.75 mV floor. The
trim unit is therefore 14 % larger: the DAC diode in bias_mirror has
fourteen units in place of sixteen for the same 5 uA (0.36 uA a unit), which
adds 0.7 uA of mid-code sink to every row. A sixth keeper unit would take
the power over 0.34 mW with it, so the keeper has five.

While preset is held, the keeper's current flows through the inputs and
the preset devices, split by input level. With equal inputs each out sits
34 mV below vdd at release at ss_cold (lead deck, 15 uA keeper), but in the
two-spot frame the two bright outs sit 66 mV below, and a lone bright input
would take the whole keeper current. Only the rows that are ahead start lower, which helps them, but the
rows no longer start exactly level.

### Candidates

Decision at ff_hot from the decide deck (vcm 1.0 V), trough at ss_cold at
the 0.1 ns step with the deck's figure in parentheses, against V_M = 0.678 V.
Power at tt, where "about" marks a figure computed from the added current
rather than run. "Not run" marks what a dropped candidate did not get.

| Candidate | Decision, ff_hot | Trough, ss_cold | Margin | Power, tt | Verdict |
|---|---|---|---|---|---|
| As built | 17.78 ns | 0.723 V (0.745 V) | 0.045 V | 0.306 mW | baseline |
| Tails 35 uA (14 units) | 16.12 ns | 0.696 V (0.712 V) | 0.018 V | about 0.340 mW | margin spent, 27 mV for 1.66 ns |
| Tails 35 uA, loads W = 8.5 | 17.04 ns | 0.718 V | 0.040 V | not run | 22 mV of trough for 0.92 ns |
| Fixed sink 5 uA a row, switched | 16.03 ns | 0.707 V (0.722 V) | 0.029 V | not run | kicks vbdac (failure note on the switched fixed sink) |
| Fixed sink 5 uA a row, always on | 17.50 ns | 0.715 V | 0.037 V | about 0.378 mW | little speed, power |
| Tails 25 uA, fixed sink 10 uA, switched | 15.89 ns | 0.711 V (0.735 V) | 0.033 V | not run | kicks vbdac |
| Diode sink on out, W = 0.42, L = 12 | 19.99 ns | 0.725 V (0.731 V) | 0.047 V | not run | its conductance slows the split |
| Keeper 5 uA | 17.13 ns | 0.726 V | 0.048 V | about 0.315 mW | |
| Keeper 10 uA | 16.88 ns | not run | | about 0.324 mW | |
| Keeper 15 uA | 16.52 ns | 0.724 V (0.753 V) | 0.046 V | 0.332 mW | trim step 0.70 mV at ss_cold |
| Keeper 12.5 uA, 14-unit DAC diode (chosen) | 16.49 ns | 0.724 V (0.756 V) | 0.046 V | 0.338 mW | |
| Keeper 20 uA | 16.29 ns | not run | | about 0.341 mW | over 0.34 mW |

The keeper is the only lever found that buys time without trough: 0.65 ns
for the first 5 uA (0.009 mW) and 1.49 ns for 20 uA, with less for each
further µA as vc's preset level approaches its operating one. Tails buy 1.66 ns for 27 mV and
0.034 mW; wider loads buy trough back at about 23 mV a ns. With the keeper,
0.1 V of margin at ss_cold needs 54 mV more trough, about 2.3 ns of wider
loads, and 16 ns then needs about 3 ns from current that the 0.34 mW budget
does not hold. Neither the 16 ns target nor the trough margin is met, and
both stay on the pending list with these attempts.

### Where the chosen design stands

Troughs and margins at the 0.1 ns step, deck figures in parentheses. The
figures at tt, ff_hot and the crossings come from the 15 uA keeper with the
16-unit diode, the last design run there, except where the chosen one is
named.

| Target | As built | Chosen | Status |
|---|---|---|---|
| Decision at ff_hot, 16 ns or less | 17.78 ns (17.95 ns at 0.05 ns) | 16.49 ns (16.69 ns at 0.05 ns), chosen | missed |
| Decision at ff, 85 C, 1.62 V, 16 ns or less | 16.86 ns | 15.68 ns | met |
| Trough margin at ss_cold, 0.1 V or more | 0.045 V (0.067 V) | 0.046 V (0.079 V), chosen | missed |
| Trough margin at tt | 0.149 V (0.180 V) | 0.147 V (0.156 V) | met |
| Trough margin at ff_hot | 0.232 V (0.241 V) | 0.226 V (0.233 V) | met |
| Trough margin at ff, 85 C, 1.62 V | 0.119 V (0.126 V) | 0.113 V (0.122 V) | met |
| V_M inside V_L + 0.15 V to trough - 0.1 V, ss_cold | 0.583 to 0.623 V, V_M 0.678 V | 0.579 to 0.624 V, V_M 0.678 V | missed |
| The same at ff, 85 C, 1.62 V | 0.664 to 0.895 V, V_M 0.876 V | 0.665 to 0.889 V, V_M 0.876 V | met |
| Hold loop at ff_hot and at ff, -40 C, 1.98 V, 1 ns or more | 1.71 ns, 1.56 ns | 1.72 ns (chosen), 1.57 ns | met |
| Power at tt, 0.34 mW or less | 0.306 mW | 0.338 mW, chosen | met |
| Trim step, nominal, tt, ss_cold and ff, 85 C, 1.62 V | 0.90, 0.85 mV, not run | 0.95, 0.85, 0.90 mV, chosen | met |
| Winner's slicer current at ff_hot, input at V_L (0.51 V) | 0.23 uA | 0.23 uA | met |

The trim bench reads the step to 0.05 mV, so each step figure is good to
about that. The steps on mismatch samples and the offset sigma over step
were not run for the chosen design. The window edges use V_L from the
lead deck at 1.29 V inputs and V_M from a DC sweep of the slicer cell.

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
