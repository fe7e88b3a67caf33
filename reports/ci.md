# CI run time

One `bash .ci/run` on a clean clone, 2 cores (taskset -c 0,1). Figures parsed from its log (`python3 -m resize_tspc.cireport LOG`).

Result: **130 passed**

| step | exit | seconds |
|---|---|---|
| cells drc lvs xor report | 0 | 284 |
| block | 0 | 43 |
| pex | 0 | 93 |
| faults | 0 | 58 |
| cells | 2 | 0 |
| cells | 2 | 0 |
| cells | 2 | 0 |
| lvs --cell rtspc_nosuch_1 | 2 | 0 |
| cells --cell rtspc_toowide_1 | 2 | 0 |
| mc --samples 100 --seed 1 --report-dir /tmp/pytest-of-root/pytest-7/mc_report0 | 0 | 363 |
| sim | 0 | 21 |
| mc --samples 2 --report-dir /tmp/pytest-of-root/pytest-7/test_bad_input_clear_error_no_0/r --corner typical | 2 | 0 |
| mc --samples 2 --report-dir /tmp/pytest-of-root/pytest-7/test_bad_input_clear_error_no_1/r --corner ss --spread global | 2 | 0 |
| mc --samples 2 --report-dir /tmp/pytest-of-root/pytest-7/test_bad_input_clear_error_no_2/r --seed 12abc | 2 | 0 |
| mc --samples 2 --report-dir /tmp/pytest-of-root/pytest-7/test_bad_input_clear_error_no_3/r --cell rtspc_inv_1 | 2 | 0 |
| mc --samples 2 --report-dir /tmp/pytest-of-root/pytest-7/test_missing_extracted_netlist0/r | 2 | 0 |
| size --cell rtspc_nope_1 | 2 | 1 |
| size --cell rtspc_inv_1 | 2 | 0 |
| size --cell rtspc_dff9n_1 --mode cheapest | 2 | 0 |
| size --cell rtspc_dff9n_1 --max-width 0.2 | 2 | 0 |
| size --cell rtspc_dff9n_1 --min-width 0.1 | 2 | 0 |
| size --cell rtspc_dff9n_1 --mode smallest | 2 | 0 |
| size | 2 | 0 |
| size --cell rtspc_dff9n_1 --k 2 | 0 | 149 |

| CI phase | seconds since start |
|---|---|
| set-up (pinned tool environments in venvs/) started | 0 |
| set-up done | 79 |
| tests done | 1708 |

Slowest tests (pytest --durations, fixtures included in setup):

| seconds | phase | test |
|---|---|---|
| 384 | setup | tests/test_montecarlo.py::test_every_sample_counts[rtspc_cbit_1-tt] |
| 351 | setup | tests/test_views.py::test_typical_liberty_regenerates_to_the_committed_file |
| 327 | setup | tests/test_block.py::test_block_flow_is_clean |
| 151 | setup | tests/test_faults.py::test_fault_caught_by_named_check[1_metal1_spacing] |
| 149 | call | tests/test_sizing.py::test_one_loop_run_confirms_or_reports_every_candidate |
| 48 | call | tests/test_draw.py::test_same_bytes_twice |
| 47 | call | tests/test_draw.py::test_same_bytes_alone_or_beside_other_cells |
| 36 | call | tests/test_postlayout.py::test_pushout_setup_hold_is_stricter_than_pass_fail |
| 34 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ff] |
| 32 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ss] |
| 23 | call | tests/test_folding.py::test_folded_inverter_draws_and_passes_kit_drc_and_lvs |
| 9 | call | tests/test_views.py::test_liberty_tolerance_is_needed_and_catches_real_changes |
| 6 | call | tests/test_block.py::test_block_lvs_fails_on_a_swapped_connection |
| 5 | call | tests/test_checks_can_fail.py::test_lvs_catches_wrong_width |
| 3 | call | tests/test_sizing.py::test_screen_is_quick_and_proposes_distinct_grid_widths |
