* a fill cell with a leak between the rails: 1.2 V / 1.3333 GOhm = 0.9 nA
.SUBCKT rtspc_fill_1 VDD VSS
R1 VDD VSS 1.3333333G
.ENDS rtspc_fill_1
