// rtspc_tap: behavioural model
`timescale 1ns/1ps
module rtspc_tap();
  // no logic: physical-only cell
endmodule
