* rtspc_cbit_1: schematic, written by hand (W, L in um; sg13_lv devices, 1.2 V)
.subckt rtspc_cbit_1 CLK Q VDD VSS
* split-output P latch: transparent while CLK is low, A1 and A2 = not FB (one clocked device)
MP1 A1 FB VDD VDD sg13_lv_pmos W=0.30 L=0.13
MP2 A2 CLK A1 VDD sg13_lv_pmos W=0.30 L=0.13
MN1 A2 FB VSS VSS sg13_lv_nmos W=0.30 L=0.13
* split-output N latch: transparent while CLK is high, B1 and B2 = not A
MP3 B1 A1 VDD VDD sg13_lv_pmos W=0.30 L=0.13
MN2 B1 CLK B2 VSS sg13_lv_nmos W=0.30 L=0.13
MN3 B2 A2 VSS VSS sg13_lv_nmos W=0.30 L=0.13
* split-input output stage: PMOS driven by B1, NMOS by B2. While CLK is low B1 can only rise and B2
* only fall, which can only switch this stage off: its output holds the state (Fig. 5 principle)
MP4 FB B1 VDD VDD sg13_lv_pmos W=0.30 L=0.13
MN4 FB B2 VSS VSS sg13_lv_nmos W=0.30 L=0.13
* output buffer: a small inverter keeps load off the feedback node, a larger one gives the next
* bit's clock sharp edges (both split-output stages conduct while a slow clock edge is mid-rail)
MP5 QB FB VDD VDD sg13_lv_pmos W=0.30 L=0.13
MN5 QB FB VSS VSS sg13_lv_nmos W=0.30 L=0.13
MP6 Q QB VDD VDD sg13_lv_pmos W=1.12 L=0.13
MN6 Q QB VSS VSS sg13_lv_nmos W=0.74 L=0.13
.ends
