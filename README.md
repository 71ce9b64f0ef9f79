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

The figures below come from `signoff run signoff/dapsel.toml` and `signoff run
signoff/wta_array.toml` inside `.ci/run` on a clean clone of commit eaa5ae9,
with an empty HOME. wta_array is drawn (layout/wta_array.tcl, doc/layout.md),
and every bench simulates its extraction (capacitance only). The other four
blocks (bias_mirror, trim_dac, cal_switch, slicer) stay schematic with
estimated wiring, including 13 fF on every out, which is why signoff labels
every row "on the schematic". The last column says what each figure comes
from: the extracted array, the real-number model against it, the sequencer's
RTL in Icarus, or the gate netlist of the OpenROAD flow. Every row of the
specification is measured; what is open stands on signoff/pending.

| Row | Limit | Worst | Unit | Where | Range | Status | Netlist |
|---|---|---|---|---|---|---|---|
| Staircase of 10 mV from vlow, share of correct frames (typical) | at least 1 | 1 | | tt | 1 to 1 | met | extracted array |
| The same at every corner | at least 1 | 1 | | tt | 1 to 1 | met | extracted array |
| One input 1 mV ahead, share of correct frames | at least 1 | 1 | | tt | 1 to 1 | met | extracted array |
| One input 1 mV ahead, decision time | at most 100 | 37.14 | ns | ff_hot vcm=1.0 | 15.17 to 37.14 | met | extracted array |
| Calibration rounds, sequencer in the loop | at most 64 | 45 | | ff_hot sample 4 | 22 to 45 | met | extracted array |
| Lowest code left | at least 1 | 5 | | ff_hot sample 2 | 5 to 11 | met | extracted array |
| Highest code left | at most 30 | 15 | | tt sample 1 | 15 to 15 | met | extracted array |
| Detectability after trim (least winning lead plus 3 sigma of the .noise estimate) | at most 3 | 2.004 | mV | ff_hot sample 4 | 1.224 to 2.004 | met | extracted array |
| Detectability, stretch | at most 1.5 | 2.004 | mV | ff_hot sample 4 | 1.224 to 2.004 | missed (stretch) | extracted array |
| Model detectability against the transistors | at most 1 | 0.475 | mV | ss_cold sample 2 | 0.012 to 0.475 | met | model against the extracted array |
| Decision time, 5 mV lead | at most 20 | 19.80 | ns | ff_hot vcm=1.0 | 10.04 to 19.80 | met | extracted array |
| Decision time, stretch | at most 10 | 19.80 | ns | ff_hot vcm=1.0 | 10.04 to 19.80 | missed (stretch) | extracted array |
| Power with the reference current, 1 MHz | at most 0.4 | 0.308 | mW | tt | | met | extracted array |
| Sequencer bench, failed checks | at most 0 | 0 | | no corner | | met | RTL and model, Icarus |
| Reset test, unknown outputs | at most 0 | 0 | | no corner | | met | RTL, Icarus |
| Flow violations | at most 0 | 0 | | slow and fast | | met | gate netlist, OpenROAD flow |
| Flow setup slack | at least 0 | 97.32 | ns | slow | | met | gate netlist, OpenROAD flow |
| Flow hold slack | at least 0 | 0.15 | ns | fast | | met | gate netlist, OpenROAD flow |
| Two-spot, nominal devices (project row) | at least 1 | 1 | | tt | 1 to 1 | met | extracted array |
| Two-spot trough above V_M, nominal devices (project row) | at least 0.1 | 0.068 | V | ss_cold | 0.068 to 0.250 | missed, listed | extracted array |
| Two-spot, untrimmed mismatch (project row) | at least 1 | 0.889 | | tt sample 1 | 0.889 to 1 | missed, listed | extracted array |
| Two-spot after trim (project row) | at least 1 | 0.786 | | tt sample 4 | 0.786 to 1 | out of reach, listed | extracted array |
| Two-spot split after trim, least split that the brighter needs (project row) | at most 3 | 5.45 | mV | tt sample 4 | 1.45 to 5.45 | out of reach, listed | extracted array |
| Trim step, nominal devices (project row) | 0.75 to 1.3 | 0.9 | mV | tt | | met | extracted array |
| wta_array: spread of the eight rows' least winning leads, nominal devices | at most 0.5 | 0.15 | mV | ss_cold | 0 to 0.15 | met | extracted array |
| wta_array: spread of the extracted out[7:0] capacitance (goal) | at most 0.5 | 0.171 | fF | | | met | extracted array |
| wta_array: spread of the extracted g[7:0] capacitance (goal) | at most 0.5 | 0.001 | fF | | | met | extracted array |

