# CI run time

One `bash .ci/run` on a clean clone, 2 cores (taskset -c 0,1). Figures parsed from its log (`python3 -m resize_tspc.cireport LOG`).

Result: **210 passed**

| step | exit | seconds |
|---|---|---|
| cells drc lvs xor report | 0 | 177 |
| block | 0 | 29 |
| pex | 0 | 77 |
| faults | 0 | 38 |
| figures | 2 | 0 |
| release --version 0.1.0 | 2 | 0 |
| release --version one | 2 | 0 |
| cells | 2 | 0 |
| cells | 2 | 0 |
| cells | 2 | 0 |
| lvs --cell rtspc_nosuch_1 | 2 | 0 |
| cells --cell rtspc_toowide_1 | 2 | 1 |
| mc --samples 100 --seed 1 --report-dir <pytest tmp>/mc_report0 | 0 | 257 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_0/r --corner typical | 2 | 0 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_1/r --corner ss --spread global | 2 | 0 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_2/r --seed 12abc | 2 | 0 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_3/r --cell rtspc_inv_1 | 2 | 0 |
| mc --samples 2 --report-dir <pytest tmp>/test_missing_extracted_netlist0/r | 2 | 0 |
| sim | 2 | 17 |
| measure --corner tt --corner ss --no-setup-hold | 0 | 183 |
| size --cell rtspc_nope_1 | 2 | 0 |
| size --cell rtspc_inv_1 | 2 | 0 |
| size --cell rtspc_dff9n_1 --mode cheapest | 2 | 0 |
| size --cell rtspc_dff9n_1 --max-width 0.2 | 2 | 0 |
| size --cell rtspc_dff9n_1 --min-width 0.1 | 2 | 0 |
| size --cell rtspc_dff9n_1 --max-width 6 | 2 | 0 |
| size --cell rtspc_dff9n_1 --mode smallest | 2 | 0 |
| size | 2 | 0 |
| size --cell rtspc_dff9n_1 --k 4 | 0 | 176 |

| CI phase | seconds since start |
|---|---|
| on cores 0,1; tool check and set-up started | 0 |
| set-up done | 87 |
| tests (exit 0) done | 1499 |

Slowest tests (pytest --durations, fixtures included in setup):

| seconds | phase | test |
|---|---|---|
| 257 | setup | tests/test_montecarlo.py::test_every_sample_counts[rtspc_cbit_1-tt] |
| 234 | setup | tests/test_views.py::test_typical_liberty_regenerates_to_the_committed_file |
| 207 | setup | tests/test_block.py::test_block_flow_is_clean |
| 183 | setup | tests/test_postlayout.py::test_metrics_of_every_cell_and_the_reference |
| 176 | call | tests/test_sizing.py::test_one_loop_run_confirms_or_reports_every_candidate |
| 115 | setup | tests/test_faults.py::test_fault_caught_by_named_check[1_metal1_spacing] |
| 29 | call | tests/test_draw.py::test_same_bytes_alone_or_beside_other_cells |
| 28 | call | tests/test_draw.py::test_same_bytes_twice |
| 27 | call | tests/test_postlayout.py::test_pushout_setup_hold_is_stricter_than_pass_fail |
| 24 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ss] |
| 22 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ff] |
| 19 | call | tests/test_draw.py::test_same_layout_from_a_clone_at_another_path |
| 18 | call | tests/test_folding.py::test_folded_inverter_draws_and_passes_kit_drc_and_lvs |
| 17 | setup | tests/test_postlayout.py::test_extracted_cell_matches_verilog[cbit_ripple4-tt] |
| 6 | call | tests/test_views.py::test_liberty_tolerance_is_needed_and_catches_real_changes |
