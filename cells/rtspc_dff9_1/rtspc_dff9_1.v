// rtspc_dff9_1: behavioural model
`timescale 1ns/1ps
module rtspc_dff9_1(D, CLK, Q);
  input D, CLK;
  output reg Q;
  always @(posedge CLK) Q <= D;
endmodule
