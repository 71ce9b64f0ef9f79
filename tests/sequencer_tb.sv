// Round-by-round trace of dapsel_sequencer on the win words of one case file
`timescale 1ns / 1ps

module sequencer_tb;

  localparam int FRAME = 1000;
  localparam int MAX_WORDS = 256;
  localparam int ROUNDS_SHOWN = 66;

  logic        clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [7:0]  win = 8'h00;
  logic        preset_b;
  logic        cal;
  logic [39:0] trim;
  logic        done;
  logic        all_won;
  logic [6:0]  rounds;

  logic [7:0]  words [MAX_WORDS];
  int          count;
  int          restart_at;
  string       case_file;

  dapsel_sequencer dut (.*);

  always #(FRAME / 2) clk = ~clk;

  task automatic show(input string label, input int number);
    $display("%s %0d trim=%h won=%b rounds=%0d done=%b all_won=%b cal=%b preset_b=%b clk=%b",
             label, number, trim, dut.won, rounds, done, all_won, cal, preset_b, clk);
  endtask

  // One start pulse from mid-frame, and the two edges that take it
  task automatic begin_search();
    start = 1'b1;
    @(posedge clk);
    #100 show("taken", 0);
    start = 1'b0;
    @(posedge clk);
    #100 show("begin", 0);
  endtask

  // Each word is set in the low half, as the slicers would, and cleared by the preset that follows
  task automatic feed(input int rounds_fed);
    for (int round = 1; round <= rounds_fed; round++) begin
      @(negedge clk);
      #20 win = (round <= count) ? words[round-1] : 8'h00;
      @(posedge clk);
      #2 win = 8'h00;
      #98 show("round", round);
    end
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_file)) $fatal(1, "no +case= given");
    if (!$value$plusargs("restart_at=%d", restart_at)) restart_at = 0;
    for (int index = 0; index < MAX_WORDS; index++) words[index] = 8'hxx;
    $readmemh(case_file, words);
    count = 0;
    while (count < MAX_WORDS && !$isunknown(words[count])) count++;
    $display("words %0d", count);

    // The slicers show a one-hot word before the search, which must not count as a round.
    win = 8'h01;
    #10 rst_n = 1'b0;
    #740 rst_n = 1'b1;
    #50 show("reset", 0);
    begin_search();
    win = 8'h00;

    if (restart_at > 0) begin
      feed(restart_at);
      @(negedge clk);
      #50 begin_search();
    end
    feed(ROUNDS_SHOWN);

    // Reset in the middle of a frame
    @(negedge clk);
    #100 rst_n = 1'b0;
    #10 show("reset", 1);
    $display("end");
    $finish;
  end

endmodule
