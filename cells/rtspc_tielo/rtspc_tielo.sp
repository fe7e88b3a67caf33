* rtspc_tielo: schematic, written by hand (W, L in um; sg13_lv devices, 1.2 V)
.subckt rtspc_tielo LO VDD VSS
* diode-connected PMOS holds the NMOS gate high; no gate sees a rail directly
MP0 g g VDD VDD sg13_lv_pmos W=0.30 L=0.13
MN0 LO g VSS VSS sg13_lv_nmos W=0.30 L=0.13
.ends