The two-spot split row was added after that run. Its figure comes from
`signoff run signoff/dapsel.toml` at commit ae2d130, whose other dapsel rows
gave the same figures as the table (the trim bench also prints the split at
ss_cold, 1.73 to 5.05 mV, and ff_hot, 2.30 to 6.50 mV; the datasheet's trim
summary). In that run both two-spot rows after trim were judged at tt
alone; they are now judged at all three corners that the trim bench runs,
where the same run gives 0.786 (tt and ff_hot, sample 4) and 6.50 mV
(ff_hot sample 4) as their worst figures.

signoff/dapsel.toml ends SIGNOFF OPEN: two_spot_margin, two_spot_mismatch,
two_spot_trimmed and two_spot_split stand on signoff/pending, the last two
recorded as out of reach by the records of three attempts at their causes
(failure note, Two-spot frames after trim), and all three planted faults are caught
(dac3_on_out4 by staircase_tt, dac_diode_half by trim_step_nominal at 1.9 mV,
code_wraps_at_zero by the sequencer bench with 50 failed checks). The whole
.ci/run took 29 min 18 s of wall time and 166 min of CPU time on 8 cores.

signoff/wta_array.toml ends SIGNOFF PASS: zero DRC errors (KLayout deck and
Magic's full rules), LVS match (176 devices, 21 ports), and both planted
faults caught by LVS. The trim bench prints every row's offset before trim
(offset_rowN_mv), its least winning lead after trim at 1.0 V and 1.29 V
(lead_1v00_rowN_mv, lead_1v29_rowN_mv) and the start check
(start_lead_error_mv). `make crossings` at commit cc8bdbd ran every bench at
the corner crossings the specification's ranges allow, and every
specification row held there (doc/records/crossings.txt). The design notes
(Room to decide) give the margins against the 20 % targets.

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, builds the sequencer for d_cosim and runs the whole circuit at the typical corner with nominal devices (staircase, lead, decide, power, twospot), printing each bench's figures |
| `make test` | Installs the Python packages it uses, runs the unit tests and `signoff run` on every configuration in signoff/ |
| `make layout` | Draws wta_array with Magic into build/layout/wta_array.gds |
| `make layout-png` | Remakes doc/wta_array.png from that GDS |
| `make crossings` | Runs every bench at the corner crossings outside CI (trim and calibrate on two mismatch samples) and keeps the result in doc/records/crossings.txt |
| `make step-check` | Runs the first decide and twospot frames at ss_cold and ff_hot with the decks' own maximum step (0.25 and 0.33 ns) and with 50 ps, and keeps both with ngspice's analysis time in doc/records/step-check.txt |
| `make release` | Runs two decide frames around the release of the switched tails on the schematic rows at tt, ss_cold and ff_hot, prints the tail current 2 ns after release against its settled value and the kick on vb, and remakes doc/release.png |
| `make seqbench`, `make reset` | Runs the sequencer's self-checking testbench around the model, or its reset test, in Icarus |
| `make flow` | Runs the stock OpenROAD flow on the sequencer (sky130_fd_sc_hd, slow and fast libraries) and prints its violations and worst slacks |
| `make calibrations` | Runs 5000 model calibrations a corner at the offset sigma and trim step of a sign-off run's trim bench and keeps the record in doc/records/calibrations.txt |
| `make datasheet` | Remakes the tables and plots of doc/datasheet.md from a sign-off run, a decide sweep over the lead and the calibration record |

The project needs these tools on the machine: `signoff` (the sign-off command),
ngspice 45 with XSPICE d_cosim, xschem, Magic, netgen, KLayout (with its Python
module in `$PYTHON_EXE`), Verilator, Icarus Verilog, OpenROAD and Yosys with the
OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 PDK under
`$PDK_ROOT`. Python packages (numpy, scipy, matplotlib, pytest) come from
requirements.txt. `signoff run` ends with its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything failing stands on
signoff/pending, which every run prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: wta_row, bias_mirror, trim_dac, cal_switch, slicer |
| spice/ | wta_array and dapsel_core, hand-written SPICE |
| layout/ | Magic Tcl script of wta_array and the script that draws its picture |
| rtl/ | dapsel_sequencer, its d_cosim wrapper and the real-number model dapsel_model |
| benches/ | ngspice decks, the bench fixture and the SystemVerilog testbenches |
| flow/ | the script, configuration and constraints of the OpenROAD flow |
| dapsel/ | Python measurements and the trim bench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, sequencer description, records, failure notes |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
