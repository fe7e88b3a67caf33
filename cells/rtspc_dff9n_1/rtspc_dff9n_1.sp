* rtspc_dff9n_1: schematic, written by hand (W, L in um; sg13_lv devices, 1.2 V)
.subckt rtspc_dff9n_1 D CLK QN VDD VSS
* P-C2MOS stage: transparent while CLK is low, X = not D
MP1 n1 D VDD VDD sg13_lv_pmos W=0.30 L=0.13
MP2 X CLK n1 VDD sg13_lv_pmos W=0.30 L=0.13
MN1 X D VSS VSS sg13_lv_nmos W=0.30 L=0.13
* N-precharge stage: Y precharges high while CLK is low, evaluates not X on the rising edge
MP3 Y CLK VDD VDD sg13_lv_pmos W=0.40 L=0.13
MN2 Y X n2 VSS sg13_lv_nmos W=0.50 L=0.13
MN3 n2 CLK VSS VSS sg13_lv_nmos W=0.50 L=0.13
* N-C2MOS stage: transparent while CLK is high, QN = not Y
MP4 QN Y VDD VDD sg13_lv_pmos W=0.65 L=0.13
MN4 QN CLK n3 VSS sg13_lv_nmos W=0.50 L=0.13
MN5 n3 Y VSS VSS sg13_lv_nmos W=0.50 L=0.13
.ends
