* test case: a MOS line with a missing terminal and no W
.subckt bad_syntax A Y VDD VSS
MP0 Y A VDD sg13_lv_pmos L=0.13
MN0 Y A VSS VSS sg13_lv_nmos W=0.74 L=0.13
.ends
