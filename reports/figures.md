# Figures: every target against the latest results

Written by `make figures` (`python -m resize_tspc figures`) from `spec/targets.toml` and the results files each row names. A row whose result is missing, stale or measured under other conditions is not met. Margin: how far inside the limit (negative: outside), in the row's unit.

**106 of 112 rows met; 6 not met.**

## Not met

- function-div2s_ripple4-ff: extracted cell against its Verilog model (div2s_ripple4, at the rated clock): mismatched cycles (rtspc_div2s_1, ff): measured 1; limit == 0 cycles
- dont-use-ff: logic cells marked dont_use in the Liberty (library, ff): measured 1; limit == 0 cells
- div2s-clk-pin-vs-9t: CLK pin capacitance, ratio to the nine-transistor divider rtspc_cbit_1 (rtspc_div2s_1, tt): measured 0.7894; limit <= 0.5 x
- min-hold-ss-rtspc_div2s_1: lowest clock frequency at which the dynamic nodes still hold their state (rtspc_div2s_1, ss): measured 10.09; limit <= 1 MHz
- leakage-tt-rtspc_cbit_1: leakage in the worst state (Liberty characterisation, every state) (rtspc_cbit_1, tt): measured 4.5421e+06; limit <= 1000 pW
- leakage-tt-rtspc_div2s_1: leakage in the worst state (Liberty characterisation, every state) (rtspc_div2s_1, tt): measured 1.0064e+06; limit <= 1000 pW

## Every row

