# Post-layout results (extracted with klayout-pex 2.5D RC, ngspice, kit models)

Regenerate: `make pex sim` (or `python3 -m resize_tspc pex sim measure postlayout`). Every figure below comes from the run that wrote this file; nothing is typed in.

## Function against the Verilog models

| bench | corner | clock (MHz) | cycles | result | output swing / VDD (smallest output) |
|---|---|---|---|---|---|
| cbit_ripple4 | ff | 1000 | 20 | match | 1.04 |
| cbit_ripple4 | ss | 500 | 20 | match | 1.05 |
| cbit_ripple4 | tt | 1000 | 20 | match | 1.05 |
| dff9_data | ff | 1000 | 16 | match | 1.06 |
| dff9_data | ss | 500 | 16 | match | 1.07 |
| dff9_data | tt | 1000 | 16 | match | 1.07 |
| dff9n_data | ff | 1000 | 16 | match | 1.27 |
| dff9n_data | ss | 500 | 16 | match | 1.29 |
| dff9n_data | tt | 1000 | 16 | match | 1.28 |
| dff9n_toggle | ff | 1000 | 16 | match | 1.23 |
| dff9n_toggle | ss | 500 | 16 | match | 1.26 |
| dff9n_toggle | tt | 1000 | 16 | match | 1.25 |
| div2_toggle | ff | 3000 | 16 | match | 1.28 |
| div2_toggle | ss | 2000 | 16 | match | 1.34 |
| div2_toggle | tt | 3000 | 16 | match | 1.32 |
| div2s_ripple4 | ff | 500 | 20 | **MISMATCH** at cycles [13] | 1.12 |
| div2s_ripple4 | ss | 250 | 20 | match | 1.12 |
| div2s_ripple4 | tt | 500 | 20 | match | 1.12 |
| div2s_toggle | ff | 500 | 16 | match | 1.16 |
| div2s_toggle | ss | 250 | 16 | match | 1.16 |
| div2s_toggle | tt | 500 | 16 | match | 1.15 |

## Cells with no clock: every input state (DC operating point)

Each output against the Verilog model and within 10% of VDD of its rail; the current the supply gives in each state (fill and tap cells: the whole test).

