// rtspc_buf_1: behavioural model
`timescale 1ns/1ps
module rtspc_buf_1(A, X);
  input A;
  output X;
  assign X = A;
endmodule
