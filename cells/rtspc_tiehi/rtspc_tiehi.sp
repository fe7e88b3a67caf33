* rtspc_tiehi: schematic, written by hand (W, L in um; sg13_lv devices, 1.2 V)
.subckt rtspc_tiehi HI VDD VSS
* diode-connected NMOS holds the PMOS gate low; no gate sees a rail directly
MN0 g g VSS VSS sg13_lv_nmos W=0.30 L=0.13
MP0 HI g VDD VDD sg13_lv_pmos W=0.30 L=0.13
.ends
