# Post-layout results (extracted with klayout-pex 2.5D RC, ngspice, kit models)

Regenerate: `make pex sim measure postlayout`. Every figure below comes from the run that wrote this file; nothing is typed in.

## Function against the Verilog models

| bench | corner | clock (MHz) | cycles | result | output swing / VDD (smallest output) | time (s) |
|---|---|---|---|---|---|---|
| cbit_ripple4 | ss | 500 | 20 | match | 1.05 | 5.2 |
| cbit_ripple4 | tt | 1000 | 20 | match | 1.05 | 3.3 |
| dff9_data | ss | 500 | 16 | match | 1.07 | 1.1 |
| dff9_data | tt | 1000 | 16 | match | 1.07 | 0.7 |
| dff9n_data | ss | 500 | 16 | match | 1.25 | 0.8 |
| dff9n_data | tt | 1000 | 16 | match | 1.24 | 0.6 |
| dff9n_toggle | ss | 500 | 16 | match | 1.21 | 0.8 |
| dff9n_toggle | tt | 1000 | 16 | match | 1.20 | 0.5 |
| div2s_toggle | ss | 500 | 16 | **MISMATCH** at cycles [2, 3, 4, 8, 9, 10, 14, 15] | 0.95 | 1.0 |
| div2s_toggle | tt | 1000 | 16 | **MISMATCH** at cycles [1, 2, 3, 7, 8, 9, 13, 14, 15] | 1.07 | 0.7 |

## Metrics at tt (ratios to sg13g2_dfrbp_1)

| cell | area (um2) | clk-to-out rise / fall (ps), 20 ps clock, inv_1 load | same, 100 ps clock | same, inv_1 + 10 fF | setup / hold of D (ps) | fmax (MHz) | energy (fJ/cycle) | CLK pin (fF) | leakage (nW) | lowest clock holding state |
|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_cbit_1 | 27.22 (0.52x) | 119.1 / 184.8 (0.76x) | 141.5 / 207.0 | 182.3 / 242.8 | - | 3589 (1.22x) | 12.6 (0.19x) | 2.91 (0.69x) | 0.83 | - |
| rtspc_dff9_1 | 27.22 (0.52x) | 97.2 / 166.8 (0.66x) | 119.0 / 189.3 | 133.2 / 199.1 | 49 / 17 | - | 13.2 (0.20x) | 2.90 (0.69x) | 0.75 | - |
| rtspc_dff9n_1 | 21.77 (0.41x) | 117.5 / 51.6 (0.42x) | 139.8 / 72.6 | 221.5 / 147.7 | 49 / 16 | 2228 (0.76x) | 9.5 (0.15x) | 3.06 (0.73x) | 0.79 | - |
| rtspc_div2s_1 | 19.05 (0.36x) | 83.3 / 551.2 (1.59x) | 100.2 / 582.4 | 86.0 / 964.0 | - | 686 (0.23x) | 6.0 (0.09x) | 1.43 (0.34x) | 2297.90 | - |
| sg13g2_dfrbp_1 | 52.62 (1.00x) | 206.7 / 192.4 (1.00x) | 228.0 / 213.9 | 237.3 / 218.7 | 124 / -119 | 2944 (1.00x) | 64.6 (1.00x) | 4.21 (1.00x) | 1.61 | - |

## Metrics at ss (ratios to sg13g2_dfrbp_1)

| cell | area (um2) | clk-to-out rise / fall (ps), 20 ps clock, inv_1 load | same, 100 ps clock | same, inv_1 + 10 fF | setup / hold of D (ps) | fmax (MHz) | energy (fJ/cycle) | CLK pin (fF) | leakage (nW) | lowest clock holding state |
|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_cbit_1 | 27.22 (0.52x) | 192.2 / 298.8 (0.78x) | 217.2 / 324.6 | 292.1 / 394.9 | - | 2188 (1.21x) | 10.0 (0.19x) | 2.82 (0.70x) | 1.08 | 17.8 kHz |
| rtspc_dff9_1 | 27.22 (0.52x) | 156.3 / 267.8 (0.68x) | 179.9 / 294.2 | 212.8 / 320.2 | 78 / 29 | - | 10.5 (0.20x) | 2.80 (0.70x) | 1.18 | - |
| rtspc_dff9n_1 | 21.77 (0.41x) | 188.0 / 81.4 (0.43x) | 213.8 / 103.9 | 356.0 / 244.4 | 78 / 27 | 1408 (0.78x) | 7.6 (0.15x) | 2.96 (0.74x) | 0.95 | 45.7 kHz |
| rtspc_div2s_1 | 19.05 (0.36x) | 127.4 / 987.5 (1.78x) | 144.8 / 1019.1 | 315.4 / 3049.9 | - | 200 (0.11x) | 4.6 (0.09x) | 1.41 (0.35x) | 846.54 | nan kHz |
| sg13g2_dfrbp_1 | 52.62 (1.00x) | 322.1 / 305.6 (1.00x) | 343.7 / 327.1 | 369.7 / 348.4 | 201 / -196 | 1812 (1.00x) | 51.6 (1.00x) | 4.03 (1.00x) | 4.05 | static (holds at 1 kHz) |

## Metrics at ff (ratios to sg13g2_dfrbp_1)