| id | cell | corner | figure | limit | measured | margin | met | release | measured by |
|---|---|---|---|---|---|---|---|---|---|
| drc-rtspc_buf_1 | rtspc_buf_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_buf_4 | rtspc_buf_4 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_cbit_1 | rtspc_cbit_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_dff9_1 | rtspc_dff9_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_dff9n_1 | rtspc_dff9n_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_div2_1 | rtspc_div2_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_div2s_1 | rtspc_div2s_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_fill_1 | rtspc_fill_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_fill_2 | rtspc_fill_2 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_inv_1 | rtspc_inv_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_inv_4 | rtspc_inv_4 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_nand2_1 | rtspc_nand2_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_nor2_1 | rtspc_nor2_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_tap | rtspc_tap | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_tiehi | rtspc_tiehi | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_tielo | rtspc_tielo | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-abutment-array | library | - | kit DRC errors in the abutment array (every cell beside every other, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-library-total | library | - | kit DRC errors over the whole check layout (cells, taps, abutment, anything outside) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| lvs-rtspc_buf_1 | rtspc_buf_1 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_buf_4 | rtspc_buf_4 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_cbit_1 | rtspc_cbit_1 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_dff9_1 | rtspc_dff9_1 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_dff9n_1 | rtspc_dff9n_1 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_div2_1 | rtspc_div2_1 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_div2s_1 | rtspc_div2s_1 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_fill_1 | rtspc_fill_1 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_fill_2 | rtspc_fill_2 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_inv_1 | rtspc_inv_1 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_inv_4 | rtspc_inv_4 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_nand2_1 | rtspc_nand2_1 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_nor2_1 | rtspc_nor2_1 | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_tap | rtspc_tap | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_tiehi | rtspc_tiehi | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_tielo | rtspc_tielo | - | kit LVS against the schematic | == PASS  | PASS | - | yes | 0.1.0 | `make all` |
| xor-kit-cells | library | - | cells whose Activ/GatPoly/Metal1 equal a kit cell (no kit cell copied) | == 0 cells | 0 | 0 | yes | 0.1.0 | `make all` |
| function-dff9n_data-tt | rtspc_dff9n_1 | tt | extracted cell against its Verilog model (dff9n_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9n_toggle-tt | rtspc_dff9n_1 | tt | extracted cell against its Verilog model (dff9n_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9_data-tt | rtspc_dff9_1 | tt | extracted cell against its Verilog model (dff9_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2_toggle-tt | rtspc_div2_1 | tt | extracted cell against its Verilog model (div2_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_toggle-tt | rtspc_div2s_1 | tt | extracted cell against its Verilog model (div2s_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_ripple4-tt | rtspc_div2s_1 | tt | extracted cell against its Verilog model (div2s_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-cbit_ripple4-tt | rtspc_cbit_1 | tt | extracted cell against its Verilog model (cbit_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9n_data-ss | rtspc_dff9n_1 | ss | extracted cell against its Verilog model (dff9n_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9n_toggle-ss | rtspc_dff9n_1 | ss | extracted cell against its Verilog model (dff9n_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9_data-ss | rtspc_dff9_1 | ss | extracted cell against its Verilog model (dff9_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2_toggle-ss | rtspc_div2_1 | ss | extracted cell against its Verilog model (div2_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_toggle-ss | rtspc_div2s_1 | ss | extracted cell against its Verilog model (div2s_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_ripple4-ss | rtspc_div2s_1 | ss | extracted cell against its Verilog model (div2s_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-cbit_ripple4-ss | rtspc_cbit_1 | ss | extracted cell against its Verilog model (cbit_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9n_data-ff | rtspc_dff9n_1 | ff | extracted cell against its Verilog model (dff9n_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9n_toggle-ff | rtspc_dff9n_1 | ff | extracted cell against its Verilog model (dff9n_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9_data-ff | rtspc_dff9_1 | ff | extracted cell against its Verilog model (dff9_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2_toggle-ff | rtspc_div2_1 | ff | extracted cell against its Verilog model (div2_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_toggle-ff | rtspc_div2s_1 | ff | extracted cell against its Verilog model (div2s_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_ripple4-ff | rtspc_div2s_1 | ff | extracted cell against its Verilog model (div2s_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 1 | -1 | **no** | 0.1.0 | `make pex sim` |
| function-cbit_ripple4-ff | rtspc_cbit_1 | ff | extracted cell against its Verilog model (cbit_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dont-use-tt | library | tt | logic cells marked dont_use in the Liberty | == 0 cells | 0 | 0 | yes | 0.1.0 | `make views` |
| dont-use-ss | library | ss | logic cells marked dont_use in the Liberty | == 0 cells | 0 | 0 | yes | 0.1.0 | `make views` |
| dont-use-ff | library | ff | logic cells marked dont_use in the Liberty | == 0 cells | 1 | -1 | **no** | 0.1.0 | `make views` |
| mc-ci-rtspc_cbit_1-tt | rtspc_cbit_1 | tt | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_cbit_1-ss | rtspc_cbit_1 | ss | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_dff9_1-tt | rtspc_dff9_1 | tt | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_dff9_1-ss | rtspc_dff9_1 | ss | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_dff9n_1-tt | rtspc_dff9n_1 | tt | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_dff9n_1-ss | rtspc_dff9n_1 | ss | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_div2_1-tt | rtspc_div2_1 | tt | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_div2_1-ss | rtspc_div2_1 | ss | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_div2s_1-tt | rtspc_div2s_1 | tt | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_div2s_1-ss | rtspc_div2s_1 | ss | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-daily-rtspc_cbit_1-tt | rtspc_cbit_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_cbit_1-ss | rtspc_cbit_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_dff9_1-tt | rtspc_dff9_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_dff9_1-ss | rtspc_dff9_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_dff9n_1-tt | rtspc_dff9n_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_dff9n_1-ss | rtspc_dff9n_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_div2_1-tt | rtspc_div2_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_div2_1-ss | rtspc_div2_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_div2s_1-tt | rtspc_div2s_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_div2s_1-ss | rtspc_div2s_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| div2-fmax-tt | rtspc_div2_1 | tt | divider maximum toggle frequency after extraction | >= 7800 MHz | 8209 | 409.4 | yes | 0.1.0 | `make pex measure` |
| div2-fmax-ss | rtspc_div2_1 | ss | divider maximum toggle frequency after extraction | >= 4900 MHz | 5331 | 431 | yes | 0.1.0 | `make pex measure` |
| latch-area-vs-dfrbp | rtspc_dff9n_1 | tt | area inside the cell boundary, ratio to sg13g2_dfrbp_1 | <= 0.4 x | 0.3621 | 0.03793 | yes | 0.1.0 | `make pex measure` |
| latch-clk-to-q-vs-dfrbp | rtspc_dff9n_1 | tt | clk-to-output, slower edge (20 ps clock, inv_1 load), ratio to sg13g2_dfrbp_1 | <= 0.5 x | 0.4247 | 0.07535 | yes | 0.1.0 | `make pex measure` |
| latch-energy-vs-dfrbp | rtspc_dff9n_1 | tt | energy per clock cycle, ratio to sg13g2_dfrbp_1 | <= 0.25 x | 0.1693 | 0.0807 | yes | 0.1.0 | `make pex measure` |
| latch-clk-pin-vs-dfrbp | rtspc_dff9n_1 | tt | CLK pin capacitance, ratio to sg13g2_dfrbp_1 | <= 1 x | 0.8833 | 0.1167 | yes | 0.1.0 | `make pex measure` |
| div2s-clk-pin-vs-9t | rtspc_div2s_1 | tt | CLK pin capacitance, ratio to the nine-transistor divider rtspc_cbit_1 | <= 0.5 x | 0.7894 | -0.2894 | **no** | 0.1.0 | `make pex measure` |
| min-hold-ss-rtspc_cbit_1 | rtspc_cbit_1 | ss | lowest clock frequency at which the dynamic nodes still hold their state | <= 1 MHz | 0.01778 | 0.9822 | yes | 0.1.0 | `make pex measure` |
| min-hold-ss-rtspc_dff9_1 | rtspc_dff9_1 | ss | lowest clock frequency at which the dynamic nodes still hold their state | <= 1 MHz | 0.01084 | 0.9892 | yes | 0.1.0 | `make pex measure` |
| min-hold-ss-rtspc_dff9n_1 | rtspc_dff9n_1 | ss | lowest clock frequency at which the dynamic nodes still hold their state | <= 1 MHz | 0.04573 | 0.9543 | yes | 0.1.0 | `make pex measure` |
| min-hold-ss-rtspc_div2_1 | rtspc_div2_1 | ss | lowest clock frequency at which the dynamic nodes still hold their state | <= 1 MHz | 0.2017 | 0.7983 | yes | 0.1.0 | `make pex measure` |
| min-hold-ss-rtspc_div2s_1 | rtspc_div2s_1 | ss | lowest clock frequency at which the dynamic nodes still hold their state | <= 1 MHz | 10.09 | -9.09 | **no** | 0.1.0 | `make pex measure` |
| leakage-tt-rtspc_buf_1 | rtspc_buf_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 96.18 | 903.8 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_buf_4 | rtspc_buf_4 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 353.7 | 646.3 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_inv_1 | rtspc_inv_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 53.29 | 946.7 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_inv_4 | rtspc_inv_4 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 213.8 | 786.2 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_nand2_1 | rtspc_nand2_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 106.2 | 893.8 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_nor2_1 | rtspc_nor2_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 81.25 | 918.8 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_tiehi | rtspc_tiehi | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 28.73 | 971.3 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_tielo | rtspc_tielo | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 47.69 | 952.3 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_cbit_1 | rtspc_cbit_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 4.5421e+06 | -4.5411e+06 | **no** | 0.1.0 | `make views` |
| leakage-tt-rtspc_dff9_1 | rtspc_dff9_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 136.4 | 863.6 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_dff9n_1 | rtspc_dff9n_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 107.7 | 892.3 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_div2_1 | rtspc_div2_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 435.5 | 564.5 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_div2s_1 | rtspc_div2s_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 1.0064e+06 | -1.0054e+06 | **no** | 0.1.0 | `make views` |
| sizing-top-choice | rtspc_dff9n_1 | tt | screen's top choice below the best confirmed candidate of the same screen (max clock rate) | <= 10 % | 6.1 | 3.9 | yes | 0.1.0 | `python -m resize_tspc size --cell rtspc_dff9n_1 --k 4` |
| sizing-loop-time | tool | - | one sizing loop (screen, then 4 candidates drawn, checked, extracted, simulated) on 2 cores | <= 300 s | 299.2 | 0.8 | yes | 0.1.0 | `taskset -c 0,1 python -m resize_tspc size --cell rtspc_dff9n_1 --k 4` |
| ci-time | tool | - | CI (set-up and every test) on 2 cores | <= 3600 s | 2175 | 1425 | yes | 0.1.0 | `bash .ci/run` |
| block-route-violations | tspc_demo | - | detailed-route violations | == 0 violations | 0 | 0 | yes | 0.1.0 | `make block` |
| block-drc | tspc_demo | - | kit DRC errors of the merged GDS | == 0 errors | 0 | 0 | yes | 0.1.0 | `make block` |
| block-lvs | tspc_demo | - | kit LVS of the merged GDS | == PASS  | PASS | - | yes | 0.1.0 | `make block` |
| block-wns-tt | tspc_demo | tt | worst negative slack (OpenSTA with our Liberty) | >= 0 ns | 2.327 | 2.327 | yes | 0.1.0 | `make block` |
| block-wns-ss | tspc_demo | ss | worst negative slack (OpenSTA with our Liberty) | >= 0 ns | 0.8508 | 0.8508 | yes | 0.1.0 | `make block` |