| cell | corner | states | result | output levels (V) | supply current (nA) |
|---|---|---|---|---|---|
| rtspc_buf_1 | tt | A=0, A=1 | match | X 0.000; X 1.200 | 0.081, 0.0596 |
| rtspc_buf_1 | ss | A=0, A=1 | match | X 0.000; X 1.080 | 0.488, 0.337 |
| rtspc_buf_1 | ff | A=0, A=1 | match | X 0.000; X 1.320 | 0.143, 0.0727 |
| rtspc_buf_4 | tt | A=0, A=1 | match | X 0.000; X 1.200 | 0.299, 0.181 |
| rtspc_buf_4 | ss | A=0, A=1 | match | X 0.000; X 1.080 | 1.88, 0.928 |
| rtspc_buf_4 | ff | A=0, A=1 | match | X 0.000; X 1.320 | 0.525, 0.251 |
| rtspc_fill_1 | tt | - | match | - | -0 |
| rtspc_fill_1 | ss | - | match | - | -0 |
| rtspc_fill_1 | ff | - | match | - | -0 |
| rtspc_fill_2 | tt | - | match | - | -0 |
| rtspc_fill_2 | ss | - | match | - | -0 |
| rtspc_fill_2 | ff | - | match | - | -0 |
| rtspc_inv_1 | tt | A=0, A=1 | match | Y 1.200; Y 0.000 | 0.0339, 0.0451 |
| rtspc_inv_1 | ss | A=0, A=1 | match | Y 1.080; Y 0.000 | 0.123, 0.436 |
| rtspc_inv_1 | ff | A=0, A=1 | match | Y 1.320; Y 0.000 | 0.0573, 0.022 |
| rtspc_inv_4 | tt | A=0, A=1 | match | Y 1.200; Y 0.000 | 0.136, 0.18 |
| rtspc_inv_4 | ss | A=0, A=1 | match | Y 1.080; Y 0.000 | 0.492, 1.74 |
| rtspc_inv_4 | ff | A=0, A=1 | match | Y 1.320; Y 0.000 | 0.229, 0.088 |
| rtspc_nand2_1 | tt | A=0 B=0, A=0 B=1, A=1 B=0, A=1 B=1 | match | Y 1.200; Y 1.200; Y 1.200; Y 0.000 | 0.0393, 0.0339, 0.0319, 0.0902 |
| rtspc_nand2_1 | ss | A=0 B=0, A=0 B=1, A=1 B=0, A=1 B=1 | match | Y 1.080; Y 1.080; Y 1.080; Y 0.000 | 0.0407, 0.123, 0.112, 0.872 |
| rtspc_nand2_1 | ff | A=0 B=0, A=0 B=1, A=1 B=0, A=1 B=1 | match | Y 1.320; Y 1.320; Y 1.320; Y 0.000 | 0.106, 0.0572, 0.0559, 0.044 |
| rtspc_nor2_1 | tt | A=0 B=0, A=0 B=1, A=1 B=0, A=1 B=1 | match | Y 1.200; Y 0.000; Y 0.000; Y 0.000 | 0.0678, 0.0627, 0.0377, 0.0117 |
| rtspc_nor2_1 | ss | A=0 B=0, A=0 B=1, A=1 B=0, A=1 B=1 | match | Y 1.080; Y 0.000; Y 0.000; Y 0.000 | 0.246, 0.442, 0.576, 0.223 |
| rtspc_nor2_1 | ff | A=0 B=0, A=0 B=1, A=1 B=0, A=1 B=1 | match | Y 1.320; Y 0.000; Y 0.000; Y 0.000 | 0.115, 0.0734, 0.0175, 0.0048 |
| rtspc_tap | tt | - | match | - | -0 |
| rtspc_tap | ss | - | match | - | -0 |
| rtspc_tap | ff | - | match | - | -0 |
| rtspc_tiehi | tt | - | match | HI 1.200 | 0.0031 |
| rtspc_tiehi | ss | - | match | HI 1.080 | 0.0012 |
| rtspc_tiehi | ff | - | match | HI 1.320 | 0.0075 |
| rtspc_tielo | tt | - | match | LO 0.000 | 0.0046 |
| rtspc_tielo | ss | - | match | LO 0.000 | 0.001 |
| rtspc_tielo | ff | - | match | LO 0.000 | 0.0155 |

## Metrics at tt (ratios to sg13g2_dfrbp_1)

| cell | area (um2) | clk-to-out rise / fall (ps), 20 ps clock, inv_1 load | same, 100 ps clock | same, inv_1 + 10 fF | setup / hold of D (ps), pass/fail | setup / hold of D (ps), clk-to-out +10% | fmax (MHz) | energy (fJ/cycle) | CLK pin (fF) | leakage (nW) | lowest clock holding state |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_cbit_1 | 27.22 (0.52x) | 119.1 / 184.8 (0.76x) | 141.5 / 207.0 | 182.3 / 242.8 | - | - | 3589 (1.22x) | 12.6 (0.19x) | 2.91 (0.69x) | 0.83 | - |
| rtspc_dff9_1 | 27.22 (0.52x) | 97.2 / 166.8 (0.66x) | 119.0 / 189.3 | 133.2 / 199.1 | 49 / 17 | 86 / 45 | - | 13.2 (0.20x) | 2.90 (0.69x) | 0.75 | - |
| rtspc_dff9n_1 | 19.05 (0.36x) | 87.8 / 36.0 (0.31x) | 110.7 / 56.7 | 138.5 / 94.3 | 54 / 14 | 102 / 38 | 3962 (1.35x) | 10.9 (0.17x) | 3.72 (0.88x) | 1.21 | - |
| rtspc_div2_1 | 29.94 (0.57x) | 62.6 / 42.1 (0.26x) | 85.2 / 62.4 | 76.5 / 65.3 | - | - | 8209 (2.79x) | 29.8 (0.46x) | 13.82 (3.28x) | 4.76 | - |
| rtspc_div2s_1 | 19.05 (0.36x) | 99.5 / 253.4 (0.88x) | 119.7 / 280.7 | 203.6 / 412.2 | - | - | 1019 (0.35x) | 13.8 (0.21x) | 2.30 (0.55x) | 18.07 | - |
| sg13g2_dfrbp_1 | 52.62 (1.00x) | 206.7 / 192.4 (1.00x) | 228.0 / 213.9 | 237.3 / 218.7 | 124 / -119 | 161 / -30 | 2944 (1.00x) | 64.6 (1.00x) | 4.21 (1.00x) | 1.61 | - |

