// dapsel_model is a real-number model of dapsel_core for logic benches and for calibration records too long for
// ngspice. At each release of preset it adds every row's offset and trim to the row's input (vcal while cal is high),
// names the highest, and raises that row's win after the fall time plus tau ln(swing / (gain max(lead, noise))).
// A lead inside the noise names a row drawn from a seeded generator among those within the noise of the highest,
// and win falls a hold delay after preset_b falls, so the sequencer samples the last frame's win at its clk edge.
`timescale 1ns / 1ps

module dapsel_model #(
    parameter int SEED = 1
) (
    input  real        in_v [8],
    input  real        vcal,
    input  logic       preset_b,
    input  logic       cal,
    input  logic [39:0] trim,
    output logic [7:0] win
);

  localparam int ROWS = 8;
  localparam int CODE_BITS = 5;
  localparam int MID_CODE = 16;

  // parameters from the trim bench, mV and ns
  real offset_mv [ROWS];
  real step_mv [ROWS];
  real fall_ns;
  real tau_ns;
  real swing_mv;
  real gain;
  real noise_mv;
  real hold_ns;

  // last frame, for benches
  real    level_v [ROWS];
  real    lead_mv;
  real    decision_ns;
  int     winner;
  integer seed = SEED;

  // parameter file
  function automatic void load(input string path);
    int    file;
    int    count;
    int    row;
    string name;
    real   value;
    int    seen;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters %s cannot be read", path);
    seen = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == -1) break;
      if (count != 2) $fatal(1, "model parameters %s: unreadable line after %0d values", path, seen);
      if ($sscanf(name, "offset_row%d_mv", row) == 1 && row >= 0 && row < ROWS) offset_mv[row] = value;
      else if ($sscanf(name, "step_row%d_mv", row) == 1 && row >= 0 && row < ROWS) step_mv[row] = value;
      else if (name == "fall_ns") fall_ns = value;
      else if (name == "tau_ns") tau_ns = value;
      else if (name == "swing_mv") swing_mv = value;
      else if (name == "gain") gain = value;
      else if (name == "noise_mv") noise_mv = value;
      else if (name == "hold_ns") hold_ns = value;
      else $fatal(1, "model parameters %s: unknown name %s", path, name);
      seen++;
    end
    $fclose(file);
    if (seen != 2 * ROWS + 6) $fatal(1, "model parameters %s: %0d values, not %0d", path, seen, 2 * ROWS + 6);
    if (tau_ns <= 0 || fall_ns < 0 || swing_mv <= 0 || gain <= 0 || noise_mv <= 0 || hold_ns <= 0)
      $fatal(1, "model parameters %s: a time, the swing, the gain or the noise is not positive", path);
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("model=%s", path)) $fatal(1, "no +model= parameter file given");
    load(path);
    win = '0;
  end

  function automatic int code(input int row);
    return int'(trim[CODE_BITS*row +: CODE_BITS]);
  endfunction

  // Decision of one frame
  // The levels are in volts and the offsets and steps in mV, so every sum is taken in mV.
  function automatic void decide();
    real top;
    real second;
    int  near [ROWS];
    int  count;

    for (int row = 0; row < ROWS; row++)
      level_v[row] = (cal ? vcal : in_v[row]) + 1e-3 * (offset_mv[row] + (code(row) - MID_CODE) * step_mv[row]);

    winner = 0;
    for (int row = 1; row < ROWS; row++) if (level_v[row] > level_v[winner]) winner = row;
    top = level_v[winner];
    second = -1e9;
    for (int row = 0; row < ROWS; row++) if (row != winner && level_v[row] > second) second = level_v[row];
    lead_mv = 1e3 * (top - second);

    if (lead_mv < noise_mv) begin
      count = 0;
      for (int row = 0; row < ROWS; row++) if (1e3 * (top - level_v[row]) < noise_mv) near[count++] = row;
      winner = near[$unsigned($random(seed)) % count];
    end

    decision_ns = fall_ns + tau_ns * $ln(swing_mv / (gain * (lead_mv > noise_mv ? lead_mv : noise_mv)));
    if (decision_ns < fall_ns) decision_ns = fall_ns;
  endfunction

  // Release
  // A decision still pending at the next preset is dropped, so that frame has no winner.
  always @(posedge preset_b) begin : release_frame
    decide();
    #(decision_ns) win[winner] = 1'b1;
  end

  // Preset
  always @(negedge preset_b) begin
    disable release_frame;
    #(hold_ns) win = '0;
  end

endmodule
