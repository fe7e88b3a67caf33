* tie-high whose output sits at 0.89 VDD (11% below its rail): a divider of 11k over 89k
.SUBCKT rtspc_tiehi HI VDD VSS
R1 VDD HI 11k
R2 HI VSS 89k
.ENDS rtspc_tiehi
