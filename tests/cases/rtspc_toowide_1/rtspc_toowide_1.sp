* test case: an inverter whose devices are wider than the row's halves, so no layout exists
.subckt rtspc_toowide_1 A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos W=4.0 L=0.13
MN0 Y A VSS VSS sg13_lv_nmos W=4.0 L=0.13
.ends
