* tie-high whose output sits at 0.91 VDD (9% below its rail): a divider of 9k over 91k
.SUBCKT rtspc_tiehi HI VDD VSS
R1 VDD HI 9k
R2 HI VSS 91k
.ENDS rtspc_tiehi
