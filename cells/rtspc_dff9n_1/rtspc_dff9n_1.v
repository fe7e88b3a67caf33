// rtspc_dff9n_1: behavioural model
`timescale 1ns/1ps
module rtspc_dff9n_1(D, CLK, QN);
  input D, CLK;
  output reg QN;
  always @(posedge CLK) QN <= ~D;
endmodule
