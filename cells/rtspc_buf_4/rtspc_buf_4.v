// rtspc_buf_4: behavioural model
`timescale 1ns/1ps
module rtspc_buf_4(A, X);
  input A;
  output X;
  assign X = A;
endmodule
