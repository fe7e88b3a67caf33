// rtspc_fill_2: behavioural model
`timescale 1ns/1ps
module rtspc_fill_2();
  // no logic: physical-only cell
endmodule
