`timescale 1ns/1ps

// Self-checking bench of the sequencer driving the column model: every output in every
// cycle of a normal and a test read, a start during a read, a reset in a read, and the
// model's output at valid.
module seq_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic test = 1'b0;
  logic en, sel, rst, tx, sel_t, rst_t, shr, shs, busy, valid;
  real fd_transfer = 0.0;
  real vtest = 0.0;
  real col, out;
  int failures = 0;
  int checks = 0;

  localparam int READ_CYCLES = 19;
  localparam real FD_RESET = 2.4;
  localparam real FD_DROP = 0.5;
  localparam real FOLLOWER_SLOPE = 0.85;
  localparam real CDS_GAIN = 0.8;
  localparam real CLAMP_LEVEL = 2.27;

  seq sequencer (.*);
  column_model column (.*);

  always #100 clk = ~clk;

  // expected {en, sel, rst, tx, sel_t, rst_t, shr, shs, busy, valid} in each cycle of a read
  function automatic logic [9:0] expected(int cycle, logic test_read);
    logic wake, reset, clamp, gap, transfer, settle, hold, last;
    wake = cycle < 3;
    reset = cycle >= 3 && cycle < 5;
    clamp = cycle >= 5 && cycle < 9;
    gap = cycle == 9;
    transfer = cycle >= 10 && cycle < 12;
    settle = cycle >= 12 && cycle < 17;
    hold = cycle == 17;
    last = cycle == 18;
    return {1'b1, !test_read, (wake || reset) && !test_read, transfer && !test_read,
            test_read, test_read && !last, wake || reset || clamp,
            wake || reset || clamp || gap || transfer || settle, 1'b1, last};
  endfunction

  task automatic check(logic condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("fail at %0t: %s", $time, what);
    end
  endtask

  task automatic check_outputs(logic [9:0] want, string where);
    logic [9:0] have;
    have = {en, sel, rst, tx, sel_t, rst_t, shr, shs, busy, valid};
    check(have === want, $sformatf("%s: outputs %b, expected %b", where, have, want));
  endtask

  // one read from a start pulse; a second start in its middle must be ignored
  task automatic read(logic test_read, logic restart);
    real want;
    @(negedge clk) begin
      start = 1'b1;
      test = test_read;
    end
    @(negedge clk) begin
      start = 1'b0;
      test = 1'b0;
    end
    for (int cycle = 0; cycle < READ_CYCLES; cycle++) begin
      if (cycle > 0) @(negedge clk);
      check_outputs(expected(cycle, test_read), $sformatf("read cycle %0d", cycle));
      if (restart && cycle == 6) start = 1'b1;
      if (restart && cycle == 7) start = 1'b0;
      if (cycle == 10) vtest = FD_RESET - FD_DROP;
      if (valid) begin
        want = CLAMP_LEVEL - CDS_GAIN * FOLLOWER_SLOPE * FD_DROP;
        check(out > want - 1e-3 && out < want + 1e-3, $sformatf("out %.4f at valid, expected %.4f", out, want));
      end
    end
    @(negedge clk) check_outputs(10'b0, "power-down after a read");
    vtest = FD_RESET;
  endtask

  initial begin
    int file;
    string path;
    path = "seq_tb_model.txt";
    file = $fopen(path, "w");
    $fdisplay(file, "fd_reset %f\nclamp_level %f\nout_offset 0", FD_RESET, CLAMP_LEVEL);
    $fdisplay(file, "step 0 0\nstep -1 %f", -CDS_GAIN);
    $fdisplay(file, "knot 0 %f\nknot 3.3 %f", -0.6 * FOLLOWER_SLOPE, (3.3 - 0.6) * FOLLOWER_SLOPE);
    $fclose(file);
    column.load(path);
    fd_transfer = FD_RESET - FD_DROP;
    vtest = FD_RESET;

    #250 check_outputs(10'b0, "in reset");
    rst_n = 1'b1;
    repeat (2) @(negedge clk) check_outputs(10'b0, "idle");

    read(1'b0, 1'b0);
    read(1'b1, 1'b0);
    read(1'b0, 1'b1);
    repeat (3) @(negedge clk) check_outputs(10'b0, "idle after an ignored start");

    // reset in the middle of a read
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (6) @(negedge clk);
    #40 rst_n = 1'b0;
    #1 check_outputs(10'b0, "reset in a read");
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(negedge clk) check_outputs(10'b0, "idle after reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
