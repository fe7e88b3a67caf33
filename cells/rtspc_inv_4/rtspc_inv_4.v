// rtspc_inv_4: behavioural model
`timescale 1ns/1ps
module rtspc_inv_4(A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
