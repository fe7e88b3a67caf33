# Post-layout results (extracted with klayout-pex 2.5D RC, ngspice, kit models)

Regenerate: `make pex sim` (or `python3 -m resize_tspc pex sim measure postlayout`). Every figure below comes from the run that wrote this file; nothing is typed in.

## Function against the Verilog models

| bench | corner | clock (MHz) | cycles | result | output swing / VDD (smallest output) | time (s) |
|---|---|---|---|---|---|---|
| cbit_ripple4 | ss | 500 | 20 | match | 1.05 | 8.0 |
| cbit_ripple4 | tt | 1000 | 20 | match | 1.05 | 4.9 |
| dff9_data | ss | 500 | 16 | match | 1.07 | 1.2 |
| dff9_data | tt | 1000 | 16 | match | 1.07 | 0.8 |
| dff9n_data | ss | 500 | 16 | match | 1.29 | 0.9 |
| dff9n_data | tt | 1000 | 16 | match | 1.28 | 0.7 |
| dff9n_toggle | ss | 500 | 16 | match | 1.26 | 1.0 |
| dff9n_toggle | tt | 1000 | 16 | match | 1.25 | 0.6 |
| div2_toggle | ss | 2000 | 16 | match | 1.34 | 1.1 |
| div2_toggle | tt | 3000 | 16 | match | 1.32 | 0.8 |
| div2s_ripple4 | ss | 250 | 20 | match | 1.12 | 13.1 |
| div2s_ripple4 | tt | 500 | 20 | match | 1.12 | 8.3 |
| div2s_toggle | ss | 250 | 16 | match | 1.16 | 2.6 |
| div2s_toggle | tt | 500 | 16 | match | 1.15 | 1.4 |

## Metrics at tt (ratios to sg13g2_dfrbp_1)

| cell | area (um2) | clk-to-out rise / fall (ps), 20 ps clock, inv_1 load | same, 100 ps clock | same, inv_1 + 10 fF | setup / hold of D (ps), pass/fail | setup / hold of D (ps), clk-to-out +10% | fmax (MHz) | energy (fJ/cycle) | CLK pin (fF) | leakage (nW) | lowest clock holding state |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_cbit_1 | 27.22 (0.52x) | 119.1 / 184.8 (0.76x) | 141.5 / 207.0 | 182.3 / 242.8 | - | - | 3589 (1.22x) | 12.6 (0.19x) | 2.91 (0.69x) | 0.83 | - |
| rtspc_dff9_1 | 27.22 (0.52x) | 93.9 / 167.4 (0.65x) | 115.6 / 190.3 | 129.5 / 199.5 | 52 / 19 | 90 / 47 | - | 13.0 (0.20x) | 2.97 (0.70x) | 0.76 | - |
| rtspc_dff9n_1 | 19.05 (0.36x) | 87.8 / 36.0 (0.31x) | 110.7 / 56.7 | 138.5 / 94.3 | 54 / 14 | 102 / 38 | 3962 (1.35x) | 10.9 (0.17x) | 3.72 (0.88x) | 1.21 | - |
| rtspc_div2_1 | 29.94 (0.57x) | 62.6 / 42.1 (0.26x) | 85.2 / 62.4 | 76.5 / 65.3 | - | - | 8209 (2.79x) | 29.8 (0.46x) | 13.82 (3.28x) | 4.76 | - |
| rtspc_div2s_1 | 19.05 (0.36x) | 99.5 / 253.4 (0.88x) | 119.7 / 280.7 | 203.6 / 412.2 | - | - | 1019 (0.35x) | 13.8 (0.21x) | 2.30 (0.55x) | 18.07 | - |
| sg13g2_dfrbp_1 | 52.62 (1.00x) | 206.7 / 192.4 (1.00x) | 228.0 / 213.9 | 237.3 / 218.7 | 124 / -119 | 161 / -30 | 2944 (1.00x) | 64.6 (1.00x) | 4.21 (1.00x) | 1.61 | - |

## Metrics at ss (ratios to sg13g2_dfrbp_1)

