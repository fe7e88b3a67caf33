// rtspc_fill_1: behavioural model
`timescale 1ns/1ps
module rtspc_fill_1();
  // no logic: physical-only cell
endmodule
