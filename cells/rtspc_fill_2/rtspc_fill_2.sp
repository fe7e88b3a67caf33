* rtspc_fill_2: schematic, written by hand (W, L in um; sg13_lv devices, 1.2 V)
.subckt rtspc_fill_2 VDD VSS
* no devices: filler
.ends