| cell | area (um2) | clk-to-out rise / fall (ps), 20 ps clock, inv_1 load | same, 100 ps clock | same, inv_1 + 10 fF | setup / hold of D (ps), pass/fail | setup / hold of D (ps), clk-to-out +10% | fmax (MHz) | energy (fJ/cycle) | CLK pin (fF) | leakage (nW) | lowest clock holding state |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_cbit_1 | 27.22 (0.52x) | 192.2 / 298.8 (0.78x) | 217.2 / 324.6 | 292.1 / 394.9 | - | - | 2188 (1.21x) | 10.0 (0.19x) | 2.82 (0.70x) | 1.08 | 17.8 kHz |
| rtspc_dff9_1 | 27.22 (0.52x) | 150.4 / 269.4 (0.67x) | 173.9 / 296.5 | 206.3 / 321.5 | 82 / 31 | 147 / 81 | - | 10.4 (0.20x) | 2.87 (0.71x) | 1.21 | - |
| rtspc_dff9n_1 | 19.05 (0.36x) | 137.6 / 54.7 (0.31x) | 164.1 / 76.3 | 217.1 / 151.1 | 85 / 23 | 167 / 62 | 2527 (1.39x) | 8.8 (0.17x) | 3.59 (0.89x) | 1.44 | 45.7 kHz |
| rtspc_div2_1 | 29.94 (0.57x) | 94.8 / 62.5 (0.25x) | 122.0 / 84.1 | 116.2 / 99.7 | - | - | 5331 (2.94x) | 24.2 (0.47x) | 13.22 (3.28x) | 5.66 | 201.7 kHz |
| rtspc_div2s_1 | 19.05 (0.36x) | 155.7 / 473.8 (1.00x) | 177.7 / 499.4 | 324.0 / 784.0 | - | - | 524 (0.29x) | 11.0 (0.21x) | 2.23 (0.55x) | 1.61 | 10090.4 kHz |
| sg13g2_dfrbp_1 | 52.62 (1.00x) | 322.1 / 305.6 (1.00x) | 343.7 / 327.1 | 369.7 / 348.4 | 201 / -196 | 274 / -42 | 1812 (1.00x) | 51.6 (1.00x) | 4.03 (1.00x) | 4.05 | static (holds at 1 kHz) |

## Metrics at ff (ratios to sg13g2_dfrbp_1)

| cell | area (um2) | clk-to-out rise / fall (ps), 20 ps clock, inv_1 load | same, 100 ps clock | same, inv_1 + 10 fF | setup / hold of D (ps), pass/fail | setup / hold of D (ps), clk-to-out +10% | fmax (MHz) | energy (fJ/cycle) | CLK pin (fF) | leakage (nW) | lowest clock holding state |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_cbit_1 | 27.22 (0.52x) | 81.7 / 122.0 (0.76x) | 101.3 / 139.9 | 122.8 / 159.9 | - | - | 5576 (1.21x) | 15.5 (0.19x) | 3.02 (0.68x) | 0.88 | - |
| rtspc_dff9_1 | 27.22 (0.52x) | 65.2 / 111.3 (0.66x) | 84.6 / 129.5 | 88.9 / 132.6 | 31 / 13 | 56 / 33 | - | 16.2 (0.20x) | 3.09 (0.70x) | 0.78 | - |
| rtspc_dff9n_1 | 19.05 (0.36x) | 61.1 / 27.0 (0.33x) | 79.2 / 45.6 | 93.7 / 67.4 | 33 / 11 | 63 / 27 | 5939 (1.29x) | 13.5 (0.17x) | 3.88 (0.88x) | 1.23 | - |
| rtspc_div2_1 | 29.94 (0.57x) | 44.9 / 32.1 (0.29x) | 61.2 / 50.6 | 54.0 / 48.8 | - | - | 11348 (2.46x) | 36.4 (0.45x) | 14.53 (3.29x) | 4.85 | - |
| rtspc_div2s_1 | 19.05 (0.36x) | 63.8 / 125.8 (0.71x) | 79.1 / 153.9 | 129.1 / 200.7 | - | - | 2130 (0.46x) | 17.6 (0.22x) | 2.34 (0.53x) | 47.12 | - |
| sg13g2_dfrbp_1 | 52.62 (1.00x) | 137.0 / 130.8 (1.00x) | 156.7 / 150.7 | 157.0 / 148.6 | 80 / -76 | 106 / -20 | 4616 (1.00x) | 80.4 (1.00x) | 4.41 (1.00x) | 2.17 | - |

Benches: delay with D alternating every cycle (latches) or toggling (dividers) at 500 MHz (tt) / 250 MHz (ss); 50%-to-50% from the CLK rising edge, mean over 10 cycles after 2 warm-up cycles. fmax: bisection on the toggle connection (latch QN to D, dfrbp_1 Q_N to D, dividers as they are), pass = one output edge per clock edge and full swing (10% of the rails) for 8 cycles, load inv_1 + 2 fF. Setup / hold: one D step bisected to 1 ps around the measured edge; the boundary where the new value stops being captured (pass/fail criterion, worst of D rising and falling). Setup / hold by clk-to-out push-out: the D-to-CLK offset at which clk-to-out grows by 10% over its value with D half a period from the edge (setup: D steps in before the edge; hold: D steps back after it; a glitch or lost capture counts as too slow), bisected to 1 ps, worst of D rising and falling. Energy: from the cell's supply only (the load inverter has its own), toggle bench at 1 GHz (tt) / 500 MHz (ss); dff9_1 with D alternating. CLK pin: charge drawn on a rising edge / VDD. Leakage: clock stopped 20 ns, mean of CLK low and high. Lowest holding frequency: bisection on the toggle bench (ss only).

## Second opinion: Magic RC extraction (tt, 20 ps clock, inv_1 load)

