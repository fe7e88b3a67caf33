* rtspc_buf_4: schematic, written by hand (W, L in um; sg13_lv devices, 1.2 V)
.subckt rtspc_buf_4 A X VDD VSS
MP0 AN A VDD VDD sg13_lv_pmos W=1.12 L=0.13
MN0 AN A VSS VSS sg13_lv_nmos W=0.74 L=0.13
MP1 X AN VDD VDD sg13_lv_pmos W=1.12 L=0.13
MN1 X AN VSS VSS sg13_lv_nmos W=0.74 L=0.13
MP2 X AN VDD VDD sg13_lv_pmos W=1.12 L=0.13
MN2 X AN VSS VSS sg13_lv_nmos W=0.74 L=0.13
MP3 X AN VDD VDD sg13_lv_pmos W=1.12 L=0.13
MN3 X AN VSS VSS sg13_lv_nmos W=0.74 L=0.13
MP4 X AN VDD VDD sg13_lv_pmos W=1.12 L=0.13
MN4 X AN VSS VSS sg13_lv_nmos W=0.74 L=0.13
.ends
