# Library views: headline figures from the Liberty characterisation

Regenerate: `make views` (LEF and Liberty; the tables are in `lib/`). Delay and transition at the kit's second slew and load index (0.0966 ns, 0.0234 pF), rise / fall. Setup / hold of D at the smallest slews, worst of D rising and falling. Clock limits: `min_period` and `max_clock_period` (the dynamic nodes' holding limit) of the CLK pin.

## rtspc_typ_1p20V_25C

| cell | arc | delay (ps) | transition (ps) | setup / hold (ps) | min period (ns) | max clock period (us) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| rtspc_buf_1 | A->out | 164.2 / 161.9 | 107.1 / 84.4 | - | - | - | 83.3 |
| rtspc_buf_4 | A->out | 129.7 / 142.7 | 41.4 / 41.8 | - | - | - | 285.1 |
| rtspc_cbit_1 | CLK->out | 257.6 / 330.5 | 200.8 / 162.0 | - | 0.535 | 402 | 1135562.7 |
| rtspc_dff9_1 | CLK->out | 202.4 / 263.8 | 114.7 / 92.6 | 92 / 47 | 0.175 | 406 | 59.0 |
| rtspc_dff9n_1 | CLK->out | 227.9 / 194.8 | 179.4 / 201.5 | 106 / 41 | 0.171 | 86 | 30.9 |
| rtspc_div2_1 | CLK->out | 126.6 / 127.5 | 71.1 / 111.8 | - | 0.237 | 29 | 341.6 |
| rtspc_div2s_1 | CLK->out | 325.4 / 599.4 | 390.4 / 574.2 | - | 1.050 | 0 | 261537.1 |
| rtspc_inv_1 | A->out | 118.3 / 105.5 | 103.9 / 78.2 | - | - | - | 46.9 |
| rtspc_inv_4 | A->out | 64.8 / 61.4 | 43.4 / 36.1 | - | - | - | 187.4 |
| rtspc_nand2_1 | A->out | 120.9 / 154.8 | 106.6 / 143.2 | - | - | - | 67.7 |
| rtspc_nor2_1 | A->out | 201.7 / 110.9 | 211.8 / 83.5 | - | - | - | 56.0 |
| rtspc_tiehi | - | - | - | - | - | - | 28.7 |
| rtspc_tielo | - | - | - | - | - | - | 47.7 |

## rtspc_slow_1p08V_125C

| cell | arc | delay (ps) | transition (ps) | setup / hold (ps) | min period (ns) | max clock period (us) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| rtspc_buf_1 | A->out | 238.7 / 236.1 | 165.6 / 138.1 | - | - | - | 443.0 |
| rtspc_buf_4 | A->out | 182.6 / 200.3 | 63.9 / 65.5 | - | - | - | 1513.1 |
| rtspc_cbit_1 | CLK->out | 423.0 / 525.6 | 313.1 / 270.8 | - | 0.846 | 53 | 271.9 |
| rtspc_dff9_1 | CLK->out | 304.1 / 410.2 | 178.3 / 150.9 | 146 / 78 | 0.285 | 76 | 357.8 |
| rtspc_dff9n_1 | CLK->out | 344.5 / 296.8 | 277.5 / 332.0 | 171 / 66 | 0.271 | 9 | 215.3 |
| rtspc_div2_1 | CLK->out | 184.8 / 180.7 | 107.1 / 177.9 | - | 0.329 | 4 | 1674.6 |
| rtspc_div2s_1 | CLK->out | 518.0 / 1095.0 | 624.0 / 1128.0 | - | 2.018 | 0 | 7679.8 |
| rtspc_inv_1 | A->out | 163.4 / 147.4 | 158.9 / 126.5 | - | - | - | 298.6 |
| rtspc_inv_4 | A->out | 83.6 / 79.7 | 52.8 / 43.8 | - | - | - | 1198.8 |
| rtspc_nand2_1 | A->out | 167.5 / 232.3 | 163.3 / 235.5 | - | - | - | 311.8 |
| rtspc_nor2_1 | A->out | 302.1 / 156.2 | 327.9 / 135.6 | - | - | - | 396.2 |
| rtspc_tiehi | - | - | - | - | - | - | 27.4 |
| rtspc_tielo | - | - | - | - | - | - | 41.5 |

## rtspc_fast_1p32V_m40C

| cell | arc | delay (ps) | transition (ps) | setup / hold (ps) | min period (ns) | max clock period (us) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| rtspc_buf_1 | A->out | 117.3 / 116.5 | 69.6 / 57.9 | - | - | - | 140.0 |
| rtspc_buf_4 | A->out | 98.7 / 104.9 | 28.9 / 28.6 | - | - | - | 505.5 |
| rtspc_cbit_1 | CLK->out | 193.0 / 221.0 | 129.4 / 109.1 | - | 0.365 | 326 | 102.4 |
| rtspc_dff9_1 | CLK->out | 144.2 / 178.3 | 75.4 / 62.9 | 59 / 33 | 0.117 | 266 | 125.6 |
| rtspc_dff9n_1 | CLK->out | 153.7 / 144.0 | 116.0 / 141.6 | 68 / 28 | 0.115 | 152 | 79.7 |
| rtspc_div2_1 | CLK->out | 86.6 / 99.8 | 47.8 / 84.2 | - | 0.182 | 27 | 599.3 |
| rtspc_inv_1 | A->out | 88.0 / 82.8 | 72.1 / 58.9 | - | - | - | 51.9 |
| rtspc_inv_4 | A->out | 47.6 / 47.2 | 37.2 / 32.3 | - | - | - | 208.3 |
| rtspc_nand2_1 | A->out | 89.7 / 116.0 | 73.4 / 101.9 | - | - | - | 95.1 |
| rtspc_nor2_1 | A->out | 135.0 / 86.6 | 135.9 / 62.3 | - | - | - | 70.6 |
| rtspc_tiehi | - | - | - | - | - | - | 31.9 |
| rtspc_tielo | - | - | - | - | - | - | 56.8 |

Not characterised: fill and tap cells (no devices); `rtspc_div2s_1` at ff (split-output divider: does not divide at 1.32 V -40 C even at a 10 ns clock (measured by this characteriser); no timing at this corner, dont_use).