| cell | kpex rise / fall (ps) | Magic rise / fall (ps) | largest difference |
|---|---|---|---|
| rtspc_cbit_1 | 119.1 / 184.8 | 110.2 / 177.6 | 7.5% |
| rtspc_dff9_1 | 93.9 / 167.4 | 92.9 / 166.0 | 1.1% |
| rtspc_dff9n_1 | 87.8 / 36.0 | 90.2 / 36.6 | 2.8% |
| rtspc_div2_1 | 62.6 / 42.1 | 63.3 / 43.9 | 4.2% |
| rtspc_div2s_1 | 99.5 / 253.4 | 106.6 / 245.2 | 7.2% |
| sg13g2_dfrbp_1 | 206.7 / 192.4 | 206.3 / 190.8 | 0.9% |

## Run time

Wall seconds as this run measured them (parallel jobs share the machine's cores, so a loaded machine shows longer times).

Extraction (klayout-pex 2.5D RC, pins and open-node check included):

| cell | seconds |
|---|---|
| rtspc_buf_1 | 6.2 |
| rtspc_buf_4 | 6.6 |
| rtspc_cbit_1 | 7.3 |
| rtspc_dff9_1 | 7.2 |
| rtspc_dff9n_1 | 6.8 |
| rtspc_div2_1 | 7.6 |
| rtspc_div2s_1 | 7.3 |
| rtspc_inv_1 | 5.9 |
| rtspc_inv_4 | 6.6 |
| rtspc_nand2_1 | 6.3 |
| rtspc_nor2_1 | 6.2 |
| rtspc_tiehi | 5.8 |
| rtspc_tielo | 6.0 |
| sg13g2_dfrbp_1 | 14.5 |

Function benches (ngspice on the extracted netlists plus Icarus):

| bench | tt | ss |
|---|---|---|
| cbit_ripple4 | 4.9 | 8.0 |
| dff9_data | 0.8 | 1.2 |
| dff9n_data | 0.7 | 0.9 |
| dff9n_toggle | 0.6 | 1.0 |
| div2_toggle | 0.8 | 1.1 |
| div2s_ripple4 | 8.3 | 13.1 |
| div2s_toggle | 1.4 | 2.6 |

Metric benches per cell and corner (- where the bench does not apply; magic = Magic extraction and its delay bench, tt only):

| cell | corner | delay | energy | leakage | setup_hold | setup_hold_pushout | fmax | min_hold | magic | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_cbit_1 | ff | 13.4 | 2.2 | 5.8 | - | - | 28.6 | - | - | 50.0 |
| rtspc_cbit_1 | ss | 23.9 | 3.2 | 6.5 | - | - | 26.5 | 19.9 | - | 79.9 |
| rtspc_cbit_1 | tt | 13.8 | 2.2 | 6.1 | - | - | 26.8 | - | 3.8 | 52.8 |
| rtspc_dff9_1 | ff | 11.5 | 1.8 | 5.3 | 28.1 | 57.6 | - | - | - | 104.4 |
| rtspc_dff9_1 | ss | 20.2 | 3.0 | 5.3 | 52.7 | 88.1 | - | - | - | 169.4 |
| rtspc_dff9_1 | tt | 11.6 | 1.8 | 5.2 | 27.9 | 57.6 | - | - | 3.2 | 107.4 |
| rtspc_dff9n_1 | ff | 9.6 | 1.6 | 4.5 | 23.9 | 50.0 | 20.6 | - | - | 110.1 |
| rtspc_dff9n_1 | ss | 16.7 | 2.3 | 4.3 | 43.1 | 75.3 | 19.4 | 17.2 | - | 178.4 |
| rtspc_dff9n_1 | tt | 9.6 | 1.6 | 4.5 | 24.1 | 50.1 | 19.9 | - | 2.9 | 112.6 |
| rtspc_div2_1 | ff | 22.6 | 3.5 | 10.3 | - | - | 55.7 | - | - | 92.1 |
| rtspc_div2_1 | ss | 39.3 | 5.8 | 10.3 | - | - | 46.4 | 28.6 | - | 130.4 |
| rtspc_div2_1 | tt | 19.7 | 2.8 | 8.5 | - | - | 48.3 | - | 4.8 | 84.0 |
| rtspc_div2s_1 | ff | 11.9 | 1.9 | 5.2 | - | - | 20.6 | - | - | 39.7 |
| rtspc_div2s_1 | ss | 21.3 | 3.1 | 4.7 | - | - | 29.7 | 19.3 | - | 78.0 |
| rtspc_div2s_1 | tt | 12.5 | 1.8 | 5.1 | - | - | 20.0 | - | 2.7 | 42.1 |
| sg13g2_dfrbp_1 | ff | 44.9 | 5.8 | 14.8 | 52.9 | 92.6 | 56.1 | - | - | 267.0 |
| sg13g2_dfrbp_1 | ss | 76.0 | 8.2 | 12.1 | 91.1 | 174.6 | 46.5 | 3.4 | - | 411.8 |
| sg13g2_dfrbp_1 | tt | 51.4 | 7.3 | 19.0 | 61.4 | 89.8 | 54.8 | - | 5.2 | 289.0 |

![4-bit ripple counter](counter_tt.png)

![delay vs load](delay_vs_load.png)
