// Many calibrations of dapsel_model with the sequencer in the loop, row offsets drawn at random
`timescale 1ns / 1ps

module model_calibrations;

  localparam int ROWS = 8;
  localparam int CODE_BITS = 5;
  localparam real VCAL = 1.15;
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

  dapsel_sequencer sequencer (
      .clk(clk), .rst_n(rst_n), .start(start), .win(win), .preset_b(preset_b),
      .cal(cal), .trim(trim), .done(done), .all_won(all_won), .rounds(rounds)
  );

  dapsel_model #(.SEED(1)) model (
      .in_v(in_v), .vcal(VCAL), .preset_b(preset_b), .cal(cal), .trim(trim), .win(win)
  );

  always #500 clk = ~clk;

  // One search from a start pulse, with the offsets already in the model
  task automatic calibrate(output int rounds_used, output int code_min);
    int frames;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(negedge clk);
    if (!cal) $fatal(1, "start did not begin a search");
    frames = 0;
    while (cal && frames < SEARCH_FRAMES) begin
      @(negedge clk);
      frames++;
    end
    if (cal || !done) $fatal(1, "calibration did not end within %0d frames", SEARCH_FRAMES);

    rounds_used = all_won ? int'(rounds) : 65;
    code_min = 31;
    for (int row = 0; row < ROWS; row++)
      if (trim[CODE_BITS*row +: CODE_BITS] < code_min) code_min = trim[CODE_BITS*row +: CODE_BITS];
  endtask

  initial begin
    string plan_path;
    string label;
    int    plan;
    int    count;
    int    seed;
    int    calibrations;
    int    rounds_used;
    int    code_min;
    real   sigma_mv;
    real   step_mv;

    if (!$value$plusargs("plan=%s", plan_path)) $fatal(1, "no +plan= file given");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed= given");
    for (int row = 0; row < ROWS; row++) in_v[row] = VCAL;

    #10 rst_n = 1'b0;
    #740 rst_n = 1'b1;

    // one line of the plan for each setting: label, sigma, step, count
    plan = $fopen(plan_path, "r");
    if (plan == 0) $fatal(1, "plan %s cannot be read", plan_path);
    while (!$feof(plan)) begin
      count = $fscanf(plan, "%s %f %f %d\n", label, sigma_mv, step_mv, calibrations);
      if (count == -1) break;
      if (count != 4 || sigma_mv < 0 || step_mv <= 0 || calibrations <= 0)
        $fatal(1, "plan %s: unreadable line for %s", plan_path, label);

      for (int row = 0; row < ROWS; row++) model.step_mv[row] = step_mv;
      repeat (calibrations) begin
        // $dist_normal returns an integer, so the draw is taken in units of 1e-6 sigma.
        for (int row = 0; row < ROWS; row++) model.offset_mv[row] = sigma_mv * 1e-6 * $dist_normal(seed, 0, 1000000);
        calibrate(rounds_used, code_min);
        $display("calibration %s %0d %0d", label, rounds_used, code_min);
      end
    end
    $fclose(plan);

    $display("calibrations_end");
    $finish;
  end

endmodule
