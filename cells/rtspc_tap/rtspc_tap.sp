* rtspc_tap: schematic, written by hand (W, L in um; sg13_lv devices, 1.2 V)
.subckt rtspc_tap VDD VSS
* no devices: guard-band end and well/substrate tap
.ends
