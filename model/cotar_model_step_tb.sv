// Step of the model in phase 2, matching the transistor step bench.
`timescale 1ns / 1ps

module cotar_model_step_tb;

  parameter real gain_db = 90.9;
  parameter real pole_hz = 4.0e3;
  parameter real slew_v_per_us = 70.0;
  parameter real wake_ns = 330.0;
  parameter real supply_ua = 486.0;
  parameter real sleep_ua = 0.4;
  parameter real cin_pf = 0.3;
  parameter real step_ns = 0.05;

  // The file's time zero is placed after the wake, so the step falls at 500 ns in it
  // exactly as in the transistor run, which starts from an enabled operating point.
  localparam real origin_ns = wake_ns + 1000.0;
  localparam real step_at_ns = 500.0;
  localparam real window_ns = 1000.0;

  logic en, sample, amplify;
  real vin, vout, vcm, idd_ua;
  integer file;

  cotar_model #(
    .gain_db(gain_db), .pole_hz(pole_hz), .slew_v_per_us(slew_v_per_us), .wake_ns(wake_ns),
    .supply_ua(supply_ua), .sleep_ua(sleep_ua), .cin_pf(cin_pf), .step_ns(step_ns)
  ) dut (
    .en(en), .sample(sample), .amplify(amplify), .vin(vin), .vout(vout), .vcm(vcm),
    .idd_ua(idd_ua)
  );

  // STIMULUS
  initial begin
    en = 1'b0;
    sample = 1'b1;
    amplify = 1'b0;
    vin = -0.125;
    #10 en = 1'b1;
    #10 sample = 1'b0;
    #10 amplify = 1'b1;

    #(origin_ns + step_at_ns - 40.0 - $realtime) begin
      vin = 0.125;
      sample = 1'b1;
    end
    #(origin_ns + step_at_ns - $realtime) sample = 1'b0;
  end

  // WAVEFORM
  // Written in the format of ngspice's wrdata with wr_vecnames, for measure.read.
  initial begin
    file = $fopen("model_step.txt", "w");
    $fdisplay(file, "time outd");
    #(origin_ns);
    repeat ($rtoi(window_ns / step_ns) + 1) begin
      $fdisplay(file, "%.9e %.9e", ($realtime - origin_ns) * 1.0e-9, vout);
      #(step_ns);
    end
    $fclose(file);
    $finish;
  end

endmodule
