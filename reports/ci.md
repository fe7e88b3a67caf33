# CI run time

One `bash .ci/run` on a clean clone, HOME=$(mktemp -d) PDK=nokit taskset -c 0,1 bash .ci/run, at aa15d26. Figures parsed from its log (`python3 -m resize_tspc.cireport LOG`).

Result: **180 passed**

| step | exit | seconds |
|---|---|---|
| cells drc lvs xor report | 0 | 216 |
| block | 0 | 31 |
| pex | 0 | 83 |
| faults | 0 | 42 |
| release --version 0.1.0 | 2 | 0 |
| release --version one | 2 | 0 |
| cells | 2 | 0 |
| cells | 2 | 0 |
| cells | 2 | 0 |
| lvs --cell rtspc_nosuch_1 | 2 | 0 |
| cells --cell rtspc_toowide_1 | 2 | 0 |
| mc --samples 100 --seed 1 --report-dir /tmp/pytest-of-root/pytest-19/mc_report0 | 0 | 403 |
| mc --samples 2 --report-dir /tmp/pytest-of-root/pytest-19/test_bad_input_clear_error_no_0/r --corner typical | 2 | 1 |
| mc --samples 2 --report-dir /tmp/pytest-of-root/pytest-19/test_bad_input_clear_error_no_1/r --corner ss --spread global | 2 | 1 |
| mc --samples 2 --report-dir /tmp/pytest-of-root/pytest-19/test_bad_input_clear_error_no_2/r --seed 12abc | 2 | 0 |
| mc --samples 2 --report-dir /tmp/pytest-of-root/pytest-19/test_bad_input_clear_error_no_3/r --cell rtspc_inv_1 | 2 | 1 |
| mc --samples 2 --report-dir /tmp/pytest-of-root/pytest-19/test_missing_extracted_netlist0/r | 2 | 1 |
| sim | 2 | 28 |
| measure --corner tt --corner ss --no-setup-hold | 0 | 309 |
| size --cell rtspc_nope_1 | 2 | 1 |
| size --cell rtspc_inv_1 | 2 | 0 |
| size --cell rtspc_dff9n_1 --mode cheapest | 2 | 0 |
| size --cell rtspc_dff9n_1 --max-width 0.2 | 2 | 1 |
| size --cell rtspc_dff9n_1 --min-width 0.1 | 2 | 0 |
| size --cell rtspc_dff9n_1 --max-width 6 | 2 | 0 |
| size --cell rtspc_dff9n_1 --mode smallest | 2 | 0 |
| size | 2 | 0 |
| size --cell rtspc_dff9n_1 --k 4 | 0 | 300 |

| CI phase | seconds since start |
|---|---|
| on cores 0,1; tool check and set-up started | 0 |
| set-up done | 87 |
| tests (exit 0) done | 2175 |

Slowest tests (pytest --durations, fixtures included in setup):

| seconds | phase | test |
|---|---|---|
| 417 | setup | tests/test_views.py::test_typical_liberty_regenerates_to_the_committed_file |
| 403 | setup | tests/test_montecarlo.py::test_every_sample_counts[rtspc_cbit_1-tt] |
| 309 | setup | tests/test_postlayout.py::test_metrics_of_every_cell_and_the_reference |
| 300 | call | tests/test_sizing.py::test_one_loop_run_confirms_or_reports_every_candidate |
| 247 | setup | tests/test_block.py::test_block_flow_is_clean |
| 125 | setup | tests/test_faults.py::test_fault_caught_by_named_check[1_metal1_spacing] |
| 36 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ff] |
| 35 | call | tests/test_draw.py::test_same_bytes_alone_or_beside_other_cells |
| 35 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ss] |
| 34 | call | tests/test_postlayout.py::test_pushout_setup_hold_is_stricter_than_pass_fail |
| 30 | call | tests/test_draw.py::test_same_bytes_twice |
| 28 | setup | tests/test_postlayout.py::test_extracted_cell_matches_verilog[cbit_ripple4-tt] |
| 19 | call | tests/test_draw.py::test_same_layout_from_a_clone_at_another_path |
| 16 | call | tests/test_folding.py::test_folded_inverter_draws_and_passes_kit_drc_and_lvs |
| 8 | call | tests/test_views.py::test_liberty_tolerance_is_needed_and_catches_real_changes |
