// Real-number model of Cotar in its gain-of-2 switched-capacitor stage.
`timescale 1ns / 1ps

module cotar_model #(
  // The defaults are the model bench's column at tt. Other corners pass their own column.
  parameter real gain_db = 91.0731,        // open-loop DC gain
  parameter real pole_hz = 2203.11,        // open-loop dominant pole
  parameter real slew_v_per_us = 47.6685,  // differential output
  parameter real wake_ns = 253.297,        // en rising to a settled output
  parameter real supply_ua = 786.045,      // enabled
  parameter real sleep_ua = 0.00650052,    // power-down, vdd pin
  parameter real cs_pf = 1.0,
  parameter real cf_pf = 0.5,
  parameter real cin_pf = 0.329616,        // amplifier input, each side
  parameter real vcmo = 0.54,
  parameter real step_ns = 0.05
) (
  input  logic en,
  input  logic sample,
  input  logic amplify,
  input  real  vin,
  output real  vout,
  output real  vcm,
  output real  idd_ua
);

  // STAGE
  localparam real pi = 3.141592653589793;
  localparam real beta = cf_pf / (cs_pf + cf_pf + cin_pf);
  localparam real gain = cs_pf / cf_pf;
  localparam real dc_gain = 10.0 ** (gain_db / 20.0);
  localparam real tau_ns = 1.0e9 / (2.0 * pi * pole_hz * (1.0 + dc_gain * beta));
  localparam real slew_per_step = slew_v_per_us * 1.0e-3 * step_ns;
  localparam real decay = 1.0 - $exp(-step_ns / tau_ns);

  real held;                               // differential input at the fall of sample
  real target;
  real change;
  realtime woke_at;

  // SAMPLE
  // The stage samples through power-down, so the input is taken whatever en is.
  initial held = 0.0;
  always @(negedge sample) held = vin;

  // WAKE
  initial woke_at = 0.0;
  always @(posedge en) woke_at = $realtime;

  // OUTPUT
  // The outputs stay parked at vcmo until the wake delay has passed. wake_ns is the
  // transistors' time to a settled output, so the model's own wake is one settling time
  // longer. Amplify wins when both phases are high, so that a testbench can step the held
  // input in phase 2 as the transistor step bench does.
  initial vout = 0.0;
  always #(step_ns) begin
    target = gain * held / (1.0 + 1.0 / (dc_gain * beta));
    if (en !== 1'b1 || $realtime < woke_at + wake_ns)
      vout = 0.0;
    else if (amplify === 1'b1) begin
      change = (target - vout) * decay;
      if (change > slew_per_step) change = slew_per_step;
      if (change < -slew_per_step) change = -slew_per_step;
      vout = vout + change;
    end else if (sample === 1'b1)
      vout = 0.0;
  end

  // COMMON MODE AND SUPPLY
  assign vcm = vcmo;
  assign idd_ua = (en === 1'b1) ? supply_ua : sleep_ua;

endmodule
