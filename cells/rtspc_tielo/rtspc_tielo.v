// rtspc_tielo: behavioural model
`timescale 1ns/1ps
module rtspc_tielo(LO);
  output LO;
  assign LO = 1'b0;
endmodule
