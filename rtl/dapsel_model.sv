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

  // A bench clears draw to name the highest row even inside the noise, as the
  // noiseless transient of the trim bench does when it measures leads.
  bit     draw = 1'b1;

  // parameter file
  // Every name must appear exactly once, so a file with one row given twice and another
  // missing is refused instead of leaving that row at zero.
  localparam int VALUES = 2 * ROWS + 6;

  function automatic int slot(input string name);
    int row;
    if ($sscanf(name, "offset_row%d_mv", row) == 1 && row >= 0 && row < ROWS
        && name == $sformatf("offset_row%0d_mv", row))
      return row;
    if ($sscanf(name, "step_row%d_mv", row) == 1 && row >= 0 && row < ROWS
        && name == $sformatf("step_row%0d_mv", row))
      return ROWS + row;
    if (name == "fall_ns") return 2 * ROWS;
    if (name == "tau_ns") return 2 * ROWS + 1;
    if (name == "swing_mv") return 2 * ROWS + 2;
    if (name == "gain") return 2 * ROWS + 3;
    if (name == "noise_mv") return 2 * ROWS + 4;
    if (name == "hold_ns") return 2 * ROWS + 5;
    return -1;
  endfunction

  function automatic void load(input string path);
    int    file;
    int    count;
    int    index;
    string name;
    real   value;
    real   values [VALUES];
    bit    given [VALUES];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters %s cannot be read", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == -1) break;
      if (count != 2) $fatal(1, "model parameters %s: unreadable line after %s", path, name);
      index = slot(name);
      if (index < 0) $fatal(1, "model parameters %s: unknown name %s", path, name);
      if (given[index]) $fatal(1, "model parameters %s: %s given twice", path, name);
      given[index] = 1'b1;
      values[index] = value;
    end
    $fclose(file);
    foreach (given[index])
      if (!given[index]) $fatal(1, "model parameters %s: value %0d of %0d missing", path, index, VALUES);

    for (int row = 0; row < ROWS; row++) begin
      offset_mv[row] = values[row];
      step_mv[row] = values[ROWS + row];
    end
    fall_ns = values[2 * ROWS];
    tau_ns = values[2 * ROWS + 1];
    swing_mv = values[2 * ROWS + 2];
    gain = values[2 * ROWS + 3];
    noise_mv = values[2 * ROWS + 4];
    hold_ns = values[2 * ROWS + 5];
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

    if (draw && lead_mv < noise_mv) begin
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
