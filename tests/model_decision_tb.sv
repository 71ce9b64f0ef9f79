// Decision time and hold of dapsel_model on single frames, preset driven directly
`timescale 1ns / 1ps

module model_decision_tb;

  localparam int ROWS = 8;
  localparam real VCM = 1.15;

  logic        preset_b = 1'b0;
  logic [39:0] trim = {8{5'd16}};
  logic [7:0]  win;
  real         in_v [ROWS];
  real         leads_mv [6];

  dapsel_model #(.SEED(3)) model (
      .in_v(in_v), .vcal(VCM), .preset_b(preset_b), .cal(1'b0), .trim(trim), .win(win)
  );

  initial begin
    realtime released;
    realtime decided;
    realtime preset;
    int      row;

    leads_mv = '{1.0, 2.0, 0.05, 20.0, -1.0, 0.5};
    foreach (leads_mv[k]) begin
      for (int other = 0; other < ROWS; other++) in_v[other] = VCM + (other == 3 ? 1e-3 * leads_mv[k] : 0.0);
      #100 preset_b = 1'b1;
      released = $realtime;
      @(win);
      decided = $realtime;
      row = -1;
      for (int other = 0; other < ROWS; other++) if (win[other]) row = other;
      #(200 - (decided - released)) preset_b = 1'b0;
      preset = $realtime;
      @(win);
      $display("frame %.2f %0d %.4f %.4f", leads_mv[k], row, decided - released, $realtime - preset);
    end
    $finish;
  end

endmodule
