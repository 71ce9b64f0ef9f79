// dapsel_sequencer drives preset_b from the frame clock and runs the start-up trim search of the winner-take-all.
// A rising edge of start is sampled by one clk flop, and at the next rising edge cal rises and every code is loaded
// with 16, so the inputs sit at vcal through the whole preset before the first release and round 1 is sampled one
// frame after that edge. At each later rising edge a one-hot win lowers that row's code by one (saturating at 0) and
// marks the row, while any other pattern changes nothing but still counts as a round. The search ends when every row
// has won or after 64 rounds, and then cal falls and the codes hold until a new start, which begins again from 16.
module dapsel_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  win,
    output logic        preset_b,
    output logic        cal,
    output logic [39:0] trim,
    output logic        done,
    output logic        all_won,
    output logic [6:0]  rounds
);

  localparam int ROWS = 8;
  localparam int CODE_BITS = 5;
  localparam logic [CODE_BITS-1:0] MID_CODE = 5'd16;
  localparam logic [6:0] ROUND_CAP = 7'd64;

  logic            start_sampled;
  logic            start_last;
  logic            restart;
  logic            single_winner;
  logic [ROWS-1:0] won;
  logic [ROWS-1:0] won_next;
  logic            every_row_won;
  logic            last_round;

  // preset follows clk in every mode
  assign preset_b = ~clk;

  // start edge
  // One flop is enough here because its output has a whole 1 us frame to settle before anything reads it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sampled <= 1'b0;
      start_last    <= 1'b0;
    end else begin
      start_sampled <= start;
      start_last    <= start_sampled;
    end
  end

  assign restart = start_sampled & ~start_last;

  // round decision
  assign single_winner = (win != '0) && ((win & (win - 8'd1)) == '0);
  assign won_next      = single_winner ? (won | win) : won;
  assign every_row_won = &won_next;
  assign last_round    = every_row_won || (rounds == ROUND_CAP - 7'd1);

  // search control
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal     <= 1'b0;
      done    <= 1'b0;
      all_won <= 1'b0;
      rounds  <= '0;
      won     <= '0;
    end else if (restart) begin
      cal     <= 1'b1;
      done    <= 1'b0;
      all_won <= 1'b0;
      rounds  <= '0;
      won     <= '0;
    end else if (cal) begin
      won    <= won_next;
      rounds <= rounds + 7'd1;
      if (last_round) begin
        cal     <= 1'b0;
        done    <= 1'b1;
        all_won <= every_row_won;
      end
    end
  end

  // trim codes
  for (genvar row = 0; row < ROWS; row++) begin : g_row
    logic [CODE_BITS-1:0] code;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        code <= MID_CODE;
      end else if (restart) begin
        code <= MID_CODE;
      end else if (cal && single_winner && win[row] && code != '0) begin
        code <= code - 5'd1;
      end
    end

    assign trim[CODE_BITS*row +: CODE_BITS] = code;
  end

endmodule
