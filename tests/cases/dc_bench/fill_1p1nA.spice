* a fill cell with a leak between the rails: 1.2 V / 1.0909 GOhm = 1.1 nA
.SUBCKT rtspc_fill_1 VDD VSS
R1 VDD VSS 1.0909091G
.ENDS rtspc_fill_1
