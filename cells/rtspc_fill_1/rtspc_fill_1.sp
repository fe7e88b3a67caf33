* rtspc_fill_1: schematic, written by hand (W, L in um; sg13_lv devices, 1.2 V)
.subckt rtspc_fill_1 VDD VSS
* no devices: filler
.ends
