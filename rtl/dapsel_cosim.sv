// d_cosim pins, first to last: in [win7..win0 start rst_n clk], out [rounds6..rounds0 all_won done trim39..trim0 cal preset_b]
module dapsel_cosim (
    input  logic [10:0] pins_in,
    output logic [50:0] pins_out
);

  logic [39:0] trim;
  logic [6:0]  rounds;
  logic        all_won;
  logic        done;
  logic        cal;
  logic        preset_b;

  dapsel_sequencer sequencer (
      .clk     (pins_in[0]),
      .rst_n   (pins_in[1]),
      .start   (pins_in[2]),
      .win     (pins_in[10:3]),
      .preset_b(preset_b),
      .cal     (cal),
      .trim    (trim),
      .done    (done),
      .all_won (all_won),
      .rounds  (rounds)
  );

  assign pins_out = {rounds, all_won, done, trim, cal, preset_b};

endmodule
