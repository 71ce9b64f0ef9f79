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
