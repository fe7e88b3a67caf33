* test case: an inverter drawn with L = 0.10 um, under the kit's minimum gate length
* (Gat.a = 0.13 um): refused when the schematic is read, before any drawing
.subckt rtspc_shortl_1 A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos W=1.12 L=0.13
MN0 Y A VSS VSS sg13_lv_nmos W=0.74 L=0.10
.ends
