* two inverters in series under the inverter's name: Y = A, the model says Y = !A
.SUBCKT rtspc_inv_1 A VDD VSS Y
XP1 M A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN1 M A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 Y M VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN2 Y M VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS rtspc_inv_1
