// Self-checking testbench of dapsel_sequencer around the real-number model of dapsel_core
`timescale 1ns / 1ps

module seqbench;

  localparam int ROWS = 8;
  localparam int FRAME = 1000;
  localparam int MID_CODE = 16;
  localparam int ROUND_CAP = 64;
  localparam int FRAMES_TO_DONE = ROUND_CAP + 3;
  localparam logic [7:0] EVERY_ROW = 8'hFF;
  localparam real VCAL = 1.15;
  // A lead this close to the noise bound may fall either way through rounding in the model.
  localparam real ROUNDING_MV = 1e-6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [7:0]  win;
  logic [7:0]  model_win;
  logic [7:0]  forced_win = '0;
  logic        forcing = 1'b0;
  logic        preset_b;
  logic        cal;
  logic [39:0] trim;
  logic        done;
  logic        all_won;
  logic [6:0]  rounds;
  real         in_v [ROWS];
  real         vcal = VCAL;

  assign win = forcing ? forced_win : model_win;

  dapsel_sequencer sequencer (.clk, .rst_n, .start, .win, .preset_b, .cal, .trim, .done, .all_won, .rounds);
  dapsel_model model (.in_v, .vcal, .preset_b, .cal, .trim, .win(model_win));

  always #(FRAME / 2) clk = ~clk;

  int    failures = 0;
  int    frame = 0;
  string case_name = "start-up";
  real   file_offset_mv [ROWS];

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s frame %0d: %s", case_name, frame, what);
  endtask

  function automatic int trim_code(input int row);
    return int'(trim[5*row +: 5]);
  endfunction

  // Expected state, from the round rule
  int         expected_code [ROWS];
  logic [7:0] expected_won;
  int         expected_rounds;
  logic       expected_cal;
  logic       expected_done;
  logic       expected_all_won;
  logic       start_seen;
  logic       start_before;

  task automatic expect_reset();
    for (int row = 0; row < ROWS; row++) expected_code[row] = MID_CODE;
    expected_won = '0;
    expected_rounds = 0;
    expected_cal = 1'b0;
    expected_done = 1'b0;
    expected_all_won = 1'b0;
    start_seen = 1'b0;
    start_before = 1'b0;
  endtask

  function automatic logic one_hot(input logic [7:0] word);
    return word != '0 && (word & (word - 8'd1)) == '0;
  endfunction

  // One sampling edge. start is taken at one edge and the search begins at the next, and
  // that edge is no round of an earlier search.
  task automatic expect_edge(input logic [7:0] word, input logic start_now);
    logic begin_search;

    begin_search = start_seen && !start_before;
    start_before = start_seen;
    start_seen = start_now;

    if (begin_search) begin
      for (int row = 0; row < ROWS; row++) expected_code[row] = MID_CODE;
      expected_won = '0;
      expected_rounds = 0;
      expected_cal = 1'b1;
      expected_done = 1'b0;
      expected_all_won = 1'b0;
    end else if (expected_cal) begin
      if (one_hot(word)) begin
        for (int row = 0; row < ROWS; row++)
          if (word[row] && expected_code[row] > 0) expected_code[row]--;
        expected_won |= word;
      end
      expected_rounds++;
      if (expected_won == EVERY_ROW || expected_rounds == ROUND_CAP) begin
        expected_cal = 1'b0;
        expected_done = 1'b1;
        expected_all_won = expected_won == EVERY_ROW;
      end
    end
  endtask

  // Rows the model may name at a release
  // The model names the highest row unless its lead is inside the noise, and then any row
  // within the noise of the highest.
  logic [7:0] allowed;
  logic       predicting = 1'b0;

  task automatic predict();
    real level [ROWS];
    real top;

    top = -1e9;
    for (int row = 0; row < ROWS; row++) begin
      level[row] = model.offset_mv[row] + (expected_code[row] - MID_CODE) * model.step_mv[row];
      if (level[row] > top) top = level[row];
    end
    allowed = '0;
    for (int row = 0; row < ROWS; row++)
      if (top - level[row] < model.noise_mv + ROUNDING_MV) allowed[row] = 1'b1;
  endtask

  always @(negedge clk) begin
    predicting = !forcing && expected_cal && rst_n;
    if (predicting) predict();
  end

  // Sampling edges
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      expect_reset();
    end else begin
      frame++;
      if (predicting) begin
        if (!one_hot(win)) fail($sformatf("the model's win is %b, not one row", win));
        else if ((win & allowed) == '0) fail($sformatf("the model named win %b, the offsets allow %b", win, allowed));
      end
      predicting = 1'b0;
      expect_edge(win, start);
    end
  end

  // Outputs against the expected state
  task automatic compare();
    for (int row = 0; row < ROWS; row++)
      if (trim_code(row) !== expected_code[row])
        fail($sformatf("code of row %0d is %0d, expected %0d", row, trim_code(row), expected_code[row]));
    if (rounds !== 7'(expected_rounds)) fail($sformatf("rounds is %0d, expected %0d", rounds, expected_rounds));
    if (cal !== expected_cal) fail($sformatf("cal is %b, expected %b", cal, expected_cal));
    if (done !== expected_done) fail($sformatf("done is %b, expected %b", done, expected_done));
    if (all_won !== expected_all_won) fail($sformatf("all_won is %b, expected %b", all_won, expected_all_won));
    if (preset_b !== ~clk) fail($sformatf("preset_b is %b with clk %b", preset_b, clk));
  endtask

  always @(posedge clk) #100 compare();
  always @(negedge clk) #100 if (preset_b !== 1'b1) fail($sformatf("preset_b is %b in the low half", preset_b));
  always @(negedge rst_n) #1 compare();

  // Case steps
  real offset_mv [ROWS];

  task automatic apply_offsets();
    for (int row = 0; row < ROWS; row++) model.offset_mv[row] = offset_mv[row];
  endtask

  // start is high across exactly one rising edge, and we return just after the edge that
  // begins the search.
  task automatic begin_search();
    @(negedge clk);
    #300 start = 1'b1;
    @(posedge clk);
    #300 start = 1'b0;
    @(posedge clk);
    #1;
  endtask

  task automatic wait_done();
    for (int count = 0; count < FRAMES_TO_DONE && !expected_done; count++) @(posedge clk);
    #200;
    if (!done) fail($sformatf("no done within %0d frames", FRAMES_TO_DONE));
  endtask

  // The codes must hold as the search left them while normal frames go on.
  task automatic hold_after_done(input int frames);
    int kept [ROWS];
    logic [6:0] kept_rounds;

    for (int row = 0; row < ROWS; row++) kept[row] = trim_code(row);
    kept_rounds = rounds;
    repeat (frames) @(posedge clk);
    #200;
    for (int row = 0; row < ROWS; row++)
      if (trim_code(row) != kept[row])
        fail($sformatf("code of row %0d moved from %0d to %0d after done", row, kept[row], trim_code(row)));
    if (rounds != kept_rounds || !done || cal) fail("the search state moved after done");
  endtask

  task automatic expect_end(input logic want_all_won, input int want_rounds);
    if (all_won !== want_all_won) fail($sformatf("all_won at the end is %b, expected %b", all_won, want_all_won));
    if (want_rounds >= 0 && rounds !== 7'(want_rounds))
      fail($sformatf("rounds at the end is %0d, expected %0d", rounds, want_rounds));
  endtask

  task automatic show_end();
    $display("%s: done %b, all_won %b, rounds %0d, codes %0d %0d %0d %0d %0d %0d %0d %0d", case_name, done, all_won,
             rounds, trim_code(0), trim_code(1), trim_code(2), trim_code(3), trim_code(4), trim_code(5), trim_code(6),
             trim_code(7));
  endtask

  task automatic expect_code(input int row, input int want);
    if (trim_code(row) !== want)
      fail($sformatf("code of row %0d at the end is %0d, expected %0d", row, trim_code(row), want));
  endtask

  // Bench-driven rounds
  // Each word is set in the low half, as the slicers would, and cleared a model hold after the edge.
  localparam int FORCED_ROUNDS = 13;
  logic [7:0] forced [FORCED_ROUNDS];

  task automatic force_rounds();
    for (int index = 0; index < FORCED_ROUNDS; index++) begin
      @(negedge clk);
      #50 forced_win = forced[index];
      @(posedge clk);
      #(model.hold_ns) forced_win = '0;
    end
  endtask

  int handicaps;

  initial begin
    expect_reset();
    for (int row = 0; row < ROWS; row++) in_v[row] = VCAL;
    #1;
    for (int row = 0; row < ROWS; row++) file_offset_mv[row] = model.offset_mv[row];

    #9 rst_n = 1'b0;
    #390 rst_n = 1'b1;

    // Typical offsets, with start held over four edges, which must begin one search only
    case_name = "typical";
    @(negedge clk);
    #300 start = 1'b1;
    repeat (4) @(posedge clk);
    #300 start = 1'b0;
    wait_done();
    expect_end(1'b1, -1);
    if (rounds < ROWS) fail($sformatf("every row won in %0d rounds", rounds));
    show_end();
    hold_after_done(3);

    // With equal offsets every lead is inside the noise until a row has been handicapped, and one
    // step is larger than the noise, so every row wins exactly once and ends at 15.
    case_name = "equal";
    for (int row = 0; row < ROWS; row++) offset_mv[row] = 0.0;
    apply_offsets();
    begin_search();
    wait_done();
    expect_end(1'b1, ROWS);
    for (int row = 0; row < ROWS; row++) expect_code(row, MID_CODE - 1);
    show_end();

    // Row 5 sits 80 mV below the rest, more than 64 handicaps can close, so the cap ends the
    // search with row 5 at 16 and the 64 handicaps spread over the other rows.
    case_name = "capped";
    for (int row = 0; row < ROWS; row++) offset_mv[row] = row == 5 ? -80.0 : file_offset_mv[row];
    apply_offsets();
    begin_search();
    wait_done();
    expect_end(1'b0, ROUND_CAP);
    expect_code(5, MID_CODE);
    handicaps = 0;
    for (int row = 0; row < ROWS; row++) handicaps += MID_CODE - trim_code(row);
    if (handicaps != ROUND_CAP) fail($sformatf("%0d handicaps in %0d single-winner rounds", handicaps, ROUND_CAP));
    if (sequencer.won !== 8'hDF) fail($sformatf("won is %b, expected every row but 5", sequencer.won));
    show_end();
    hold_after_done(3);

    // Row 2 sits 40 mV above the rest and still leads at code 0, so it wins every round and
    // its code must stay at 0 for the last 48.
    case_name = "saturation";
    for (int row = 0; row < ROWS; row++) offset_mv[row] = 0.0;
    offset_mv[2] = 40.0;
    apply_offsets();
    begin_search();
    wait_done();
    expect_end(1'b0, ROUND_CAP);
    for (int row = 0; row < ROWS; row++) expect_code(row, row == 2 ? 0 : MID_CODE);
    show_end();

    // rounds with no winner and with several, driven by the bench
    case_name = "none and two";
    forced = '{8'h00, 8'h05, 8'h01, 8'hFF, 8'h00, 8'h02, 8'h04, 8'h08, 8'h10, 8'h20, 8'h40, 8'h81, 8'h80};
    forcing = 1'b1;
    begin_search();
    force_rounds();
    #200;
    expect_end(1'b1, FORCED_ROUNDS);
    for (int row = 0; row < ROWS; row++) expect_code(row, MID_CODE - 1);
    show_end();
    forcing = 1'b0;

    // A start taken in round 6 begins again from 16, and the edge that begins it is no round.
    case_name = "restart";
    for (int row = 0; row < ROWS; row++) offset_mv[row] = file_offset_mv[row];
    apply_offsets();
    begin_search();
    repeat (5) @(posedge clk);
    begin_search();
    #100;
    if (rounds !== 7'd0 || !cal || trim !== {ROWS{5'(MID_CODE)}})
      fail($sformatf("the new search began with rounds %0d, cal %b, trim %h", rounds, cal, trim));
    wait_done();
    expect_end(1'b1, -1);
    show_end();

    // reset in the middle of a search, then a whole search after it
    case_name = "reset";
    begin_search();
    repeat (7) @(posedge clk);
    #200 rst_n = 1'b0;
    #2;
    if (cal || done || all_won || rounds !== 7'd0 || trim !== {ROWS{5'(MID_CODE)}})
      fail($sformatf("reset left cal %b, done %b, all_won %b, rounds %0d, trim %h", cal, done, all_won, rounds, trim));
    repeat (2) @(posedge clk);
    #300 rst_n = 1'b1;
    begin_search();
    wait_done();
    expect_end(1'b1, -1);
    show_end();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
