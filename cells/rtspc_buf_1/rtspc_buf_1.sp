* rtspc_buf_1: schematic, written by hand (W, L in um; sg13_lv devices, 1.2 V)
.subckt rtspc_buf_1 A X VDD VSS
MP0 AN A VDD VDD sg13_lv_pmos W=0.56 L=0.13
MN0 AN A VSS VSS sg13_lv_nmos W=0.37 L=0.13
MP1 X AN VDD VDD sg13_lv_pmos W=1.12 L=0.13
MN1 X AN VSS VSS sg13_lv_nmos W=0.74 L=0.13
.ends
