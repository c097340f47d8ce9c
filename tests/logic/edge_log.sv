`timescale 1ns / 1ps

module edge_log (
  input logic signal
);

  real rise[$];
  real fall[$];

  always @(posedge signal) rise.push_back($realtime);
  always @(negedge signal) fall.push_back($realtime);

  function automatic void clear();
    rise.delete();
    fall.delete();
  endfunction

endmodule
