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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, builds the sequencer for d_cosim and runs the whole circuit at the typical corner (staircase, lead, decide, power, twospot), printing each bench's figures |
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
