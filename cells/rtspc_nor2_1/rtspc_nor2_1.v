// rtspc_nor2_1: behavioural model
`timescale 1ns/1ps
module rtspc_nor2_1(A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A | B);
endmodule
