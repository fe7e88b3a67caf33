* test case: a device the kit does not have
.subckt bad_device A Y VDD VSS
MP0 Y A VDD VDD sg13_hv_pmosx W=1.12 L=0.13
MN0 Y A VSS VSS sg13_lv_nmos W=0.74 L=0.13
.ends
