// rtspc_tiehi: behavioural model
`timescale 1ns/1ps
module rtspc_tiehi(HI);
  output HI;
  assign HI = 1'b1;
endmodule
