# Calibration sequencer

dapsel_sequencer is the small piece of logic beside the array. It makes preset_b from the frame clock, and at start-up it runs the trim search that handicaps each row until every row has won once. It is plain synthesisable SystemVerilog with an asynchronous active-low reset and one clock, so the same source goes through Verilator, Icarus and the stock OpenROAD flow on sky130_fd_sc_hd.

## Frames and rounds

Every frame is one period of the 1 MHz clk. While clk is high, preset_b is low and the array is held in preset. The falling edge releases it, the row with the highest input wins during the low half, and its win output stays high until the next rising edge. The sequencer samples win at that rising edge, which is also the edge that starts the next preset. preset_b is the inverse of clk through a single inverter, in every mode, including reset.

During a calibration every frame is one round. At the rising edge that closes a round the code registers read win directly.

| win at the sampling edge | Effect |
|---|---|
| Exactly one bit set | That row's code drops by one, saturating at 0, and the row is marked as having won |
| No bit set, or more than one | Nothing changes, but the round still counts |

A larger code sinks more current from the row output and favours that row, so lowering the winner's code handicaps it. Codes change only at the start of a preset phase, which gives the trim DAC 500 ns to settle before the next release.

The search stops at the sampling edge where the last row wins for the first time, or at the 64th round, whichever comes first. The codes are kept exactly as that edge leaves them, so the last winner's own handicap is included. At the same edge cal falls, done rises and all_won tells the two endings apart. rounds holds the number of rounds used, which is the round in which the last row first won when all_won is high, and 64 when the cap stopped the search.

## Starting, restarting and reset

| Question | Rule |
|---|---|
| How start is taken | A rising edge of start is sampled by one flop at a rising clk edge, and the search begins at the next rising edge. start must therefore be high across at least one rising edge, and a pulse of one frame is always enough. A start that stays high begins one search only. |
| When the first round is sampled | The edge that begins the search raises cal and loads every code with 16. That edge also starts a preset phase, so the inputs are tied to vcal for the whole preset (500 ns less the clock-to-output delay of cal) before the first release. Round 1 is sampled one frame after that edge, and round n after n frames. |
| What a new start does | A new start always begins again from 16, during a search or after it. The edge at which the new search begins is not counted as a round of the old one. |
| What reset does | rst_n low clears the search at once, lowers cal, done and all_won, zeroes rounds and returns every code to 16. |

One synchronising flop is enough for start because the state registers only read it a whole 1 µs frame later, which leaves a metastable sample ample time to settle.

As an example, the calibrate testbench holds rst_n low until 0.75 µs and raises start from 0.8 µs to 1.8 µs. The edge at 1 µs samples start, the search begins at 2 µs, round 1 is sampled at 3 µs, and a search that reaches the cap ends at 66 µs.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 1 MHz frame clock, 50 % duty |
| rst_n | in | Asynchronous reset, active low |
| start | in | A rising edge starts a calibration |
| win[7:0] | in | Slicer outputs, one-hot for the winner |
| preset_b | out | Inverse of clk |
| cal | out | High ties every input to vcal |
| trim[39:0] | out | Row i's code is trim[5i+4:5i] |
| done | out | The last search has finished |
| all_won | out | Every row won before the cap |
| rounds[6:0] | out | Rounds used by the last search |

## Registers

| Register | Reset value | Meaning |
|---|---|---|
| start_sampled, start_last | 0 | start as seen at the last two rising edges, whose difference is the restart |
| cal | 0 | A search is running |
| won[7:0] | 0 | Rows that have won in this search |
| rounds[6:0] | 0 | Rounds sampled in this search |
| done, all_won | 0 | How the last search ended |
| g_row[i].code[4:0] | 16 | Row i's trim code |

## Co-simulation

dapsel_cosim wraps the sequencer for the ngspice d_cosim model. It has one input vector, {win[7:0], start, rst_n, clk}, and one output vector, {rounds[6:0], all_won, done, trim[39:0], cal, preset_b}. d_cosim takes the pins of each vector most significant bit first, and the calibrate deck lists them in that order. `make cosim` builds build/cosim/dapsel_cosim.so with `ngspice vlnggen`. The shim that vlnggen compiles tests output bits with a 32-bit shift, which garbles every bit above 30 of a wider vector, so the build uses a copy of the shim with 64-bit shifts.

