// rtspc_inv_1: behavioural model
`timescale 1ns/1ps
module rtspc_inv_1(A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
