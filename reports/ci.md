# CI run time

One `bash .ci/run` on a clean clone, 2 cores (taskset -c 0,1). Figures parsed from its log (`python3 -m resize_tspc.cireport LOG`).

Result: **244 passed**

| step | exit | seconds |
|---|---|---|
| cells drc lvs xor report | 0 | 332 |
| block | 0 | 63 |
| nosuch | 2 | 1 |
| cells nosuch | 2 | 1 |
| mc --samples abc | 2 | 1 |
| mc --samples 0 | 2 | 1 |
| mc --batch -3 | 2 | 1 |
| mc --spread wide | 2 | 1 |
| measure --corner nokit | 2 | 1 |
| size --cell rtspc_dff9n_1 --mode quick | 2 | 1 |
| size --cell rtspc_dff9n_1 --target-mhz -5 | 2 | 1 |
| cells --samples 10 | 2 | 1 |
| drc --bogus | 2 | 1 |
| cells --help | 0 | 1 |
| drc --help | 0 | 1 |
| lvs --help | 0 | 1 |
| xor --help | 0 | 0 |
| report --help | 0 | 0 |
| pex --help | 0 | 0 |
| sim --help | 0 | 1 |
| measure --help | 0 | 0 |
| postlayout --help | 0 | 0 |
| size --help | 0 | 0 |
| sizing-report --help | 0 | 0 |
| mc --help | 0 | 1 |
| lef --help | 0 | 0 |
| liberty --help | 0 | 0 |
| block --help | 0 | 0 |
| faults --help | 0 | 0 |
| figures --help | 0 | 0 |
| release --help | 0 | 0 |
| --help | 0 | 1 |
| xor | 2 | 1 |
| figures | 2 | 1 |
| sim | 2 | 1 |
| cells --cell rtspc_shortl_1 | 2 | 1 |
| figures --baseline <pytest tmp>/test_daily_run_exit_code_from_0/none.md | 0 | 1 |
| figures --baseline <pytest tmp>/test_daily_run_exit_code_from_0/committed.md | 1 | 1 |
| cells --cell rtspc_inv_1 | 0 | 2 |
| pex | 0 | 151 |
| faults | 0 | 77 |
| figures | 2 | 1 |
| release --version 0.1.0 | 2 | 1 |
| release --version one | 2 | 1 |
| cells | 2 | 1 |
| cells | 2 | 1 |
| cells | 2 | 1 |
| lvs --cell rtspc_nosuch_1 | 2 | 1 |
| cells --cell rtspc_toowide_1 | 2 | 1 |
| mc --samples 100 --seed 1 --report-dir <pytest tmp>/mc_report0 | 0 | 433 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_0/r --corner typical | 2 | 1 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_1/r --corner ss --spread global | 2 | 1 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_2/r --seed 12abc | 2 | 1 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_3/r --cell rtspc_inv_1 | 2 | 1 |
| mc --samples 2 --report-dir <pytest tmp>/test_missing_extracted_netlist0/r | 2 | 1 |
| sim | 1 | 31 |
| measure --corner tt --corner ss --no-setup-hold | 0 | 315 |
| postlayout | 0 | 2 |
| size --cell rtspc_nope_1 | 2 | 1 |
| size --cell rtspc_inv_1 | 2 | 1 |
| size --cell rtspc_dff9n_1 --mode cheapest | 2 | 0 |
| size --cell rtspc_dff9n_1 --max-width 0.2 | 2 | 0 |
| size --cell rtspc_dff9n_1 --min-width 0.1 | 2 | 1 |
| size --cell rtspc_dff9n_1 --max-width 6 | 2 | 1 |
| size --cell rtspc_dff9n_1 --mode smallest | 2 | 1 |
| size | 2 | 1 |
| size --cell rtspc_dff9n_1 --k 4 | 0 | 266 |

| CI phase | seconds since start |
|---|---|
| on cores 0,1; tool check and set-up started | 0 |
| set-up done | 115 |
| tests (exit 0) done | 2588 |

Slowest tests (pytest --durations, fixtures included in setup):

| seconds | phase | test |
|---|---|---|
| 433 | setup | tests/test_montecarlo.py::test_every_sample_counts[rtspc_cbit_1-tt] |
| 395 | setup | tests/test_block.py::test_block_flow_is_clean |
| 387 | setup | tests/test_views.py::test_typical_liberty_regenerates_to_the_committed_file |
| 315 | setup | tests/test_postlayout.py::test_metrics_of_every_cell_and_the_reference |
| 266 | call | tests/test_sizing.py::test_one_loop_run_confirms_or_reports_every_candidate |
| 228 | setup | tests/test_faults.py::test_fault_caught_by_named_check[1_metal1_spacing] |
| 60 | call | tests/test_draw.py::test_same_bytes_alone_or_beside_other_cells |
| 54 | call | tests/test_draw.py::test_same_bytes_twice |
| 50 | call | tests/test_postlayout.py::test_pushout_setup_hold_is_stricter_than_pass_fail |
| 39 | call | tests/test_folding.py::test_folded_inverter_draws_and_passes_kit_drc_and_lvs |
| 39 | call | tests/test_draw.py::test_same_layout_from_a_clone_at_another_path |
| 34 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ff] |
| 33 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ss] |
| 31 | setup | tests/test_postlayout.py::test_extracted_cell_matches_verilog[cbit_ripple4-tt] |
| 10 | call | tests/test_views.py::test_liberty_tolerance_is_needed_and_catches_real_changes |
