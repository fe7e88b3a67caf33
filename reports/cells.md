# Cells: area, kit DRC and LVS

Row 5.04 um high, site rtspc_site 0.54 um (docs/row.md). Regenerate: `make cells drc lvs report`.

| cell | sites | W x H (um) | area (um2) | devices | drawn by | DRC alone | DRC between taps | LVS |
|---|---|---|---|---|---|---|---|---|
| rtspc_buf_1 | 3 | 1.62 x 5.04 | 8.16 | 4 | lclayout/smt/seed0 | 0 | 0 | PASS |
| rtspc_buf_4 | 6 | 3.24 x 5.04 | 16.33 | 10 | lclayout/smt/seed0 | 0 | 0 | PASS |
| rtspc_cbit_1 | 10 | 5.40 x 5.04 | 27.22 | 11 | lclayout/hierarchical/seed1 | 0 | 0 | PASS |
| rtspc_dff9_1 | 10 | 5.40 x 5.04 | 27.22 | 11 | lclayout/hierarchical/seed0 | 0 | 0 | PASS |
| rtspc_dff9n_1 | 7 | 3.78 x 5.04 | 19.05 | 9 | lclayout/smt/seed1 | 0 | 0 | PASS |
| rtspc_div2_1 | 11 | 5.94 x 5.04 | 29.94 | 9 | lclayout/hierarchical/seed0/metal2 | 0 | 0 | PASS |
| rtspc_div2s_1 | 7 | 3.78 x 5.04 | 19.05 | 8 | lclayout/hierarchical/seed6/metal2 | 0 | 0 | PASS |
| rtspc_fill_1 | 1 | 0.54 x 5.04 | 2.72 | 0 | generator | 0 | 0 | PASS |
| rtspc_fill_2 | 2 | 1.08 x 5.04 | 5.44 | 0 | generator | 0 | 0 | PASS |
| rtspc_inv_1 | 2 | 1.08 x 5.04 | 5.44 | 2 | lclayout/hierarchical/seed0 | 0 | 0 | PASS |
| rtspc_inv_4 | 5 | 2.70 x 5.04 | 13.61 | 8 | lclayout/hierarchical/seed0 | 0 | 0 | PASS |
| rtspc_nand2_1 | 3 | 1.62 x 5.04 | 8.16 | 4 | lclayout/hierarchical/seed0 | 0 | 0 | PASS |
| rtspc_nor2_1 | 3 | 1.62 x 5.04 | 8.16 | 4 | lclayout/hierarchical/seed0 | 0 | 0 | PASS |
| rtspc_tap | 3 | 1.62 x 5.04 | 8.16 | 0 | generator | 0 | 0 | PASS |
| rtspc_tiehi | 2 | 1.08 x 5.04 | 5.44 | 2 | lclayout/hierarchical/seed0 | 0 | 0 | PASS |
| rtspc_tielo | 2 | 1.08 x 5.04 | 5.44 | 2 | lclayout/hierarchical/seed0 | 0 | 0 | PASS |

Abutment array (every cell beside every other, both orientations, rows sharing rails): 0 DRC errors. Whole kit DRC run: 0 errors.

![abutment array](abutment.png)
