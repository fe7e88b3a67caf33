# CI run time

One `bash .ci/run` on a clean clone, 2 cores (taskset -c 0,1). Figures parsed from its log (`python3 -m resize_tspc.reports.ci LOG`).

Result: **517 passed**

| step | exit | seconds |
|---|---|---|
| cells drc lvs xor report | 0 | 139 |
| pex | 0 | 79 |
| cells | 0 | 46 |
| drc | 0 | 60 |
| lvs | 0 | 17 |
| xor | 0 | 1 |
| report | 0 | 2 |
| pex | 0 | 65 |
| sim --corner tt | 0 | 3 |
| measure --corner tt --no-setup-hold --cell rtspc_lat9_1 | 0 | 17 |
| mc --samples 100 --corner tt | 0 | 74 |
| lef | 0 | 1 |
| liberty --corner tt | 0 | 306 |
| figures --baseline <pytest tmp>/addcell0/proj/none.md | 0 | 1 |
| block | 0 | 119 |
| cells | 2 | 1 |
| cells | 2 | 1 |
| measure --corner ss | 2 | 1 |
| sim --corner tn126 --cell rtspc_cbit_1 | 0 | 8 |
| nosuch | 2 | 1 |
| cells nosuch | 2 | 1 |
| mc --samples abc | 2 | 1 |
| mc --samples 0 | 2 | 2 |
| mc --batch -3 | 2 | 1 |
| mc --spread wide | 2 | 1 |
| measure --corner nokit | 2 | 1 |
| measure --cell rtspc_inv_1 | 2 | 2 |
| size --cell rtspc_dff9n_1 --mode quick | 2 | 2 |
| size --cell rtspc_dff9n_1 --target-mhz -5 | 2 | 2 |
| cells --samples 10 | 2 | 2 |
| drc --bogus | 2 | 2 |
| cells --help | 0 | 1 |
| drc --help | 0 | 1 |
| lvs --help | 0 | 1 |
| xor --help | 0 | 1 |
| report --help | 0 | 0 |
| pex --help | 0 | 1 |
| sim --help | 0 | 0 |
| measure --help | 0 | 0 |
| postlayout --help | 0 | 1 |
| size --help | 0 | 1 |
| sizing-report --help | 0 | 1 |
| mc --help | 0 | 1 |
| lef --help | 0 | 1 |
| liberty --help | 0 | 0 |
| block --help | 0 | 1 |
| faults --help | 0 | 1 |
| repeat --help | 0 | 1 |
| figures --help | 0 | 1 |
| release --help | 0 | 1 |
| --help | 0 | 0 |
| xor | 2 | 1 |
| figures | 2 | 2 |
| sim | 2 | 2 |
| cells --cell rtspc_shortl_1 | 2 | 2 |
| figures --baseline <pytest tmp>/test_daily_run_exit_code_from_0/none.md | 0 | 1 |
| figures --baseline <pytest tmp>/test_daily_run_exit_code_from_0/committed.md | 1 | 1 |
| cells --cell rtspc_inv_1 | 0 | 7 |
| faults | 0 | 56 |
| figures | 2 | 1 |
| release --version 0.1.0 | 2 | 1 |
| release --version one | 2 | 1 |
| cells | 2 | 1 |
| cells | 2 | 1 |
| cells | 2 | 1 |
| lvs --cell rtspc_nosuch_1 | 2 | 1 |
| cells --cell rtspc_toowide_1 | 2 | 1 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_0/r --corner typical | 2 | 1 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_1/r --corner ss --spread global | 2 | 1 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_2/r --seed 12abc | 2 | 1 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_3/r --cell rtspc_inv_1 | 2 | 1 |
| mc --samples 2 --report-dir <pytest tmp>/test_missing_extracted_netlist0/r | 2 | 1 |
| sim --corner tt --corner ss --corner ff | 1 | 36 |
| measure --corner tt --corner ss --no-setup-hold | 0 | 386 |
| measure --corner tt --no-setup-hold --cell rtspc_dff9_1 | 0 | 12 |
| postlayout | 0 | 3 |
| size --cell rtspc_nope_1 | 2 | 1 |
| size --cell rtspc_inv_1 | 2 | 1 |
| size --cell rtspc_dff9n_1 --mode cheapest | 2 | 1 |
| size --cell rtspc_dff9n_1 --max-width 0.2 | 2 | 1 |
| size --cell rtspc_dff9n_1 --min-width 0.1 | 2 | 1 |
| size --cell rtspc_dff9n_1 --max-width 6 | 2 | 1 |
| size --cell rtspc_dff9n_1 --mode smallest | 2 | 1 |
| size | 2 | 1 |
| size --cell rtspc_dff9n_1 --k 4 | 0 | 230 |
| report | 0 | 1 |
| cells --cell rtspc_inv_1 | 0 | 2 |
| report | 2 | 1 |
| sim --cell rtspc_inv_1 --corner tt | 2 | 1 |

| CI phase | seconds since start |
|---|---|
| on cores 0,1; tool check and set-up started | 0 |
| set-up done | 105 |
| tests (exit 0) done | 2813 |

Slowest tests (pytest --durations, fixtures included in setup):

| seconds | phase | test |
|---|---|---|
| 811 | setup | tests/test_add_a_cell.py::test_drawn_clean_and_extracted |
| 403 | setup | tests/test_views.py::test_whole_library_liberty_regenerates_to_the_committed_file |
| 386 | setup | tests/test_postlayout.py::test_metrics_of_every_cell_and_the_reference |
| 230 | call | tests/test_sizing.py::test_one_loop_run_confirms_or_reports_every_candidate |
| 119 | setup | tests/test_block.py::test_block_flow_is_clean |
| 90 | call | tests/test_corners.py::test_a_new_corner_row_is_characterised_and_its_function_bench_runs |
| 56 | setup | tests/test_faults.py::test_fault_caught_by_named_check[10_ports_swapped_in_subckt] |
| 53 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ff] |
| 44 | call | tests/test_draw.py::test_same_bytes_alone_or_beside_other_cells |
| 40 | call | tests/test_signoff_verdicts.py::test_real_drc_reads_this_runs_report |
| 39 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ss] |
| 36 | setup | tests/test_postlayout.py::test_extracted_cell_matches_verilog[cbit_ripple4-tt] |
| 35 | call | tests/test_folding.py::test_folded_inverter_draws_and_passes_kit_drc_and_lvs |
| 31 | call | tests/test_draw.py::test_same_bytes_twice |
| 30 | call | tests/test_postlayout.py::test_pushout_setup_hold_is_stricter_than_pass_fail |
