// Reset test of dapsel_sequencer alone, counting outputs that stay unknown once rst_n is asserted
`timescale 1ns / 1ps

module reset_test;

  localparam int FRAME = 1000;
  localparam int OUTPUTS = 51;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start;
  logic [7:0]  win;
  logic        preset_b;
  logic        cal;
  logic [39:0] trim;
  logic        done;
  logic        all_won;
  logic [6:0]  rounds;

  dapsel_sequencer sequencer (.clk, .rst_n, .start, .win, .preset_b, .cal, .trim, .done, .all_won, .rounds);

  always #(FRAME / 2) clk = ~clk;

  // outputs, most significant first
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  assign outputs = {preset_b, cal, trim, done, all_won, rounds};

  function automatic string output_name(input int index);
    if (index == 50) return "preset_b";
    if (index == 49) return "cal";
    if (index >= 9) return $sformatf("trim[%0d]", index - 9);
    if (index == 8) return "done";
    if (index == 7) return "all_won";
    return $sformatf("rounds[%0d]", index);
  endfunction

  task automatic sample();
    for (int index = 0; index < OUTPUTS; index++)
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
  endtask

  initial begin
    // power-up with every input unknown and the clock already running
    rst_n = 1'bx;
    start = 1'bx;
    win = 'x;
    #2300 rst_n = 1'b0;

    // The reset is asynchronous, so the outputs must be known before the next clock edge.
    #1 sample();
    repeat (3) begin
      @(posedge clk);
      #100 sample();
    end

    // start is driven low before the release, while the slicers' win stays unknown.
    @(negedge clk);
    #200 start = 1'b0;
    #100 rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #100 sample();
      @(negedge clk);
      #100 sample();
    end

    for (int index = OUTPUTS - 1; index >= 0; index--)
      if (unknown[index]) $display("unknown after reset: %s", output_name(index));
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