## Verification

tests/test_rounds.py runs the RTL in Icarus on the win sequences in tests/cases and compares its state after every sampling edge with the Python round rule in dapsel.rounds. The cases cover rows winning in turn, rounds with no winner or several, a row that never wins so the cap is hit, a last row that first wins in round 64, saturation at 0, and a restart both during a search and after it. Words shown before the search begins must not count as rounds.

The calibrate bench runs the sequencer's RTL through d_cosim on the whole circuit with every input tied to vcal, and stops half a frame after done. Its post script reads win before each sampling edge, replays the round rule on those words and requires the same codes at the core's trim pins after every round, and the same rounds, all_won and done at the end. It then prints the figures below.

| Figure | Meaning |
|---|---|
| calibrate.rounds | The round in which the last row first won, or 65 when the cap stopped the search with a row that never won |
| calibrate.code_min, calibrate.code_max | Lowest and highest code left by the search |
| calibrate.vc_mv | vc just before the last sampling edge, the analog figure that shows the mismatch draw |

The value 65 keeps a failed search from passing the rounds row of the specification, since the sequencer itself reports 64 in that case.

## Testbench, reset test and flow

### Self-checking testbench

benches/seqbench.sv places the sequencer around dapsel_model, with every input of the model tied to vcal. The bench keeps its own expected state from the round rule above (codes, won, rounds, cal, done and all_won), updates it from the win word at each sampling edge, and compares every output 100 ns after each rising edge and 1 ns after rst_n falls. At each release it also works out from the model's offsets, steps and the expected codes which rows the model may name. That is the highest row, or any row within the model's noise of the highest one, because the model breaks such ties at random. Every failed check prints a line that starts with FAIL and names the case and the frame, every case prints its end state, and the last line is `failures = N`. dapsel.logic then puts the capped case's printed end state through the calibrate bench's figure rule (dapsel/rounds.py), which must give 65 rounds because all_won is low. A different figure, or an end state that the rule refuses, adds one FAIL line to the count, and a missing or unreadable end line fails the bench.

| Case | Model offsets | Checked at the end, beside every round |
|---|---|---|
| typical | The parameter file, with start held high over four edges | One search only, every row won |
| equal | 0 on every row, so every lead is inside the noise | 8 rounds, every code 15 |
| capped | Row 5 at -80 mV, the rest from the file | 64 rounds, all_won low, row 5 at 16, 64 handicaps on the other rows, codes held for three frames after done, and 65 rounds from the calibrate figure rule |
| saturation | Row 2 at +40 mV, the rest at 0 | 64 rounds, all_won low, row 2 held at 0 for the last 48 rounds |
| none and two | The bench drives win itself: 00, 05, 01, FF, 00, 02, 04, 08, 10, 20, 40, 81, 80 | 13 rounds, every code 15 |
| restart | The file, with a new start taken in round 6 | The new search begins at 16 with rounds at 0, then every row wins |
| reset | The file, rst_n asserted in the middle of round 8 | Every output at its reset value 1 ns later, then a whole search after the release |

The parameter file tests/cases/seqbench_model.txt holds typical figures from the trim bench at tt, sample 1, in the sign-off of the drawn array: the eight offsets, lsb_mv (0.9 mV) as every row's step, tau_ns (3.377 ns), fall_ns (3.8 ns) and noise_block_uv (161.7 uV) as noise_mv. hold_ns is the decide bench's 1.001 ns at tt with vcm = 1.0 V from the same run. Only the ratio of swing_mv to gain matters in the model, so we set gain to 1 and swing_mv to 84.7 mV, which gives the decide bench's 13.36 ns for a 5 mV lead at tt (3.8 + 3.377 ln(84.7 / 5)).

