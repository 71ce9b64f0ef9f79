Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, and each finding was then worked into the design.
A later review of the plan added case SR1, a review of the layout,
model and logic stages after the first whole circuit added LR1 to LR5, and a
review of the stage after the drawn array added NR1 to NR4. The table gives the failing case,
its severity, what was done about it and the test or run that covers it.
"Pending" names the part that will bring the cover, and that part stands on
the pending list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The search stops at the 64-round cap with a row that never won and
       reports codes between 1 and 16, so every calibration row would pass.
       The code_max row can never fail, because codes only fall from 16.
     - Blocks a row (false pass)
     - The calibrate bench prints 65 rounds whenever all_won is low at done.
       code_max stays as a guard against a wrong-direction handicap.
     - Unit test of the calibrate figure code (tests/test_rounds.py), and
       the capped case of the sequencer's testbench (seqbench), whose model
       offsets need more than 64 rounds: all_won low, rounds 64, codes kept,
       and the calibrate figure rule gives 65 on that end state (row
       sequencer_bench).
   * - DR2
     - The edge out tracks carry 3 to 9 fF more than the inner ones, so the
       edge rows lose by 1.3 to 4 mV and the 1 mV lead fails after layout.
     - Blocks a row after layout
     - Every out track runs between equal grounded shields with equal stubs,
       and the extracted C of out[i] must match within 0.5 fF. The schematic
       carries 45 fF of estimated wiring on every out.
     - The array bench on the extracted array (per-net capacitance of
       out[7:0] and g[7:0] with goals of 0.5 fF, and the row
       row_offset_spread), and the lead bench on the extracted array.
   * - DR3
     - Every loser first falls to the trough v* before climbing back. A
       slicer threshold between v* and the losers' resting level fires all
       eight slicers during the common fall.
     - Blocks a row
     - v* is the lowest level a loser reaches. Loads are low-VT in weak
       inversion, inputs regular-VT, and the slicer threshold sits in
       V_L + 0.15 V to v* - 0.1 V (numbers in the design notes). A frame is
       correct only if no loser's win crosses vdd/2.
     - staircase, lead and decide count any loser crossing as a wrong frame
       and print the lowest loser out (lowest_loser_v). One run of each at
       ff, 85 C, 1.62 V by ``make crossings``.
   * - DR4
     - With 2.0 mV of offset sigma and a 0.75 mV LSB the worst of five seeds
       misses 55 rounds one time in three.
     - Costs margin
     - Untrimmed offset sigma held near 1.5 mV, rounds budgeted as the
       worst of five seeds.
     - The trim bench prints the untrimmed offsets. ``make calibrations``
       runs 5000 model calibrations a corner at each corner's measured sigma
       and step and records the shares above 55 and 64 rounds and below
       code 3 (calibration record).
   * - DR5
     - About 250 frames of about 3 s each put one trim run over 12 minutes
       and CI past its time on 2 cores.
     - Blocks CI time
     - Runs are budgeted by frames. Trim uses short frames, brackets each
       bisection from the searched code and drives static trim bits without
       kit buffers. Faults aim at short benches.
     - The trim bench prints its frame count and CPU time. Frames and CPU
       time of trim and calibrate at ss_cold and of the whole run are kept
       with each landing's closing record.
   * - DR6
     - The 10 kOhm source resistors use up the noise budget before the
       block's own noise is counted.
     - Costs margin
     - Only the block's own noise, with the source resistors noiseless,
       enters the detectability. The noise with the source is stated apart.
     - The trim bench prints both .noise estimates at every corner.
   * - DR7
     - win is sampled at the clk edge that starts preset, so the path clk,
       preset_b, out rising, win falling is the only hold margin, and the
       d_cosim run cannot show it.
     - Costs margin
     - That delay is budgeted at 1 ns or more at ff_hot, and the flow's SDC
       takes its minimum input delay on win from it.
     - decide prints hold_ns at each corner. The flow's SDC takes 0.62 ns as
       win's minimum input delay, and flow_hold_slack holds the flow's hold
       slack over its slow and fast libraries with a 5 % derate.
   * - DR8
     - A frame whose leader never crosses makes a failed measure that drops
       out, so the worst is taken over the other frames.
     - Blocks a row (false pass)
     - Every printed worst is taken over every frame's own measure, and a
       missing one voids the figure.
     - tests/test_frames.py (a wrong winner voids decision_ns). The planted
       fault row3_self_load fails staircase_tt.
   * - SR1
     - A spot on two columns (1.300 V and 1.297 V, six inputs at 1.0 V)
       leaves each bright row with one active load for 60 uA, so both
       outputs fall below v* of equal inputs and can cross the slicer
       threshold together.
     - Blocks the main function
     - The two-spot trough is defined and measured. The loads (W/L 12) and
       the slicer threshold were chosen with it in view, and the dark rows'
       trim current pulls their outputs down far enough to turn on part of
       the bright rows' other loads.
     - The project rows two_spot (twospot bench, nominal devices, every
       corner), two_spot_mismatch (untrimmed, five samples, a listed miss)
       and two_spot_trimmed (the same case after the trim bench's search,
       five samples, printed at every corner and judged at tt), which is
       out of reach with the current-sink trim (failure note on two-spot
       frames after trim). The 0.1 V margin of the trough over
       the slicer threshold is the project row two_spot_margin, missed at
       ss_cold (see NR3).
   * - LR1
     - Straight out tracks on one metal sit in a line, so a gate stub from
       the n-well strip to track j crosses j + 1 shields. out[7] would carry
       1.4 to 1.7 fF more than out[0], with 0.45 to 0.65 mV of systematic
       offset gradient across the rows.
     - Blocks the out-capacitance rule and the array's offset row
     - Every tap, gate or drain, runs across the whole bundle to a landing
       beyond the far shield, so every out net has the same crossings. The
       load order rotates with the row only to give every slice the same
       pattern.
     - The array bench on the extracted array prints each out[i] and g[i]
       capacitance, with goals of 0.5 fF on each group's spread (tests in
       tests/test_array.py), and the row row_offset_spread (the eight rows'
       least winning leads, nominal devices, 0.5 mV at every corner).
   * - LR2
     - The trim bench included the schematic wta_array with its estimated
       wiring, so under a layout it would print a schematic figure or see
       two definitions. out[7:0] and vc were not labelled as ports.
     - Blocks the extracted rows and the model row
     - wta_array is the listed cell with its layout, and every deck and the
       trim bench take it from the netlist that signoff supplies. All 21
       ports are labelled on metal in the top cell.
     - A unit test that the trim bench's deck holds no wta_array of its own
       when a netlist is given (tests/test_trim.py). LVS of the array. Every trim run of the
       sign-off run uses the extracted array.
   * - LR3
     - With equal offsets the model's lead is 0 and its decision time is
       infinite. A model that always names one winner cannot give the
       sequencer's bench its two-winner and no-winner rounds. The hold loop
       is shorter at -40 C, the flow's fast library temperature, than at
       85 C.
     - Blocks the logic's bench, costs hold margin
     - The model takes max(lead, noise sigma), the bench drives win itself
       for the two-winner and no-winner rounds, and the model's win falls a
       measured hold delay after preset_b. The hold loop is measured at
       ff, -40 C, 1.98 V as well, and the lower figure sets the SDC.
     - hold_ns of the frame benches at ff, -40 C, 1.98 V by ``make
       crossings``. The 1 ns budget is missed (margin_hold on the pending
       list). The sequencer's testbench has an equal-offsets case (the
       model's lead inside the noise) and rounds with two winners and with
       none that it drives itself (row sequencer_bench). flow_hold_slack
       with the 0.62 ns minimum input delay on win. tests/test_model.py
       checks the model's decision time against its equation, with the
       noise floor inside it.
   * - LR4
     - Extraction and resizing re-draw the mismatch of every fixed seed. At
       an untrimmed sigma of 2.7 trim steps the worst of five seeds misses
       64 rounds in about 8 % of re-draws.
     - Blocks a row at a re-draw
     - Untrimmed offset sigma over the trim step held to 2.0 or less at
       every corner. Decision time is not bought with load area.
     - The trim bench's offset_sigma_mv and lsb_mv at every corner. The
       2.0 target is missed on some samples (margin_offset_step on the
       pending list). The model's calibration sweep (``make
       calibrations``) at each corner's RMS sigma and mean step and at the
       worst sample's ratio, with its record.
   * - LR5
     - Every model figure comes from the trim bench, so the circuit fault
       that must move a model figure had no short row to aim at.
     - Blocks CI or a required fault
     - A project row on the trim bench at tt alone with nominal devices holds
       a model figure, and that fault aims at it.
     - The project row trim_step_nominal (row 0's trim step, tt, nominal
       devices, one trim run) and the planted fault dac_diode_half (the
       DAC diode of the bias mirror drawn with half its units), which
       doubles the step. The rerun time and the whole CI time are kept
       with the landing's closing record.
   * - NR1
     - If the tails are switched off during preset at their gates or
       sources, 2560 um2 of tail gate must refill through vb from the 10 uA
       diode at release. That is the ratio that sagged vbdac by 134 mV in
       the DAC's first cut, so the rows would decide on a few per cent of
       I_B and the decision at ff_hot would run well past 20 ns.
     - Blocks a row
     - A tail switch, if one is used, sits only between each row's tail
       drains and vc, where it drops at most 30 mV at ss_cold with 1.0 V
       inputs. The tails' gates and sources never move.
     - The release deck (``make release``, two decide frames on the
       schematic rows with vb, vc, the outputs and row 0's switch current
       saved at tt, ss_cold and ff_hot), which prints the tail current 2 ns
       after release against its settled value and the switch's drop, and
       the trim bench's
       start_lead_error_mv (row 0's lead from the operating-point start
       against the same frame after a full frame).
   * - NR2
     - Spending the saved current on 1.5 I_B shrinks the trim step by about
       1.29, because the input device's g_m grows about as I^0.6 (1.0 to
       0.78 mV at tt, 0.58 to 0.66 mV at ss_cold). Sigma over step then
       reaches about 3.5, and a re-draw of the fixed seeds misses 64 rounds
       about one time in 14.
     - Costs margin on a locked row
     - The trim step stays within 0.75 to 1.3 mV at every corner. A larger
       I_B gets a trim unit scaled with the input device's g_m and is paid
       for inside 0.32 mW, and every candidate states its step and sigma
       over step.
     - The trim bench's lsb_mv and offset_sigma_mv at every corner, the
       project row trim_step_nominal, and ``make calibrations`` at the new
       ratio.
   * - NR3
     - In the two-spot state a single load holds each bright row, so every
       uA added to I_B puts 4 uA through it. At 30 uA a row the trough at
       ss_cold falls by about 70 mV to 0.61 V, under V_M, and the frame is
       two-hot. The margin is also short at ff, 85 C, 1.62 V (0.935 V
       against 0.876 V). A trim unit that follows the row current adds sink
       on the bright rows and takes it from the dark rows, which hold the
       trough up.
     - Blocks a row
     - The loads are sized for 4 I_B plus the bright row's trim before any
       current is spent. Every candidate states its trough at tt and at ff,
       85 C, 1.62 V and its hold loop at ff, -40 C, 1.98 V, and a following
       trim is sized with the trough recomputed.
     - The project row two_spot_margin (twospot bench, the losing bright
       row's lowest out less V_M of a spare slicer in the same deck,
       nominal devices, every corner), missed at ss_cold and on the pending
       list, and ``make crossings``.
   * - NR4
     - DAC units spread over an array behind five bit switches leave long
       bit nodes of 1 to 2 fF that join out only while their bit is on. A
       fF on out weighs about 0.3 of a step, so the step from code 16 to
       15, which connects three more nodes, comes out two to three times its
       weight, and steps that drop bit 0 come out short. The DAC's own
       current row, the core's spread at code 16 and the out-capacitance
       goal would all pass it.
     - Blocks a row, false pass of the DAC's own row
     - Short bit nodes, or a switch beside every unit so that the long wire
       is out itself. The capacitance that each code connects to out is
       printed from the extraction, and it may change by at most 0.3 fF
       between neighbouring codes.
     - Not built yet. It belongs to the drawn core, which will print that
       figure from its extraction with its own tests and run
       trim_step_nominal, lsb_mv and model_error_mv on the drawn core.
