// rtspc_cbit_1: behavioural model
`timescale 1ns/1ps
module rtspc_cbit_1(CLK, Q);
  input CLK;
  output Q;
  reg state;  // the fed-back node QN; Q is its inverse
  always @(posedge CLK) state <= ~state;
  assign Q = ~state;
endmodule
