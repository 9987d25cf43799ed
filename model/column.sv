`timescale 1ns/1ps

// Real-number model of the column: the follower's transfer, the clamp-and-sample
// stage and the buffer, each as the block simulations give it at one corner.
module column_model #(
  parameter int KNOTS = 64
) (
  input  logic en,
  input  logic sel,
  input  logic rst,
  input  logic tx,
  input  logic sel_t,
  input  logic rst_t,
  input  logic shr,
  input  logic shs,
  input  real  fd_transfer,
  input  real  vtest,
  output real  col,
  output real  out
);

  // follower: column against gate, piecewise linear between simulated knots
  real gate_knot [KNOTS];
  real col_knot [KNOTS];
  int knots = 0;

  // clamp-and-sample stage with the buffer: output change against column change, between knots
  real step_knot [KNOTS];
  real change_knot [KNOTS];
  int steps = 0;

  // fd reset level, clamp level, and the output at zero signal less the clamp level
  real fd_reset = 0.0;
  real clamp_level = 0.0;
  real out_offset = 0.0;

  real fd = 0.0;
  real fd_test = 0.0;
  real col_clamped = 0.0;
  real sample = 0.0;

  function automatic real follower(real gate);
    int k;
    if (knots < 2) return 0.0;
    if (gate <= gate_knot[0]) return col_knot[0];
    for (k = 1; k < knots; k++)
      if (gate <= gate_knot[k])
        return col_knot[k - 1] + (gate - gate_knot[k - 1]) * (col_knot[k] - col_knot[k - 1])
               / (gate_knot[k] - gate_knot[k - 1]);
    return col_knot[knots - 1];
  endfunction

  // the knots step down from zero; outside them the nearest segment carries on
  function automatic real cds(real step);
    int k;
    if (steps < 2) return 0.0;
    for (k = 1; k < steps - 1; k++)
      if (step >= step_knot[k]) break;
    return change_knot[k - 1] + (step - step_knot[k - 1]) * (change_knot[k] - change_knot[k - 1])
           / (step_knot[k] - step_knot[k - 1]);
  endfunction

  // parameters from the block simulations, one "name value", "knot gate col" or "step dcol dout" a line
  task automatic load(input string path);
    int file;
    string name;
    real first, second;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no model parameters in %s", path);
    while ($fscanf(file, "%s", name) == 1) begin
      if (name == "knot") begin
        if ($fscanf(file, "%f %f", first, second) != 2) $fatal(1, "%s: bad knot", path);
        if (knots == KNOTS) $fatal(1, "%s: more than %0d knots", path, KNOTS);
        gate_knot[knots] = first;
        col_knot[knots] = second;
        knots++;
      end else if (name == "step") begin
        if ($fscanf(file, "%f %f", first, second) != 2) $fatal(1, "%s: bad step", path);
        if (steps == KNOTS) $fatal(1, "%s: more than %0d steps", path, KNOTS);
        step_knot[steps] = first;
        change_knot[steps] = second;
        steps++;
      end else begin
        if ($fscanf(file, "%f", first) != 1) $fatal(1, "%s: no value for %s", path, name);
        if (name == "fd_reset") fd_reset = first;
        else if (name == "clamp_level") clamp_level = first;
        else if (name == "out_offset") out_offset = first;
        else $fatal(1, "%s: unknown parameter %s", path, name);
      end
    end
    $fclose(file);
    if (knots < 2 || steps < 2 || clamp_level == 0.0)
      $fatal(1, "%s: follower, clamp-and-sample steps or clamp level missing", path);
  endtask

  // pixels: reset to the reset level, transfer moves fd to the level the bench gives
  always @(rst or tx or fd_transfer) begin
    if (rst) fd = fd_reset;
    else if (tx) fd = fd_transfer;
  end

  always @(rst_t or vtest) if (rst_t) fd_test = vtest;

  always @(sel or sel_t or fd or fd_test or en) begin
    if (en && sel) col = follower(fd);
    else if (en && sel_t) col = follower(fd_test);
  end

  // clamp and sample
  always @(negedge shr) col_clamped = col;

  always @(shr or shs or col) begin
    if (shr) sample = clamp_level;
    else if (shs) sample = clamp_level + cds(col - col_clamped);
  end

  // buffer
  always @(sample) out = sample + out_offset;

endmodule
