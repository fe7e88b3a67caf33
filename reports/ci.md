# CI run time

One `bash .ci/run` on a clean clone, 2 cores (taskset -c 0,1). Figures parsed from its log (`python3 -m resize_tspc.reports.ci LOG`).

Result: **456 passed**

| step | exit | seconds |
|---|---|---|
| cells | 0 | 13 |
| drc | 0 | 12 |
| lvs | 0 | 6 |
| xor | 0 | 0 |
| report | 0 | 0 |
| pex | 0 | 22 |
| sim --corner tt | 0 | 1 |
| measure --corner tt --no-setup-hold | 0 | 57 |
| mc --samples 100 --corner tt | 0 | 19 |
| lef | 0 | 0 |
| liberty --corner tt | 0 | 89 |
| figures --baseline <pytest tmp>/addcell0/proj/none.md | 0 | 0 |
| cells drc lvs xor report | 0 | 153 |
| block | 0 | 27 |
| cells | 2 | 0 |
| cells | 2 | 0 |
| measure --corner ss | 2 | 0 |
| pex | 0 | 74 |
| sim --corner tn126 --cell rtspc_cbit_1 | 0 | 2 |
| nosuch | 2 | 0 |
| cells nosuch | 2 | 0 |
| mc --samples abc | 2 | 0 |
| mc --samples 0 | 2 | 0 |
| mc --batch -3 | 2 | 0 |
| mc --spread wide | 2 | 0 |
| measure --corner nokit | 2 | 0 |
| size --cell rtspc_dff9n_1 --mode quick | 2 | 0 |
| size --cell rtspc_dff9n_1 --target-mhz -5 | 2 | 0 |
| cells --samples 10 | 2 | 0 |
| drc --bogus | 2 | 0 |
| cells --help | 0 | 0 |
| drc --help | 0 | 0 |
| lvs --help | 0 | 0 |
| xor --help | 0 | 0 |
| report --help | 0 | 0 |
| pex --help | 0 | 0 |
| sim --help | 0 | 0 |
| measure --help | 0 | 0 |
| postlayout --help | 0 | 0 |
| size --help | 0 | 0 |
| sizing-report --help | 0 | 0 |
| mc --help | 0 | 0 |
| lef --help | 0 | 0 |
| liberty --help | 0 | 0 |
| block --help | 0 | 0 |
| faults --help | 0 | 0 |
| figures --help | 0 | 0 |
| release --help | 0 | 0 |
| --help | 0 | 0 |
| xor | 2 | 0 |
| figures | 2 | 0 |
| sim | 2 | 0 |
| cells --cell rtspc_shortl_1 | 2 | 0 |
| figures --baseline <pytest tmp>/test_daily_run_exit_code_from_0/none.md | 0 | 0 |
| figures --baseline <pytest tmp>/test_daily_run_exit_code_from_0/committed.md | 1 | 0 |
| cells --cell rtspc_inv_1 | 0 | 1 |
| faults | 0 | 53 |
| figures | 2 | 0 |
| release --version 0.1.0 | 2 | 0 |
| release --version one | 2 | 0 |
| cells | 2 | 0 |
| cells | 2 | 0 |
| cells | 2 | 0 |
| lvs --cell rtspc_nosuch_1 | 2 | 0 |
| cells --cell rtspc_toowide_1 | 2 | 0 |
| mc --samples 100 --seed 1 --report-dir <pytest tmp>/mc_report0 --corner tt --corner ss | 0 | 260 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_0/r --corner typical | 2 | 0 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_1/r --corner ss --spread global | 2 | 0 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_2/r --seed 12abc | 2 | 0 |
| mc --samples 2 --report-dir <pytest tmp>/test_bad_input_clear_error_no_3/r --cell rtspc_inv_1 | 2 | 0 |
| mc --samples 2 --report-dir <pytest tmp>/test_missing_extracted_netlist0/r | 2 | 0 |
| sim --corner tt --corner ss --corner ff | 1 | 19 |
| measure --corner tt --corner ss --no-setup-hold | 0 | 188 |
| postlayout | 0 | 1 |
| size --cell rtspc_nope_1 | 2 | 0 |
| size --cell rtspc_inv_1 | 2 | 0 |
| size --cell rtspc_dff9n_1 --mode cheapest | 2 | 0 |
| size --cell rtspc_dff9n_1 --max-width 0.2 | 2 | 0 |
| size --cell rtspc_dff9n_1 --min-width 0.1 | 2 | 0 |
| size --cell rtspc_dff9n_1 --max-width 6 | 2 | 0 |
| size --cell rtspc_dff9n_1 --mode smallest | 2 | 0 |
| size | 2 | 0 |
| size --cell rtspc_dff9n_1 --k 4 | 0 | 172 |

| CI phase | seconds since start |
|---|---|
| on cores 0,1; tool check and set-up started | 0 |
| set-up done | 58 |
| tests (exit 0) done | 1785 |

Slowest tests (pytest --durations, fixtures included in setup):

| seconds | phase | test |
|---|---|---|
| 260 | setup | tests/test_montecarlo.py::test_every_sample_counts[rtspc_cbit_1-tt] |
| 259 | setup | tests/test_views.py::test_whole_library_liberty_regenerates_to_the_committed_file |
| 220 | setup | tests/test_add_a_cell.py::test_drawn_clean_and_extracted |
| 188 | setup | tests/test_postlayout.py::test_metrics_of_every_cell_and_the_reference |
| 180 | setup | tests/test_block.py::test_block_flow_is_clean |
| 172 | call | tests/test_sizing.py::test_one_loop_run_confirms_or_reports_every_candidate |
| 74 | setup | tests/test_corners.py::test_a_new_corner_row_is_characterised_and_its_function_bench_runs |
| 53 | setup | tests/test_faults.py::test_fault_caught_by_named_check[10_ports_swapped_in_subckt] |
| 30 | call | tests/test_draw.py::test_same_bytes_alone_or_beside_other_cells |
| 29 | call | tests/test_draw.py::test_same_bytes_twice |
| 28 | call | tests/test_postlayout.py::test_pushout_setup_hold_is_stricter_than_pass_fail |
| 24 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ff] |
| 23 | call | tests/test_views.py::test_other_corners_regenerate_for_a_subset[ss] |
| 23 | call | tests/test_corners.py::test_a_new_corner_row_is_characterised_and_its_function_bench_runs |
| 20 | call | tests/test_signoff_verdicts.py::test_real_drc_reads_this_runs_report |
