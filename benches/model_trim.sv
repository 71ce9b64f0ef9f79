// Calibration and leads after trim of dapsel_model, with the sequencer in the loop
`timescale 1ns / 1ps

module model_trim;

  localparam int ROWS = 8;
  localparam int CODE_BITS = 5;
  localparam real VCAL = 1.15;
  localparam real RESOLUTION_MV = 0.05;
  localparam real BRACKET_MV = 12.8;
  localparam int SEARCH_FRAMES = 70;

  logic        clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [7:0]  win;
  logic        preset_b;
  logic        cal;
  logic [39:0] trim;
  logic        done;
  logic        all_won;
  logic [6:0]  rounds;
  real         in_v [ROWS];
  real         vcm_list [2];

  dapsel_sequencer sequencer (
      .clk(clk), .rst_n(rst_n), .start(start), .win(win), .preset_b(preset_b),
      .cal(cal), .trim(trim), .done(done), .all_won(all_won), .rounds(rounds)
  );

  dapsel_model #(.SEED(1)) model (
      .in_v(in_v), .vcal(VCAL), .preset_b(preset_b), .cal(cal), .trim(trim), .win(win)
  );

  always #500 clk = ~clk;

  // One frame at these inputs, judged on win at the sampling edge
  task automatic frame(input int row, input real vcm_v, input real lead_mv, output bit row_won);
    @(posedge clk);
    #1;
    for (int other = 0; other < ROWS; other++) in_v[other] = vcm_v + (other == row ? 1e-3 * lead_mv : 0.0);
    @(posedge clk);
    row_won = (win == 8'(1) << row);
  endtask

  // Least winning lead, or a missing one when the bracket does not hold it
  task automatic lead_search(input int row, input real vcm_v, output real lead_mv, output bit found);
    real low;
    real high;
    bit  row_won;

    low = -BRACKET_MV;
    high = BRACKET_MV;
    frame(row, vcm_v, low, row_won);
    found = !row_won;
    frame(row, vcm_v, high, row_won);
    found = found && row_won;
    while (found && high - low > RESOLUTION_MV * 1.000001) begin
      frame(row, vcm_v, 0.5 * (low + high), row_won);
      if (row_won) high = 0.5 * (low + high);
      else low = 0.5 * (low + high);
    end
    lead_mv = high;
  endtask

  initial begin
    int  frames;
    real lead_mv;
    bit  found;

    vcm_list = '{1.0, 1.29};
    for (int row = 0; row < ROWS; row++) in_v[row] = VCAL;

    // calibration from a start pulse
    #10 rst_n = 1'b0;
    #740 rst_n = 1'b1;
    #50 start = 1'b1;
    #1000 start = 1'b0;
    frames = 0;
    do begin
      @(negedge clk);
      frames++;
    end while (!(done && !cal) && frames < SEARCH_FRAMES);
    if (!done) $fatal(1, "calibration did not end within %0d frames", SEARCH_FRAMES);

    $display("model_rounds %0d", all_won ? int'(rounds) : 65);
    for (int row = 0; row < ROWS; row++) $display("model_code %0d %0d", row, trim[CODE_BITS*row +: CODE_BITS]);

    // leads after trim
    model.draw = 1'b0;
    foreach (vcm_list[k]) begin
      for (int row = 0; row < ROWS; row++) begin
        lead_search(row, vcm_list[k], lead_mv, found);
        if (found) $display("model_lead %.2f %0d %.3f", vcm_list[k], row, lead_mv);
        else $display("model_lead %.2f %0d none", vcm_list[k], row);
      end
    end

    $display("model_end");
    $finish;
  end

endmodule
