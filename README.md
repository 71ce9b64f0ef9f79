# dapsel

dapsel is an eight-input voltage-mode winner-take-all for a laser-spot position
sensor in SKY130 at 1.8 V. Once per 1 MHz frame it names the brightest of eight
column-sum photodiode channels on a one-hot output. It is the Hopfield-like
array of "Low-Offset Neural Winner-Take-All Network" (V. A. Pedroni, 1st
Brazilian Congress on Neural Networks, 1994, section II): eight amplifying rows
share one tail current through the common source bus vc, each row has seven
PMOS loads gated by the other rows' outputs, and a PMOS preset resets the array
in every frame. A 5-bit current trim on every row output, set by a calibration
sequencer at start-up, takes out the rows' offsets.

```
 in[7:0] -> cal_switch x8 - g[7:0] -> wta_array - out[7:0] -+-> slicer x8 -> win[7:0]
   vcal -------'  ^ cal                 ^ vb  ^ preset_b   '-- trim_dac x8 (sink on out[i])
 iref -> bias_mirror - vb, vbdac -------'     |                     ^ trim[39:0]
 clk -> dapsel_sequencer (rst_n, start) -- preset_b, cal, trim -----'   <-- win[7:0]
```

## Results

The figures below are from `signoff run signoff/dapsel.toml` of 2026-12-23,
which ended SIGNOFF OPEN. Every row ran on the schematic netlists with
estimated wiring, because the array is not drawn yet. Rows marked "not
measured" belong to parts that are not built (the model, the sequencer's
bench, reset test and flow), and they stand on signoff/pending with the rest
of the open work.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Eight inputs in a 10 mV staircase from vlow, trims at mid-code: share of frames with exactly one winner, the highest (typical) | at least 1 | 1 |  | tt vlow=1.0 | 1 | 1 | met on the schematic |
| Eight inputs in a 10 mV staircase from vlow, trims at mid-code: share of frames with exactly one winner, the highest | at least 1 | 1 |  | tt vlow=1.0 | 1 | 1 | met on the schematic |
| Trims at mid-code, one input 1 mV above seven at vcm: share of frames with exactly one winner, the leader | at least 1 | 1 |  | tt vcm=1.0 | 1 | 1 | met on the schematic |
| Trims at mid-code, one input 1 mV ahead: preset release to the leader's slicer output crossing mid-supply | at most 100 | 31.376 | ns | ff_hot vcm=1.0 | 16.198 | 31.376 | met on the schematic |
| Rounds until every row has won, inputs tied to vcal, sequencer in the loop | at most 64 | 30 |  | ff_hot sample 1 | 15 | 30 | met on the schematic |
| Lowest trim code that calibration leaves | at least 1 | 9 |  | ss_cold sample 1 | 9 | 12 | met on the schematic |
| Highest trim code that calibration leaves | at most 30 | 15 |  | tt sample 1 | 15 | 15 | met on the schematic |
| Least lead over seven equal inputs that wins for every row after trim, plus 3 sigma of the block's own estimated noise | at most 3 | 1.855 | mV | ff_hot sample 3 | 0.976 | 1.855 | met on the schematic |
| Detectability after trim, stretch goal | at most 1.5 | 1.855 | mV | ff_hot sample 3 | 0.976 | 1.855 | missed on the schematic (stretch) |
| Model detectability after trim against the transistors, same corner and sample | at most 1 |  | mV |  |  |  | not measured |
| 5 mV lead: preset release to the winner's slicer output crossing mid-supply | at most 20 | 18.46 | ns | ff_hot vcm=1.0 | 10.723 | 18.46 | met on the schematic |
| Decision time with a 5 mV lead, stretch goal | at most 10 | 18.46 | ns | ff_hot vcm=1.0 | 10.723 | 18.46 | missed on the schematic (stretch) |
| Supply power with the reference current, 1 MHz frames | at most 0.4 | 0.38862 | mW | tt | 0.38862 | 0.38862 | met on the schematic |
| Self-checking bench of the sequencer around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Stock OpenROAD flow on sky130_fd_sc_hd: routing and antenna violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Two inputs 3 mV apart at 1.3 V, six at 1.0 V, nominal devices: share of frames with exactly one winner, the brighter | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Two inputs 3 mV apart at 1.3 V, six at 1.0 V, untrimmed mismatch: share of frames with exactly one winner, the brighter | at least 1 | 0.88889 |  | tt sample 2 | 0.88889 | 1 | missed on the schematic |

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, builds the sequencer for d_cosim and runs the whole circuit at the typical corner with nominal devices (staircase, lead, decide, power, twospot), printing each bench's figures |
| `make test` | Installs the Python packages it uses, runs the unit tests and `signoff run` on every configuration in signoff/ |
| `make crossings` | Runs the frame benches at corner crossings outside CI and keeps the result in doc/records/crossings.txt |

The project needs these tools on the machine: `signoff` (the sign-off command),
ngspice 45 with XSPICE d_cosim, xschem, Verilator, Icarus Verilog and the SKY130
PDK under `$PDK_ROOT`. Python packages (numpy, scipy, pytest) come from
requirements.txt. `signoff run` ends with its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything failing stands on
signoff/pending, which every run prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: wta_row, bias_mirror, trim_dac, cal_switch, slicer |
| spice/ | wta_array and dapsel_core, hand-written SPICE |
| rtl/ | dapsel_sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and the bench fixture |
| dapsel/ | Python measurements and the trim bench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, design review, sequencer description, failure notes |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
