// Duty-cycled conversion bursts of the sequencer driving the model.
`timescale 1ns / 1ps

module cotar_burst_tb;

  parameter int bursts = 20;
  parameter int conversions = 10;            // per burst
  parameter int wake_cycles = 80;            // 400 ns, the specification's wake
  parameter real period_ns = 20000.0;        // burst to burst
  parameter real limit_pct = 0.1;            // the function row's limit

  localparam real pi = 3.141592653589793;
  localparam real input_period_ns = 97000.0;

  logic clk, rst, start;
  logic en, sample_top, sample_bottom, amplify, done, busy;
  real vin, vout, vcm, idd_ua;

  real taken;
  real error_pct;
  real worst_pct;
  real charge;                               // uA ns
  integer count;

  cotar_seq sequencer (
    .clk(clk), .rst(rst), .start(start), .wake_count(8'(wake_cycles)),
    .burst_length(8'(conversions)), .en(en), .sample_top(sample_top),
    .sample_bottom(sample_bottom), .amplify(amplify), .done(done), .busy(busy)
  );

  // The model runs on its defaults, which are the typical amplifier.
  cotar_model #(.step_ns(0.1)) amplifier (
    .en(en), .sample(sample_top), .amplify(amplify), .vin(vin), .vout(vout), .vcm(vcm),
    .idd_ua(idd_ua)
  );

  // CLOCK AND INPUT
  initial clk = 1'b0;
  always #2.5 clk = ~clk;
  always @(posedge clk) vin = 0.24 * $sin(2.0 * pi * $realtime / input_period_ns);

  // SUPPLY CHARGE
  initial charge = 0.0;
  always @(posedge clk) charge = charge + idd_ua * 5.0;

  // CHECK AT THE END OF EACH PHASE 2
  // The output is held in the cycle after amplify falls, when done is high.
  initial begin
    worst_pct = 0.0;
    count = 0;
  end
  always @(negedge sample_top) taken = vin;
  always @(posedge clk) begin
    if (done) begin
      error_pct = 100.0 * (vout - 2.0 * taken) / 1.0;
      if (error_pct < 0.0) error_pct = -error_pct;
      if (error_pct > worst_pct) worst_pct = error_pct;
      count = count + 1;
    end
  end

  // BURSTS
  initial begin
    rst = 1'b1;
    start = 1'b0;
    vin = 0.0;
    repeat (4) @(posedge clk);
    rst <= 1'b0;

    for (int burst = 0; burst < bursts; burst++) begin
      #(burst * period_ns + 100.0 - $realtime);
      @(posedge clk) start <= 1'b1;
      @(posedge clk) start <= 1'b0;
      @(negedge busy);
    end
    #(bursts * period_ns - $realtime);

    // RESULTS
    $display("bursts = %0d", bursts);
    $display("conversions_per_burst = %0d", conversions);
    $display("burst_period_ns = %g", period_ns);
    $display("wake_count = %0d", wake_cycles);
    $display("gain_db = %g", amplifier.gain_db);
    $display("pole_hz = %g", amplifier.pole_hz);
    $display("slew_v_per_us = %g", amplifier.slew_v_per_us);
    $display("wake_ns = %g", amplifier.wake_ns);
    $display("supply_ua = %g", amplifier.supply_ua);
    $display("sleep_ua = %g", amplifier.sleep_ua);
    $display("cin_pf = %g", amplifier.cin_pf);
    $display("conversions = %0d", count);
    $display("worst_error_pct = %.6f", worst_pct);
    $display("mean_supply_ua = %.3f", charge / $realtime);
    $display("simulated_us = %.3f", $realtime / 1000.0);
    if (count != bursts * conversions)
      $fatal(1, "%0d conversions, expected %0d", count, bursts * conversions);
    if (worst_pct > limit_pct)
      $fatal(1, "worst error %.4f%% is above %.2f%%", worst_pct, limit_pct);
    $finish;
  end

endmodule