## Metrics at ss (ratios to sg13g2_dfrbp_1)

| cell | area (um2) | clk-to-out rise / fall (ps), 20 ps clock, inv_1 load | same, 100 ps clock | same, inv_1 + 10 fF | setup / hold of D (ps), pass/fail | setup / hold of D (ps), clk-to-out +10% | fmax (MHz) | energy (fJ/cycle) | CLK pin (fF) | leakage (nW) | lowest clock holding state |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_cbit_1 | 27.22 (0.52x) | 192.2 / 298.8 (0.78x) | 217.2 / 324.6 | 292.1 / 394.9 | - | - | 2188 (1.21x) | 10.0 (0.19x) | 2.82 (0.70x) | 1.08 | 17.8 kHz |
| rtspc_dff9_1 | 27.22 (0.52x) | 156.3 / 267.8 (0.68x) | 179.9 / 294.2 | 212.8 / 320.2 | 78 / 29 | 140 / 77 | - | 10.5 (0.20x) | 2.80 (0.70x) | 1.18 | 10.8 kHz |
| rtspc_dff9n_1 | 19.05 (0.36x) | 137.6 / 54.7 (0.31x) | 164.1 / 76.3 | 217.1 / 151.1 | 85 / 23 | 167 / 62 | 2527 (1.39x) | 8.8 (0.17x) | 3.59 (0.89x) | 1.44 | 45.7 kHz |
| rtspc_div2_1 | 29.94 (0.57x) | 94.8 / 62.5 (0.25x) | 122.0 / 84.1 | 116.2 / 99.7 | - | - | 5331 (2.94x) | 24.2 (0.47x) | 13.22 (3.28x) | 5.66 | 201.7 kHz |
| rtspc_div2s_1 | 19.05 (0.36x) | 155.7 / 473.8 (1.00x) | 177.7 / 499.4 | 324.0 / 784.0 | - | - | 524 (0.29x) | 11.0 (0.21x) | 2.23 (0.55x) | 1.61 | 10090.4 kHz |
| sg13g2_dfrbp_1 | 52.62 (1.00x) | 322.1 / 305.6 (1.00x) | 343.7 / 327.1 | 369.7 / 348.4 | 201 / -196 | 274 / -42 | 1812 (1.00x) | 51.6 (1.00x) | 4.03 (1.00x) | 4.05 | static (holds at 1 kHz) |

## Metrics at ff (ratios to sg13g2_dfrbp_1)