Note that the trim bench prints offset_rowN_mv as the lead that a row needs in order to win, so a positive figure is a handicap, while the model adds its offset to the row's input. The file therefore holds the trim bench's offsets negated. With that sign, the typical case ends after 48 rounds with codes 10 9 12 8 10 15 7 9, against 46 rounds and 10 10 12 8 10 15 7 10 on the transistors in the same trim run.

### Reset test

benches/reset.sv runs the sequencer alone in Icarus. It powers up with rst_n, start and win unknown and the clock running, asserts rst_n in the middle of a frame, and samples every one of the 51 output bits 1 ns later, before any clock edge, and 100 ns after each of the next three rising edges. start is driven low before the release, and win stays unknown, as the slicers' outputs may be before the first preset. After the release the outputs are sampled twice a frame for four frames. It prints each output bit that was unknown or high-impedance at any sample and then `unknown_outputs = N`. The unit tests apply two deliberate test bugs to a copy of the sequencer (tests/cases/reset_*.patch). With rounds left out of the reset the count is 7, and with the code registers reset synchronously it is 40.

### Flow

flow/run.sh runs the stock OpenROAD flow from `$FLOW_HOME` out of tree, with flow/config.mk as DESIGN_CONFIG and the work folder under build/, up to the finish stage on two threads. It empties its work folder first, so a report from an earlier run can never be read. The flow's `make lvs` is not run, because it fails as installed. The sequencer is read with the slang front end.

| Setting | Value |
|---|---|
| Corners | slow (sky130_fd_sc_hd ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with HOLD_SLACK_MARGIN 0.1 ns |
| Clock | 1000 ns on clk, 0.1 ns uncertainty |
| Derate | 0.95 early, 1.05 late, set in flow/derate.tcl |
| win[7:0] | 600 ns max (the release at 500 ns plus 100 ns of decision), 0.62 ns min |
| start, rst_n | 900 ns max, 500 ns min, from bench logic that moves them in the low half |
| cal, trim | 400 ns max before the falling edge, so the DAC settles before the release |
| done, all_won, rounds | 500 ns max |

The minimum input delay on win is the shortest hold loop from the decide bench, 0.62 ns at ff, -40 C, 1.98 V in `make crossings` (doc/records/crossings.txt). The 0.75 ns at ff_hot is the other candidate, and we take the lower one because the flow's fast library is cold. The delay counts from the clk port and leaves out the inverter that makes preset_b, which only lengthens the real loop. preset_b itself is the frame clock on its way to the array, so no data check applies to it.

Each stage reloads the SDC that the stage before it wrote, and write_sdc leaves set_timing_derate out. The derate is therefore in flow/derate.tcl, which the flow sources after every read_sdc in place of the platform's setRC.tcl, and which sources setRC.tcl first.

dapsel.flow reads the figures from the flow's own output. violations is the detailed router's last count of DRC violations plus the last count of antenna nets, both from the route log (5_2_route.log). The slacks are the lowest over the paths in the finish report's `report_checks -path_delay max` and `-path_delay min` sections (6_finish.rpt), which OpenSTA gives as the worst path of each path group over both corners. Any report that is missing, older than the run or unreadable fails the bench.

### Results

| Figure | Value | Where | Run |
|---|---|---|---|
| seqbench.failures | 0 | | seqbench in the .ci/run of commit 32e998c |
| reset.unknown_outputs | 0 | | reset in the .ci/run of commit 32e998c |
| flow.violations | 0 | | flow in the .ci/run of commit 32e998c |
| flow.setup_slack_ns | 97.32 ns | slow, g_row[7].code[4] to trim[39] | the same flow run |
| flow.hold_slack_ns | 0.15 ns | fast, start_sampled to start_last | the same flow run |

The same flow run placed 558 cells (60 flip-flops) in a die of 11978 um2, and after its repairs every win input is buffered by a delay cell (clkdlybuf4s15_1). The planted logic fault (tests/faults/code_wraps_at_zero.patch) lets a code wrap from 0 to 31. On a patched copy of the project, `signoff sim signoff/dapsel.toml seqbench` printed `failures = 50`, 49 of them in the saturation case and one at the first check of the next case. In the .ci/run of commit 32e998c, signoff's faults check caught it with the same 50.
