* rtspc_inv_1: schematic, written by hand (W, L in um; sg13_lv devices, 1.2 V)
.subckt rtspc_inv_1 A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos W=1.12 L=0.13
MN0 Y A VSS VSS sg13_lv_nmos W=0.74 L=0.13
.ends
