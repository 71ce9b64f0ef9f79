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
0.81 V 9.1 ns after release. At ff_hot the loads are far stronger, v* sits at
1.74 V, and the same decision takes 17.3 ns, most of it in the slow split
near v* and the winner's slew from there to the slicer threshold (`signoff
run signoff/dapsel.toml` at commit 4dba224, extracted array).

## Sizes

| Device | Size | Why |
|---|---|---|
| Input NMOS, nfet_01v8 | W = 14, L = 1, nf = 2 | 14 um2 for about 1 mV of V_T sigma. Regular V_T keeps V_L low for the slicer, and W/L = 14 leaves vc at about 0.2 V with 1.0 V inputs at ss, -40 C |
| Tail, nfet_01v8 | 12 units of W = 0.5, L = 0.5 | 30 uA a row from four diode units at the 10 uA reference (27 uA settled at tt, because the tail sits at about 0.2 V of V_DS). Short units in moderate inversion carry little channel charge, which would kick vb when the switch closes (failure note on the tail switch's kick) |
| Tail switch, nfet_01v8 | W = 4, L = 0.5 | Between the tail drains and vc, open while preset_b is low, so the tails draw nothing during preset and vb and the sources never move. It drops 15.5 mV at ss_cold and 19.7 mV at ff_hot with 1.0 V inputs (`make release` at commit 7869cec, schematic rows) |
| vb decoupling, pfet_01v8 | 20 of W = L = 10 | About 16 pF from vb to vdd in bias_mirror. The kick at release is 0.9 to 2.4 mV (`make release`) |
| vc keeper, nfet_01v8 | 5 tail units of W = 0.5, L = 0.5 in bias_mirror | 12.5 uA on vc that never switches. It holds vc near its operating level through preset, so the outputs start to fall at release (Decision room) |
| Loads, pfet_01v8_lvt | W = 7.5, L = 0.4, one finger | Low V_T keeps v* near 1.0 V at ss, -40 C, 1.62 V. W/L = 18.75 holds the two-spot trough up, where one load carries about four times I_B. One finger, because the kit's models bin by finger width and fingers under 7 um regenerate more slowly at ff, 85 C (failure note on the load finger width) |
| Preset, pfet_01v8 | W = 1, L = 0.15 | Holds out near vdd against the trim sinks only, since the tails are off during preset. A small drain on out and a slow rise at preset help the hold loop |
| Trim unit, nfet_01v8 | W = 1, L = 4, repeated | One fourteenth of the 5 uA DAC bias (0.36 uA), about 0.85 to 0.95 mV input-referred with nominal devices. Each bit is made of the same unit so that every step is equal |
| Slicer | pull-up pfet_01v8 W = 0.42, L = 0.18; pull-down nfet_01v8_lvt W = 0.42, L = 3.5 | Threshold inside the window at every corner. 1.55 um2 of gate on out. The long pull-down slows win's fall at preset for the hold loop |
| Input switches, LVT | W = 8 each half | 1.84 kOhm worst (ss, -40 C, 1.62 V, 1.0 V input), against a 2 kOhm budget |

wta_array is drawn (see the layout notes), and every bench simulates its
extraction, which puts about 40 fF of wiring and shields on every out. The
trim DACs and the slicers are drawn and simulated as extracted as well. The
rest of dapsel_core keeps estimated wiring as plain capacitance (13 fF on
every out for the wire between the cells, 40 fF on vbdac, 30 fF on cal and
vcal, see Estimated wiring). The schematic of wta_array carries no wiring
estimate, because the extraction replaces it and LVS compares against it.

The tails are the largest users of power. Since they are switched, they
draw only in the 500 ns after release, so 30 uA a row costs about as much as
15 uA drawn all the time. The circuit draws 0.339 mW at tt (`signoff run
signoff/dapsel.toml` at commit 4dba224, extracted array), of which the vc
keeper takes about 0.023 mW, against 0.391 mW for the earlier 20 uA tails
that ran through preset.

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

The figures below are runs with nominal devices on the extracted array, trim
DACs and slicers at commit 3db7012 (`signoff run signoff/dapsel.toml`): the
lead bench for v* and V_L, its spare slicer for V_M and the twospot bench at
the corner's own supply for the trough. The row for ff, 85 C, 1.62 V is from
`make crossings` at commit 2a19122, with the same cells extracted (see
doc/records/crossings.txt). The slicer's own configuration (signoff/slicer.toml)
holds V_M inside the window of each corner on five mismatch samples, with the
edges of this table.

| Corner | V_M | V_L at 1.0 V | V_L at 1.29 V | v* | Window | Two-spot trough |
|---|---|---|---|---|---|---|
| tt | 0.897 V | 0.226 V | 0.461 V | 1.366 V | 0.611 to 1.266 V | 1.048 V |
| ss_cold | 0.678 V | 0.191 V | 0.427 V | 0.977 V | 0.577 to 0.877 V | 0.733 V |
| ff_hot | 1.126 V | 0.268 V | 0.505 V | 1.729 V | 0.655 to 1.629 V | 1.355 V |
| ff, 85 C, 1.62 V | 0.878 V | 0.267 V | 0.507 V | 1.370 V | 0.657 to 1.270 V | 0.993 V |

V_M lies inside the window at every corner and at both ends of the input
range. At ff, -40 C, 1.98 V the slicer bench gives 0.95 V, inside 0.60 to
1.43 V.

The two-spot trough must sit 0.1 V above V_M. It does at tt and ff_hot but
not at ss_cold, where the losing bright row dips to 0.733 V against V_M of
0.678 V. Its win never reaches vdd/2, because the dip is short, but the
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

## Decision room

The drawn core will add the DAC drains, the slicer gate and real wiring to
every out, so the decision at ff_hot needed room before it is drawn: 16 ns
or less, and 18 ns or less from a leaner out bundle alone. The trough, the
window, the hold loop, the power and the trim step must not pay for it.
Three things were done, in this order.

### The out bundle

The array's out tracks now run on metal 1, 0.14 um wide with 0.6 um spaces
to the grounded shields, the gate columns alternate between metal 2 and
metal 4 and stop under the bottom track, and the pitch follows the devices
(13.55 um in place of 18.6 um, so the tracks are 27 % shorter). Every out
carries 40.12 to 40.25 fF of extracted wiring against 54.53 to 54.70 fF
before, 14.4 fF less, with every out net still crossing the same tracks and
shields (layout notes, Tracks and shields). The decision at ff_hot came
down from 19.89 to 18.65 ns (decide bench, vcm 1.0 V, 0.25 ns step, nominal
devices, commits a7df6b3 and c1048b2 with the decks of b76f86f), about
0.09 ns a fF, and the trough at ss_cold did not move. That misses the 18 ns
that the bundle alone was to give by 0.65 ns. Of the 40 fF, about 13.5 fF
is the track and its shields, 11 fF the eight columns, 14 fF the PMOS row's
own strips and 1.5 fF the input, and the layout notes give the attempts at
each (failure note on the out bundle).

### The time step

A check of the decks against a 50 ps maximum step found the 1 ns step too
coarse: at ss_cold it read the decision 0.18 ns early and the two-spot
trough 21 mV high (failure note on the coarse time step). decide now runs
with a 0.25 ns step and twospot with 0.33 ns. `make step-check` runs the
first frame of both at ss_cold and ff_hot at the deck's step and at 50 ps,
with ngspice's analysis time of each run (doc/records/step-check.txt).

| Figure, first frame | Design before, 1 ns against 50 ps | Chosen design, deck's step against 50 ps | Analysis time, chosen, deck's step and 50 ps |
|---|---|---|---|
| Decision at ss_cold | 10.585 and 10.768 ns | 9.075 and 9.062 ns (0.25 ns step) | 34 and 139 s |
| Decision at ff_hot | 19.799 and 19.894 ns | 17.322 and 17.337 ns (0.25 ns step) | 39 and 121 s |
| Trough at ss_cold | 0.746 and 0.725 V | 0.735 and 0.731 V (0.33 ns step) | 30 and 132 s |
| Trough at ff_hot | 1.373 and 1.354 V | 1.356 and 1.354 V (0.33 ns step) | 18 and 120 s |

The design before was run at commit 71afa79 and the chosen design at
commit 4dba224 (`make step-check`), both on the extracted array. The deck's
steps stand for the chosen design, with the decision within 0.015 ns and the
trough within 3.7 mV of the 50 ps run. The 1 ns step took 9 to 11 s of
analysis a frame.

Every figure from here on is at the decks' new steps unless it says
otherwise, which makes every decision about 0.1 ns longer and every trough
about 20 mV lower than the same design read at 1 ns.

### Opening the window at ss_cold

The next stage looked for room in the array itself: a wider slicer window at
ss_cold, then speed at ff_hot. The candidates were run on the schematic
array with 47.5 fF on every out in place of the 13 fF estimate (the
extracted 54.5 fF of the earlier bundle plus 13 fF, less the 20 fF that the
bundle's redraw was to remove), one bench and one corner a run with nominal
devices (`signoff sim signoff/dapsel.toml BENCH --corner C --samples 0
--schematic` at commit a7df6b3 with each candidate's change, and
sweeps/crossings.toml for ff_hot_lowv and ff_cold_highv). Those decks still
ran at 1 ns, so troughs are given twice, from the deck and from frame 0 of
the same deck rerun with a 0.1 ns maximum step (failure note on the two-spot
trough and the step). The finer figure is the one that counts.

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

These are the trials on the schematic array. Each run is named by its
candidate (base, T35 and so on), and each is `signoff sim
signoff/dapsel.toml BENCH --corner C --samples 0 --schematic` at commit
a7df6b3 with the candidate's change and 47.5 fF on every out. Decision at
ff_hot from the decide deck (vcm 1.0 V) with its four parts read from frame
0, trough at ss_cold at the 0.1 ns step with the deck's figure in
parentheses, against V_M = 0.678 V.
Power at tt, where "about" marks a figure computed from the added current
rather than run. "Not run" marks what a dropped candidate did not get.

| Candidate | Run | Decision, ff_hot | Fall / split / slew / slicer | Trough, ss_cold | Margin | Power, tt | Verdict |
|---|---|---|---|---|---|---|---|
| As built | base | 17.78 ns | 2.73 / 10.36 / 3.99 / 0.69 ns | 0.723 V (0.745 V) | 0.045 V | 0.306 mW | baseline |
| Tails 35 uA (14 units) | T35 | 16.12 ns | 2.36 / 9.62 / 3.48 / 0.67 ns | 0.696 V (0.712 V) | 0.018 V | about 0.340 mW | margin spent, 27 mV for 1.66 ns |
| Tails 35 uA, loads W = 8.5 | T35W85 | 17.04 ns | 2.38 / 10.17 / 3.82 / 0.67 ns | 0.718 V | 0.040 V | not run | 22 mV of trough for 0.92 ns |
| Fixed sink 5 uA a row, switched | F16s | 16.03 ns | 2.01 / 10.21 / 3.09 / 0.72 ns | 0.707 V (0.722 V) | 0.029 V | not run | kicks vbdac (failure note on the switched fixed sink) |
| Fixed sink 5 uA a row, always on | F16u | 17.50 ns | 2.38 / 10.82 / 3.56 / 0.74 ns | 0.715 V | 0.037 V | about 0.378 mW | little speed, power |
| Tails 25 uA, fixed sink 10 uA, switched | M1 | 15.89 ns | not readable, the kick distorts the fall | 0.711 V (0.735 V) | 0.033 V | not run | kicks vbdac |
| Diode sink on out, W = 0.42, L = 12 | D12 | 19.99 ns | 2.49 / 12.62 / 4.15 / 0.74 ns | 0.725 V (0.731 V) | 0.047 V | not run | its conductance slows the split |
| Keeper 5 uA | K2 | 17.13 ns | 2.43 / 10.08 / 3.92 / 0.70 ns | 0.726 V | 0.048 V | about 0.315 mW |  |
| Keeper 10 uA | K4 | 16.88 ns | not read | not run |  | about 0.324 mW |  |
| Keeper 15 uA | R1 | 16.52 ns | 2.22 / 9.86 / 3.78 / 0.65 ns | 0.724 V (0.753 V) | 0.046 V | 0.332 mW | trim step 0.70 mV at ss_cold |
| Keeper 12.5 uA, 14-unit DAC diode (chosen) | R3 | 16.49 ns | 2.24 / 9.87 / 3.74 / 0.65 ns | 0.724 V (0.756 V) | 0.046 V | 0.338 mW |  |
| Keeper 20 uA | K8 | 16.29 ns | 2.12 / 9.80 / 3.70 / 0.67 ns | not run |  | about 0.341 mW | over 0.34 mW |

The keeper is the only lever found that buys time without trough: 0.65 ns
for the first 5 uA (0.009 mW) and 1.49 ns for 20 uA, with less for each
further µA as vc's preset level approaches its operating one. Tails buy 1.66 ns for 27 mV and
0.034 mW; wider loads buy trough back at about 23 mV a ns. With the keeper,
0.1 V of margin at ss_cold needs 54 mV more trough, about 2.3 ns of wider
loads, and 16 ns then needs about 3 ns from current that the 0.34 mW budget
does not hold. Neither the 16 ns target nor the trough margin is met, and
both stay on the pending list with these attempts.

### Where the chosen design stands

The chosen design is the leaner bundle with the keeper and the 14-unit DAC
diode. The table compares it on the extracted array with the design before
this change and with the leaner bundle alone. Figures are from `signoff run
signoff/dapsel.toml` and `make crossings` at commit 4dba224 (chosen), from
`signoff sim` of single benches at commits a7df6b3 and c1048b2 with the decks
of b76f86f (design before, leaner bundle), and from the .ci/run of commit
a7df6b3 for the design before's trim. The window at ss_cold runs from
V_L + 0.15 V at 1.29 V inputs to the trough at 1.62 V less 0.1 V, and V_M is
the spare slicer's.

| Figure | Design before | Leaner bundle | Chosen | Target |
|---|---|---|---|---|
| Decision at ff_hot, vcm 1.0 V | 19.89 ns | 18.65 ns | 17.32 ns | 16 ns, missed (the specification's 20 ns is met) |
| Fall / split / slew / slicer at ff_hot | 2.81 / 12.01 / 4.27 / 0.81 ns | 2.66 / 11.14 / 4.06 / 0.80 ns | 2.18 / 10.57 / 3.79 / 0.78 ns | |
| Decision at ff, 85 C, 1.62 V | not run | not run | 16.49 ns | |
| Window at ss_cold, V_L + 0.15 V to trough - 0.1 V | not run at this step | V_L not run, trough - 0.1 V = 0.629 V | 0.577 to 0.634 V, V_M 0.678 V above it | V_M inside, missed |
| Trough above V_M at ss_cold, 1.62 V | 0.047 V (trough of the first frame at 50 ps against the deck's V_M) | 0.051 V | 0.056 V | 0.1 V, missed |
| Trough above V_M at tt, 1.62 V and 1.8 V | not run at this step | 0.091 V at 1.62 V | 0.092 and 0.153 V | 0.1 V, missed at 1.62 V |
| Window at ff, 85 C, 1.62 V | not run at this step | not run | 0.657 to 0.893 V, V_M 0.876 V | V_M inside, met |
| Trough above V_M at ff, 85 C, 1.62 V | not run at this step | not run | 0.117 V | 0.1 V, met |
| Hold loop at ff_hot and at ff, -40 C, 1.98 V | 1.84 ns and not run | 1.75 ns and not run | 1.72 and 1.57 ns | 1 ns, met |
| Power at tt | 0.308 mW | not run | 0.339 mW | 0.34 mW, met |
| Trim step on the samples, ss_cold and ff_hot | 0.85 to 1.25 mV, 0.95 to 1.20 mV | not run | 0.90 to 1.15 mV, 1.00 to 1.25 mV (tt 1.00 to 1.30 mV) | 0.75 to 1.3 mV |
| Offset sigma over step, worst, ss_cold and ff_hot | 1.66 and 2.28 | not run | 2.30 and 3.15 | no worse than 2.28, missed |
| Winner's slicer current at ff_hot, 1.3 V inputs | 0.23 uA (schematic) | | 0.23 uA (schematic, 15 uA keeper) | 15 uA, met |

The offset sigma over the step got worse, and not because of the design
change. On the redrawn array the same seeds give larger untrimmed row
offsets than on the earlier one (sigma 1.52 to 3.31 mV over the fifteen
samples against 1.19 to 2.55 mV). The same trim runs with the keeper's
drains moved to vss (the keeper's devices keep their draws) gave 3.43
against 3.31 mV at ff_hot sample 3 and 2.90 against 2.73 mV at tt sample 3,
so the keeper is not the cause. What the redraw changed in the offsets is not
found yet. The steps on the samples already reach 1.30 mV, so a larger unit,
which would lower the ratio, would take them past the 1.3 mV ceiling.
The larger unit repairs the step at the low-supply crossing. At ff, 85 C,
1.62 V the two samples of `make crossings` give 0.95 and 1.10 mV (0.90 mV
nominal), where the design before came to 0.70 mV on other samples, and the
samples of every crossing stay within 0.90 to 1.15 mV (make crossings at
commit 4dba224, doc/records/crossings.txt).

### With the trim DACs and slicers drawn

The drawn trim DAC puts 1.97 fF of wiring on out at code 0 and 4.57 fF at
code 16, counting the bit nodes that the code joins, and the drawn slicer
1.00 fF, all on top of the 13 fF estimate, which now stands for the wire
between the cells only (Estimated wiring). `signoff run signoff/dapsel.toml`
at commit 3db7012 simulates all three extractions. Against the run at
commit 4dba224 with the DACs and slicers schematic, the decision at ff_hot
grew from 17.32 to 17.55 ns (fall 2.20, split 10.71, slew 3.80 and slicer
0.85 ns against 2.18, 10.57, 3.79 and 0.78 ns), so the split paid for the
capacitance as the arithmetic above expects (about 0.08 ns a fF) and the
drawn slicer, whose win now carries its own wiring, for the rest. The trough
margin at ss_cold, 1.62 V went from 0.056 to 0.055 V and the power and the
window did not move. Because the extracted DAC lists its devices in another
order, the samples draw other mismatch on the same seeds: detectability after trim now
runs from 1.21 to 1.91 mV (1.38 to 2.16 mV before), and the step on the
samples from 0.70 to 1.10 mV, with one sample under the 0.75 mV floor
(failure note on the trim step with the DAC drawn). At the crossings (`make
crossings` at commit 2a19122) the decision at ff, 85 C, 1.62 V is 16.74 ns
(16.49 ns before), the hold loop at ff, -40 C, 1.98 V 1.64 ns (1.57 ns), the
trough margin at ff, 85 C, 1.62 V 0.116 V (0.117 V), and the trim step 0.90
to 0.95 mV nominal and 0.95 to 1.10 mV on the crossings' two samples.

The DAC's first drawing had its 4 um unit lengths along the row and out
running beside the bit straps for 77 um, which put 11.55 fF on out and took
the decision at tt from 11.54 to 12.07 ns (`signoff sim signoff/dapsel.toml
decide --corner tt` at commit 308a870); the redraw with the units across
the row cut that to 1.97 fF and gives 11.75 ns at tt in the run at commit
3db7012 (failure note on the DAC's out wiring).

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

wta_array, trim_dac and slicer are drawn, and every bench simulates their
extractions, so the wiring inside each of them is no longer estimated. The
wire between the cells, and the bias and select lines of the blocks that are
still schematic, are carried as capacitors to vss in spice/dapsel_core.sp.

| Net | Estimate | Wire it stands for |
|---|---|---|
| vbdac | 40 fF | Bias line from bias_mirror to the eight trim DACs |
| cal | 30 fF | Select line of the eight input switches |
| vcal | 30 fF | Calibration level to the eight input switches |
| out0 to out7 | 13 fF each | Wire from the array's out port to its trim DAC's out port and on to its slicer's out pin |

The drawn trim DAC is 24.8 x 13.4 um and the slicer 5.6 x 3.8 um, so eight
DACs do not fit in a single column beside the 40.4 um tall array. We expect
two columns of four DACs beside the array's left end, with each slicer at
its DAC's out port. From its port at the left end of its track, about
15.5 um inside the array's edge, each out then runs 15.5 um to the edge, up
to 27 um up or down to its DAC and up to 25 um across to the far column,
and the drawn core must give every out the length of the longest run, about
65 um. On metal 3 at the bundle's pitch between grounded shields that is
about 0.2 fF/um (the extracted tracks carry 29 fF to vss over about 150 um),
so the 13 fF of the earlier floorplan stands as it is. The wiring inside the
cells adds to it on every out: 40.1 to 40.3 fF in the array, 1.97 fF in the
DAC at code 0 (4.57 fF at code 16, counting the bit nodes that the code
joins to out) and 1.00 fF in the slicer (layout notes).

Every figure of the current design in these notes includes this estimate.
On the design before the switched tails it alone took the decide bench at
ff_hot from 19.19 to 20.36 ns (`signoff sim signoff/dapsel.toml decide
--corner ff_hot --samples 0`, nominal devices, extracted array), over the
specification's 20 ns, which is one reason the design below had to get
faster.
