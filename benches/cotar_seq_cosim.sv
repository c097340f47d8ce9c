// Burst sequencer with a fixed wake count and burst length, for ngspice's d_cosim.
`timescale 1ns / 1ps

module cotar_seq_cosim #(
  parameter int WAKE_COUNT   = 40,  // 200 ns from en to the first phase 1
  parameter int BURST_LENGTH = 6
) (
  input  logic [2:0] in,   // clk, rst, start
  output logic [3:0] out   // en, sample_top, sample_bottom, amplify
);

  cotar_seq sequencer (
    .clk           (in[2]),
    .rst           (in[1]),
    .start         (in[0]),
    .wake_count    (8'(WAKE_COUNT)),
    .burst_length  (8'(BURST_LENGTH)),
    .en            (out[3]),
    .sample_top    (out[2]),
    .sample_bottom (out[1]),
    .amplify       (out[0]),
    .done          (),
    .busy          ()
  );

endmodule