| cell | area (um2) | clk-to-out rise / fall (ps), 20 ps clock, inv_1 load | same, 100 ps clock | same, inv_1 + 10 fF | setup / hold of D (ps), pass/fail | setup / hold of D (ps), clk-to-out +10% | fmax (MHz) | energy (fJ/cycle) | CLK pin (fF) | leakage (nW) | lowest clock holding state |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_cbit_1 | 27.22 (0.52x) | 81.7 / 122.0 (0.76x) | 101.3 / 139.9 | 122.8 / 159.9 | - | - | 5576 (1.21x) | 15.5 (0.19x) | 3.02 (0.68x) | 0.88 | - |
| rtspc_dff9_1 | 27.22 (0.52x) | 67.3 / 110.9 (0.67x) | 86.6 / 129.0 | 91.2 / 132.4 | 30 / 12 | 53 / 32 | - | 16.4 (0.20x) | 3.02 (0.68x) | 0.78 | - |
| rtspc_dff9n_1 | 19.05 (0.36x) | 61.1 / 27.0 (0.33x) | 79.2 / 45.6 | 93.7 / 67.4 | 33 / 11 | 63 / 27 | 5939 (1.29x) | 13.5 (0.17x) | 3.88 (0.88x) | 1.23 | - |
| rtspc_div2_1 | 29.94 (0.57x) | 44.9 / 32.1 (0.29x) | 61.2 / 50.6 | 54.0 / 48.8 | - | - | 11348 (2.46x) | 36.4 (0.45x) | 14.53 (3.29x) | 4.85 | - |
| rtspc_div2s_1 | 19.05 (0.36x) | 63.8 / 125.8 (0.71x) | 79.1 / 153.9 | 129.1 / 200.7 | - | - | 2130 (0.46x) | 17.6 (0.22x) | 2.34 (0.53x) | 47.12 | - |
| sg13g2_dfrbp_1 | 52.62 (1.00x) | 137.0 / 130.8 (1.00x) | 156.7 / 150.7 | 157.0 / 148.6 | 80 / -76 | 106 / -20 | 4616 (1.00x) | 80.4 (1.00x) | 4.41 (1.00x) | 2.17 | - |

Benches: delay with D alternating every cycle (latches) or toggling (dividers) at 500 MHz (tt) / 250 MHz (ss) / 500 MHz (ff); 50%-to-50% from the CLK rising edge, mean over 10 cycles after 2 warm-up cycles. fmax: bisection on the toggle connection (latch QN to D, dfrbp_1 Q_N to D, dividers as they are), pass = one output edge per clock edge and full swing (10% of the rails) for 8 cycles, load inv_1 + 2 fF. Setup / hold: one D step bisected to 1 ps around the measured edge; the boundary where the new value stops being captured (pass/fail criterion, worst of D rising and falling). Setup / hold by clk-to-out push-out: the D-to-CLK offset at which clk-to-out grows by 10% over its value with D half a period from the edge (setup: D steps in before the edge; hold: D steps back after it; a glitch or lost capture counts as too slow), bisected to 1 ps, worst of D rising and falling. Energy: from the cell's supply only (the load inverter has its own), toggle bench at 1 GHz (tt) / 500 MHz (ss) / 1 GHz (ff); dff9_1 with D alternating. CLK pin: charge drawn on a rising edge / VDD. Leakage: clock stopped 20 ns, mean of CLK low and high. Lowest holding frequency: bisection on the toggle bench (ss only).

## Second opinion: Magic RC extraction (tt, 20 ps clock, inv_1 load)

| cell | kpex rise / fall (ps) | Magic rise / fall (ps) | largest difference |
|---|---|---|---|
| rtspc_cbit_1 | 119.1 / 184.8 | 110.2 / 177.6 | 7.5% |
| rtspc_dff9_1 | 97.2 / 166.8 | 95.1 / 165.4 | 2.2% |
| rtspc_dff9n_1 | 87.8 / 36.0 | 90.2 / 36.6 | 2.8% |
| rtspc_div2_1 | 62.6 / 42.1 | 63.3 / 43.9 | 4.2% |
| rtspc_div2s_1 | 99.5 / 253.4 | 106.6 / 245.2 | 7.2% |
| sg13g2_dfrbp_1 | 206.7 / 192.4 | 206.3 / 190.8 | 0.9% |

Run times of the steps: build/times/postlayout.md (not committed: they change from run to run).

![4-bit ripple counter](counter_tt.png)

![delay vs load](delay_vs_load.png)
