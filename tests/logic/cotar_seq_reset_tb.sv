`timescale 1ns / 1ps

module cotar_seq_reset_tb;

  localparam real PERIOD_NS = 5.0;
  localparam int  RESET_CYCLES = 4;
  localparam int  WATCH_CYCLES = 300;

  logic       clk = 1'b0;
  logic       rst = 1'b1;
  logic       start;        // left unknown until reset is released
  logic [7:0] wake_count;
  logic [7:0] burst_length;
  logic       en, sample_top, sample_bottom, amplify, done, busy;

  cotar_seq dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // UNKNOWN COUNT
  bit watching = 1'b0;
  int unknowns = 0;
  int watched_cycles = 0;

  logic [5:0] outputs;

  assign outputs = {en, sample_top, sample_bottom, amplify, done, busy};

  always @(negedge clk) if (watching) begin
    watched_cycles++;
    foreach (outputs[i])
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
  end

  task automatic release_reset();
    @(negedge clk);
    rst = 1'b0;
    start = 1'b0;
    wake_count = 8'd2;
    burst_length = 8'd2;
    watching = 1'b1;
  endtask

  task automatic reset_and_burst();
    repeat (RESET_CYCLES) @(negedge clk);
    release_reset();

    repeat (10) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (WATCH_CYCLES / 2) @(negedge clk);
  endtask

  // SEQUENCE
  // Reset is taken twice: from the power-up state, and in the middle of a burst with the
  // inputs unknown again.
  initial begin
    reset_and_burst();

    watching = 1'b0;
    rst = 1'b1;
    start = 1'bx;
    wake_count = 'x;
    burst_length = 'x;
    reset_and_burst();

    if (watched_cycles < WATCH_CYCLES) begin
      $display("error: %0d cycles watched, fewer than %0d", watched_cycles, WATCH_CYCLES);
      $fatal(1);
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
