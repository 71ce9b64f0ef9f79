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

The figures below come from `signoff run signoff/dapsel.toml` at commit
3db7012, `signoff run signoff/wta_array.toml` at commit b81c613, whose array
is the same, and `signoff run` of signoff/trim_dac.toml and
signoff/slicer.toml at commit 3db7012. wta_array, trim_dac and slicer are
drawn (layout/, doc/layout.md), and every bench simulates their extractions
(capacitance only). bias_mirror and cal_switch stay schematic, and dapsel_core
carries estimated wiring for them and 13 fF on every out for the wire between
the drawn cells, which is why signoff labels every row "on the schematic".
The last column says what each figure comes from: the extracted cells, the
real-number model against them, the sequencer's RTL in
Icarus, or the gate netlist of the OpenROAD flow. Every row of the
specification is measured; what is open stands on signoff/pending.

| Row | Limit | Worst | Unit | Where | Range | Status | Netlist |
|---|---|---|---|---|---|---|---|
| Staircase of 10 mV, share of correct frames (typical) | at least 1 | 1 |  | tt vlow=1.0 | 1 to 1 | met | extracted cells |
| Staircase of 10 mV, share of correct frames | at least 1 | 1 |  | tt vlow=1.0 | 1 to 1 | met | extracted cells |
| One input 1 mV ahead, share of correct frames | at least 1 | 1 |  | tt vcm=1.0 | 1 to 1 | met | extracted cells |
| One input 1 mV ahead, decision time | at most 100 | 32.86 | ns | ff_hot vcm=1.0 | 13.15 to 32.86 | met | extracted cells |
| Calibration rounds, sequencer in the loop | at most 64 | 39 |  | ff_hot sample 2 | 13 to 39 | met | extracted cells |
| Lowest code left | at least 1 | 8 |  | tt sample 5 | 8 to 13 | met | extracted cells |
| Highest code left | at most 30 | 15 |  | tt sample 1 | 15 to 15 | met | extracted cells |
| Detectability after trim | at most 3 | 1.91 | mV | ff_hot sample 5 | 1.207 to 1.91 | met | extracted cells |
| Detectability after trim, stretch | at most 1.5 | 1.91 | mV | ff_hot sample 5 | 1.207 to 1.91 | missed (stretch) | extracted cells |
| Model detectability against the transistors | at most 1 | 0.65 | mV | ss_cold sample 5 | 0.025 to 0.65 | met | model against the extracted cells |
| Decision time, 5 mV lead | at most 20 | 17.56 | ns | ff_hot vcm=1.0 | 8.792 to 17.56 | met | extracted cells |
| Decision time, 5 mV lead, stretch | at most 10 | 17.56 | ns | ff_hot vcm=1.0 | 8.792 to 17.56 | missed (stretch) | extracted cells |
| Power with the reference current, 1 MHz | at most 0.4 | 0.3393 | mW | tt |  | met | extracted cells |
| Sequencer bench, failed checks | at most 0 | 0 |  | no corner |  | met | RTL and model, Icarus |
| Reset test, unknown outputs | at most 0 | 0 |  | no corner |  | met | RTL, Icarus |
| Flow violations | at most 0 | 0 |  | slow and fast |  | met | gate netlist, OpenROAD flow |
| Flow setup slack | at least 0 | 97.32 | ns | slow |  | met | gate netlist, OpenROAD flow |
| Flow hold slack | at least 0 | 0.15 | ns | fast |  | met | gate netlist, OpenROAD flow |
| Two-spot, nominal devices (project row) | at least 1 | 1 |  | tt vdd=1.62 | 1 to 1 | met | extracted cells |
| Two-spot trough above V_M, nominal devices, 1.62 to 1.98 V (project row) | at least 0.1 | 0.05483 | V | ss_cold vdd=1.62 | 0.05483 to 0.2288 | missed, listed | extracted cells |
| Slicer threshold inside the window, nominal devices (project row) | at least 0 | 0.1017 | V | ss_cold vcm=1.29 | 0.1017 to 0.5068 | met | extracted cells |
| Two-spot, untrimmed mismatch (project row) | at least 1 | 0.7778 |  | tt sample 2 | 0.7778 to 1 | missed, listed | extracted cells |
| Two-spot after trim (project row) | at least 1 | 0.929 |  | tt sample 5 | 0.929 to 1 | out of reach, listed | extracted cells |
| Two-spot split after trim, least split that the brighter needs (project row) | at most 3 | 4.6 | mV | ff_hot sample 5 | 1.975 to 4.6 | out of reach, listed | extracted cells |
| Trim step, nominal devices (project row) | 0.75 to 1.3 | 1.00 | mV | tt |  | met | extracted cells |
| wta_array: spread of the eight rows' least winning leads, nominal devices | at most 0.5 | 0.1 | mV | ss_cold | 0 to 0.1 | met | extracted array |
| wta_array: spread of the extracted out[7:0] capacitance (goal) | at most 0.5 | 0.126 | fF | | | met | extracted array |
| wta_array: spread of the extracted g[7:0] capacitance (goal) | at most 0.5 | 0.001 | fF | | | met | extracted array |
| trim_dac: largest step off the mean step, five samples | at most 0.5 | 0.22 |  | ss_cold sample 3 | 0.083 to 0.22 | met | extracted DAC |
| trim_dac: largest change of the wiring on out between neighbouring codes | at most 0.3 | 0.246 | fF | tt | | met | extracted DAC |
| slicer: least distance of V_M to the window's edges, five samples | at least 0 | 0.0823 | V | ss_cold sample 5 | 0.0823 to 0.4796 | met | extracted slicer |

signoff/dapsel.toml ends SIGNOFF OPEN: two_spot_margin, two_spot_mismatch,
two_spot_trimmed and two_spot_split stand on signoff/pending, the last two
recorded as out of reach by the records of three attempts at their causes
(failure note, Two-spot frames after trim), and all three planted faults are caught
(dac3_on_out4 by staircase_tt, dac_diode_half by trim_step_nominal at 1.95 mV,
code_wraps_at_zero by the sequencer bench with 50 failed checks).

signoff/wta_array.toml ends SIGNOFF PASS: zero DRC errors (KLayout deck and
Magic's full rules), LVS match (176 devices, 21 ports), and both planted
faults caught by LVS. signoff/trim_dac.toml and signoff/slicer.toml end
SIGNOFF PASS, each with zero DRC errors, an LVS match (36 devices and 8 ports,
2 devices and 4 ports) and its planted fault caught by LVS. The trim bench prints every row's offset before trim
(offset_rowN_mv), its least winning lead after trim at 1.0 V and 1.29 V
(lead_1v00_rowN_mv, lead_1v29_rowN_mv) and the start check
(start_lead_error_mv). `make crossings` at commit 2a19122 ran every bench at
the corner crossings the specification's ranges allow (doc/records/crossings.txt).
The design notes (Decision room) give the margins against the 20 % targets.

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, builds the sequencer for d_cosim and runs the whole circuit at the typical corner with nominal devices (staircase, lead, decide, power, twospot), printing each bench's figures |
| `make test` | Installs the Python packages it uses, runs the unit tests and `signoff run` on every configuration in signoff/ |
| `make layout` | Draws every cell of layout/ (wta_array, trim_dac, slicer) with Magic into build/layout/CELL.gds |
| `make layout-png` | Remakes doc/CELL.png of every drawn cell from its GDS |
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
