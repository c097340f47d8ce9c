// Step of the model in phase 2, matching the transistor step bench.
`timescale 1ns / 1ps

module cotar_model_step_tb;

  // The file's time zero is placed after the wake, so the step falls at 500 ns in it
  // exactly as in the transistor run, which starts from an enabled operating point.
  localparam real step_at_ns = 500.0;
  localparam real window_ns = 1000.0;

  logic en, sample, amplify;
  real vin, vout, vcm, idd_ua;

  // The model bench passes a corner's parameters in MODEL_PARAMETERS. Without it the model
  // runs on its own defaults.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif
  cotar_model #(`MODEL_PARAMETERS) dut (
    .en(en), .sample(sample), .amplify(amplify), .vin(vin), .vout(vout), .vcm(vcm),
    .idd_ua(idd_ua)
  );

  // Set at declaration, so that both initial blocks read it at time zero whatever their order.
  real origin_ns = dut.wake_ns + 1000.0;
  integer file;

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
    repeat ($rtoi(window_ns / dut.step_ns) + 1) begin
      $fdisplay(file, "%.9e %.9e", ($realtime - origin_ns) * 1.0e-9, vout);
      #(dut.step_ns);
    end
    $fclose(file);
    $finish;
  end

endmodule