| cell | area (um2) | clk-to-out rise / fall (ps), 20 ps clock, inv_1 load | same, 100 ps clock | same, inv_1 + 10 fF | setup / hold of D (ps) | fmax (MHz) | energy (fJ/cycle) | CLK pin (fF) | leakage (nW) | lowest clock holding state |
|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_cbit_1 | 27.22 (0.52x) | 81.7 / 122.0 (0.76x) | 101.3 / 139.9 | 122.8 / 159.9 | - | 5576 (1.21x) | 15.5 (0.19x) | 3.02 (0.68x) | 0.88 | - |
| rtspc_dff9_1 | 27.22 (0.52x) | 67.3 / 110.9 (0.67x) | 86.6 / 129.0 | 91.2 / 132.4 | 30 / 12 | - | 16.4 (0.20x) | 3.02 (0.68x) | 0.78 | - |
| rtspc_dff9n_1 | 21.77 (0.41x) | 79.6 / 37.5 (0.44x) | 97.5 / 56.4 | 144.3 / 102.9 | 30 / 11 | 3400 (0.74x) | 11.7 (0.15x) | 3.16 (0.72x) | 0.84 | - |
| rtspc_div2s_1 | 19.05 (0.36x) | 46.3 / 232.2 (1.04x) | 62.5 / 260.6 | 113.1 / 411.1 | - | - | 12.5 (0.16x) | 1.56 (0.35x) | 6561.05 | - |
| sg13g2_dfrbp_1 | 52.62 (1.00x) | 137.0 / 130.8 (1.00x) | 156.7 / 150.7 | 157.0 / 148.6 | 80 / -76 | 4616 (1.00x) | 80.4 (1.00x) | 4.41 (1.00x) | 2.17 | - |

Benches: delay with D alternating every cycle (latches) or toggling (dividers) at 500 MHz (tt) / 250 MHz (ss); 50%-to-50% from the CLK rising edge, mean over 10 cycles after 2 warm-up cycles. fmax: bisection on the toggle connection (latch QN to D, dfrbp_1 Q_N to D, dividers as they are), pass = one output edge per clock edge and full swing (10% of the rails) for 8 cycles, load inv_1 + 2 fF. Setup / hold: one D step bisected to 1 ps around the measured edge; the boundary where the new value stops being captured (pass/fail criterion, worst of D rising and falling; no clk-to-Q push-out criterion). Energy: from the cell's supply only (the load inverter has its own), toggle bench at 1 GHz (tt) / 500 MHz (ss); dff9_1 with D alternating. CLK pin: charge drawn on a rising edge / VDD. Leakage: clock stopped 20 ns, mean of CLK low and high. Lowest holding frequency: bisection on the toggle bench (ss only).

## Second opinion: Magic RC extraction (tt, 20 ps clock, inv_1 load)

| cell | kpex rise / fall (ps) | Magic rise / fall (ps) | largest difference |
|---|---|---|---|
| rtspc_cbit_1 | 119.1 / 184.8 | 110.2 / 177.6 | 7.5% |
| rtspc_dff9_1 | 97.2 / 166.8 | 95.1 / 165.4 | 2.2% |
| rtspc_dff9n_1 | 117.5 / 51.6 | 121.3 / 52.5 | 3.3% |
| rtspc_div2s_1 | 83.3 / 551.2 | 106.1 / 510.6 | 27.4% **over 10%** |
| sg13g2_dfrbp_1 | 206.7 / 192.4 | 206.3 / 190.8 | 0.9% |

## Run time

| step | cell | seconds |
|---|---|---|
| extraction (kpex) | rtspc_buf_1 | 6.8 |
| extraction (kpex) | rtspc_buf_4 | 6.9 |
| extraction (kpex) | rtspc_cbit_1 | 7.8 |
| extraction (kpex) | rtspc_dff9_1 | 8.1 |
| extraction (kpex) | rtspc_dff9n_1 | 7.6 |
| extraction (kpex) | rtspc_div2s_1 | 8.1 |
| extraction (kpex) | rtspc_inv_1 | 6.7 |
| extraction (kpex) | rtspc_inv_4 | 7.1 |
| extraction (kpex) | rtspc_nand2_1 | 7.1 |
| extraction (kpex) | rtspc_nor2_1 | 6.7 |
| extraction (kpex) | rtspc_tiehi | 6.6 |
| extraction (kpex) | rtspc_tielo | 6.4 |
| extraction (kpex) | sg13g2_dfrbp_1 | 12.1 |
| all metrics | rtspc_cbit_1 ff | 28.3 |
| all metrics | rtspc_cbit_1 ss | 45.8 |
| all metrics | rtspc_cbit_1 tt | 31.1 |
| all metrics | rtspc_dff9_1 ff | 35.0 |
| all metrics | rtspc_dff9_1 ss | 56.2 |
| all metrics | rtspc_dff9_1 tt | 37.4 |
| all metrics | rtspc_dff9n_1 ff | 42.2 |
| all metrics | rtspc_dff9n_1 ss | 67.6 |
| all metrics | rtspc_dff9n_1 tt | 43.8 |
| all metrics | rtspc_div2s_1 ff | 15.9 |
| all metrics | rtspc_div2s_1 ss | 47.1 |
| all metrics | rtspc_div2s_1 tt | 29.3 |
| all metrics | sg13g2_dfrbp_1 ff | 150.8 |
| all metrics | sg13g2_dfrbp_1 ss | 201.8 |
| all metrics | sg13g2_dfrbp_1 tt | 157.6 |

![4-bit ripple counter](counter_tt.png)

![delay vs load](delay_vs_load.png)
