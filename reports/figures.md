# Figures: every target against the latest results

Written by `make figures` (`python -m resize_tspc figures`) from `spec/targets.toml` and the results files each row names. A row whose result is missing, stale or measured under other conditions is not met, and a row of a cell not built yet is never met. Margin: how far inside the limit (negative: outside), in the row's unit. Run times (unit s) show only their verdict here: a rerun with the same inputs leaves this file as it was; their values are in build/figures.json. No release is cut while any row, of any release, is not met.

**233 of 361 rows met; 128 not met (4 missing, 113 not built, 11 outside the limit).** By release: 0.1.0: 233 of 268 met; 0.2.0: 0 of 93 met.

## Not met

- function-div2s_ripple4-ff: extracted cell against its Verilog model (div2s_ripple4, at the rated clock): mismatched cycles (rtspc_div2s_1, ff): measured 1; limit == 0 cycles [outside the limit]
- dont-use-ff: logic cells marked dont_use in the Liberty (library, ff): measured 1; limit == 0 cells [outside the limit]
- min-hold-ss-rtspc_div2s_1: lowest clock frequency at which the dynamic nodes still hold their state (rtspc_div2s_1, ss): measured 10.09; limit <= 1 MHz [outside the limit]
- leakage-tt-rtspc_cbit_1: leakage in the worst state (Liberty characterisation, every state) (rtspc_cbit_1, tt): measured 4.5421e+06; limit <= 1000 pW [outside the limit]
- leakage-tt-rtspc_div2s_1: leakage in the worst state (Liberty characterisation, every state) (rtspc_div2s_1, tt): measured 1.0064e+06; limit <= 1000 pW [outside the limit]
- liberty-rtspc_div2s_1-ff: timing arcs of its Liberty cell (rtspc_div2s_1, ff): measured 0; limit >= 1 arcs [outside the limit]
- sizing-loop-time: one sizing loop (screen, then 4 candidates drawn, checked, extracted, simulated) on 2 cores (tool): measured a run time outside the limit (value in build/figures.json); limit <= 300 s [outside the limit]
- daily-run-repeats: files of reports/ and lib/ a fresh clone's daily run leaves changed (tool): measured 12; limit == 0 files [outside the limit]
- fault-cut-node-located: inner-node cut fault: its extraction and LVS findings name the net cut at the slit (not built) (tool): no results: build/faults/results.json missing; limit == 1 faults [missing]
- div2s-fmax-tt: split-output divider maximum toggle frequency after extraction (sized by the loop) (rtspc_div2s_1, tt): measured 1019; limit >= 1300 MHz [outside the limit]
- div2s-fmax-ss: split-output divider maximum toggle frequency after extraction (sized by the loop) (rtspc_div2s_1, ss): measured 523.6; limit >= 700 MHz [outside the limit]
- div2s-fmax-mc-worst-tt: split-output divider maximum toggle frequency on the worst Monte Carlo chip, after extraction (rtspc_div2s_1, tt): no results: build/mc/fmax.json missing; limit >= 1300 MHz [missing]
- div2s-fmax-mc-worst-ss: split-output divider maximum toggle frequency on the worst Monte Carlo chip, after extraction (rtspc_div2s_1, ss): no results: build/mc/fmax.json missing; limit >= 700 MHz [missing]
- div2s-screen-rank: the screen's rank correlation (Spearman, predicted vs confirmed fmax over the confirmed candidates) (rtspc_div2s_1, tt): no results: build/sizing/rtspc_div2s_1/fastest_tt_k4/result.json missing; limit >= 0.6 [missing]
- div2s-clk-pin-vs-9t: CLK pin capacitance, ratio to the nine-transistor divider rtspc_cbit_1 (rtspc_div2s_1, tt): measured 0.7894; limit <= 0.5 x [outside the limit]
- drc-rtspc_cbits_1: kit DRC errors, the cell alone and between tap cells (rtspc_cbits_1): not built: no cells/rtspc_cbits_1/ yet; limit == 0 errors [not built]
- lvs-rtspc_cbits_1: kit LVS against the schematic (rtspc_cbits_1): not built: no cells/rtspc_cbits_1/ yet; limit == PASS [not built]
- array-rtspc_cbits_1: kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) (rtspc_cbits_1): not built: no cells/rtspc_cbits_1/ yet; limit == 0 errors [not built]
- function-cbits_ripple4-tt: extracted cell against its Verilog model (cbits_ripple4, at the rated clock): mismatched cycles (rtspc_cbits_1, tt): not built: no cells/rtspc_cbits_1/ yet; limit == 0 cycles [not built]
- function-cbits_ripple4-ss: extracted cell against its Verilog model (cbits_ripple4, at the rated clock): mismatched cycles (rtspc_cbits_1, ss): not built: no cells/rtspc_cbits_1/ yet; limit == 0 cycles [not built]
- function-cbits_ripple4-ff: extracted cell against its Verilog model (cbits_ripple4, at the rated clock): mismatched cycles (rtspc_cbits_1, ff): not built: no cells/rtspc_cbits_1/ yet; limit == 0 cycles [not built]
- function-cbits_ripple8-tt: extracted cell against its Verilog model (cbits_ripple8, at the rated clock): mismatched cycles (rtspc_cbits_1, tt): not built: no cells/rtspc_cbits_1/ yet; limit == 0 cycles [not built]
- function-cbits_ripple8-ss: extracted cell against its Verilog model (cbits_ripple8, at the rated clock): mismatched cycles (rtspc_cbits_1, ss): not built: no cells/rtspc_cbits_1/ yet; limit == 0 cycles [not built]
- function-cbits_ripple8-ff: extracted cell against its Verilog model (cbits_ripple8, at the rated clock): mismatched cycles (rtspc_cbits_1, ff): not built: no cells/rtspc_cbits_1/ yet; limit == 0 cycles [not built]
- mc-ci-rtspc_cbits_1-tt: mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) (rtspc_cbits_1, tt): not built: no cells/rtspc_cbits_1/ yet; limit == 0 samples [not built]
- mc-ci-rtspc_cbits_1-ss: mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) (rtspc_cbits_1, ss): not built: no cells/rtspc_cbits_1/ yet; limit == 0 samples [not built]
- mc-daily-rtspc_cbits_1-tt: mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) (rtspc_cbits_1, tt): not built: no cells/rtspc_cbits_1/ yet; limit == 0 samples [not built]
- mc-daily-rtspc_cbits_1-ss: mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) (rtspc_cbits_1, ss): not built: no cells/rtspc_cbits_1/ yet; limit == 0 samples [not built]
- min-hold-ss-rtspc_cbits_1: lowest clock frequency at which the dynamic nodes still hold their state (rtspc_cbits_1, ss): not built: no cells/rtspc_cbits_1/ yet; limit <= 1 MHz [not built]
- leakage-tt-rtspc_cbits_1: leakage in the worst state (Liberty characterisation, every state) (rtspc_cbits_1, tt): not built: no cells/rtspc_cbits_1/ yet; limit <= 1000 pW [not built]
- lef-rtspc_cbits_1: a LEF macro in lib/rtspc.lef (rtspc_cbits_1): not built: no cells/rtspc_cbits_1/ yet; limit == 1 macros [not built]
- liberty-rtspc_cbits_1-tt: timing arcs of its Liberty cell (rtspc_cbits_1, tt): not built: no cells/rtspc_cbits_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_cbits_1-ss: timing arcs of its Liberty cell (rtspc_cbits_1, ss): not built: no cells/rtspc_cbits_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_cbits_1-ff: timing arcs of its Liberty cell (rtspc_cbits_1, ff): not built: no cells/rtspc_cbits_1/ yet; limit >= 1 arcs [not built]
- block-uses-rtspc_cbits_1: instances placed and routed in the block tspc_demo (rtspc_cbits_1): not built: no cells/rtspc_cbits_1/ yet; limit >= 1 instances [not built]
- drc-rtspc_arb_1: kit DRC errors, the cell alone and between tap cells (rtspc_arb_1): not built: no cells/rtspc_arb_1/ yet; limit == 0 errors [not built]
- drc-rtspc_glitch_1: kit DRC errors, the cell alone and between tap cells (rtspc_glitch_1): not built: no cells/rtspc_glitch_1/ yet; limit == 0 errors [not built]
- drc-rtspc_ropuf_1: kit DRC errors, the cell alone and between tap cells (rtspc_ropuf_1): not built: no cells/rtspc_ropuf_1/ yet; limit == 0 errors [not built]
- drc-rtspc_trng_1: kit DRC errors, the cell alone and between tap cells (rtspc_trng_1): not built: no cells/rtspc_trng_1/ yet; limit == 0 errors [not built]
- lvs-rtspc_arb_1: kit LVS against the schematic (rtspc_arb_1): not built: no cells/rtspc_arb_1/ yet; limit == PASS [not built]
- lvs-rtspc_glitch_1: kit LVS against the schematic (rtspc_glitch_1): not built: no cells/rtspc_glitch_1/ yet; limit == PASS [not built]
- lvs-rtspc_ropuf_1: kit LVS against the schematic (rtspc_ropuf_1): not built: no cells/rtspc_ropuf_1/ yet; limit == PASS [not built]
- lvs-rtspc_trng_1: kit LVS against the schematic (rtspc_trng_1): not built: no cells/rtspc_trng_1/ yet; limit == PASS [not built]
- array-rtspc_arb_1: kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) (rtspc_arb_1): not built: no cells/rtspc_arb_1/ yet; limit == 0 errors [not built]
- array-rtspc_glitch_1: kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) (rtspc_glitch_1): not built: no cells/rtspc_glitch_1/ yet; limit == 0 errors [not built]
- array-rtspc_ropuf_1: kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) (rtspc_ropuf_1): not built: no cells/rtspc_ropuf_1/ yet; limit == 0 errors [not built]
- array-rtspc_trng_1: kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) (rtspc_trng_1): not built: no cells/rtspc_trng_1/ yet; limit == 0 errors [not built]
- function-arb_race-tt: extracted cell against its Verilog model (arb_race): mismatched cycles (rtspc_arb_1, tt): not built: no cells/rtspc_arb_1/ yet; limit == 0 cycles [not built]
- function-arb_race-ss: extracted cell against its Verilog model (arb_race): mismatched cycles (rtspc_arb_1, ss): not built: no cells/rtspc_arb_1/ yet; limit == 0 cycles [not built]
- function-glitch_alarm-tt: extracted cell against its Verilog model (glitch_alarm): mismatched cycles (rtspc_glitch_1, tt): not built: no cells/rtspc_glitch_1/ yet; limit == 0 cycles [not built]
- function-glitch_alarm-ss: extracted cell against its Verilog model (glitch_alarm): mismatched cycles (rtspc_glitch_1, ss): not built: no cells/rtspc_glitch_1/ yet; limit == 0 cycles [not built]
- function-ropuf_enable-tt: extracted cell against its Verilog model (ropuf_enable): mismatched cycles (rtspc_ropuf_1, tt): not built: no cells/rtspc_ropuf_1/ yet; limit == 0 cycles [not built]
- function-ropuf_enable-ss: extracted cell against its Verilog model (ropuf_enable): mismatched cycles (rtspc_ropuf_1, ss): not built: no cells/rtspc_ropuf_1/ yet; limit == 0 cycles [not built]
- function-trng_resolve-tt: extracted cell against its Verilog model (trng_resolve): mismatched cycles (rtspc_trng_1, tt): not built: no cells/rtspc_trng_1/ yet; limit == 0 cycles [not built]
- function-trng_resolve-ss: extracted cell against its Verilog model (trng_resolve): mismatched cycles (rtspc_trng_1, ss): not built: no cells/rtspc_trng_1/ yet; limit == 0 cycles [not built]
- mc-ci-rtspc_arb_1-tt: mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) (rtspc_arb_1, tt): not built: no cells/rtspc_arb_1/ yet; limit == 0 samples [not built]
- mc-ci-rtspc_arb_1-ss: mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) (rtspc_arb_1, ss): not built: no cells/rtspc_arb_1/ yet; limit == 0 samples [not built]
- mc-ci-rtspc_trng_1-tt: mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) (rtspc_trng_1, tt): not built: no cells/rtspc_trng_1/ yet; limit == 0 samples [not built]
- mc-ci-rtspc_trng_1-ss: mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) (rtspc_trng_1, ss): not built: no cells/rtspc_trng_1/ yet; limit == 0 samples [not built]
- mc-daily-rtspc_arb_1-tt: mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) (rtspc_arb_1, tt): not built: no cells/rtspc_arb_1/ yet; limit == 0 samples [not built]
- mc-daily-rtspc_arb_1-ss: mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) (rtspc_arb_1, ss): not built: no cells/rtspc_arb_1/ yet; limit == 0 samples [not built]
- mc-daily-rtspc_trng_1-tt: mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) (rtspc_trng_1, tt): not built: no cells/rtspc_trng_1/ yet; limit == 0 samples [not built]
- mc-daily-rtspc_trng_1-ss: mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) (rtspc_trng_1, ss): not built: no cells/rtspc_trng_1/ yet; limit == 0 samples [not built]
- leakage-tt-rtspc_glitch_1: leakage in the worst state (Liberty characterisation, every state; the PUF stage disabled) (rtspc_glitch_1, tt): not built: no cells/rtspc_glitch_1/ yet; limit <= 1000 pW [not built]
- leakage-tt-rtspc_ropuf_1: leakage in the worst state (Liberty characterisation, every state; the PUF stage disabled) (rtspc_ropuf_1, tt): not built: no cells/rtspc_ropuf_1/ yet; limit <= 1000 pW [not built]
- leakage-tt-rtspc_arb_1: leakage in the worst state (Liberty characterisation, every state; the PUF stage disabled) (rtspc_arb_1, tt): not built: no cells/rtspc_arb_1/ yet; limit <= 1000 pW [not built]
- leakage-tt-rtspc_trng_1: leakage in the worst state (Liberty characterisation, every state; the PUF stage disabled) (rtspc_trng_1, tt): not built: no cells/rtspc_trng_1/ yet; limit <= 1000 pW [not built]
- lef-rtspc_arb_1: a LEF macro in lib/rtspc.lef (rtspc_arb_1): not built: no cells/rtspc_arb_1/ yet; limit == 1 macros [not built]
- lef-rtspc_glitch_1: a LEF macro in lib/rtspc.lef (rtspc_glitch_1): not built: no cells/rtspc_glitch_1/ yet; limit == 1 macros [not built]
- lef-rtspc_ropuf_1: a LEF macro in lib/rtspc.lef (rtspc_ropuf_1): not built: no cells/rtspc_ropuf_1/ yet; limit == 1 macros [not built]
- lef-rtspc_trng_1: a LEF macro in lib/rtspc.lef (rtspc_trng_1): not built: no cells/rtspc_trng_1/ yet; limit == 1 macros [not built]
- liberty-rtspc_arb_1-tt: timing arcs of its Liberty cell (rtspc_arb_1, tt): not built: no cells/rtspc_arb_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_arb_1-ss: timing arcs of its Liberty cell (rtspc_arb_1, ss): not built: no cells/rtspc_arb_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_arb_1-ff: timing arcs of its Liberty cell (rtspc_arb_1, ff): not built: no cells/rtspc_arb_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_glitch_1-tt: timing arcs of its Liberty cell (rtspc_glitch_1, tt): not built: no cells/rtspc_glitch_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_glitch_1-ss: timing arcs of its Liberty cell (rtspc_glitch_1, ss): not built: no cells/rtspc_glitch_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_glitch_1-ff: timing arcs of its Liberty cell (rtspc_glitch_1, ff): not built: no cells/rtspc_glitch_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_ropuf_1-tt: timing arcs of its Liberty cell (rtspc_ropuf_1, tt): not built: no cells/rtspc_ropuf_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_ropuf_1-ss: timing arcs of its Liberty cell (rtspc_ropuf_1, ss): not built: no cells/rtspc_ropuf_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_ropuf_1-ff: timing arcs of its Liberty cell (rtspc_ropuf_1, ff): not built: no cells/rtspc_ropuf_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_trng_1-tt: timing arcs of its Liberty cell (rtspc_trng_1, tt): not built: no cells/rtspc_trng_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_trng_1-ss: timing arcs of its Liberty cell (rtspc_trng_1, ss): not built: no cells/rtspc_trng_1/ yet; limit >= 1 arcs [not built]
- liberty-rtspc_trng_1-ff: timing arcs of its Liberty cell (rtspc_trng_1, ff): not built: no cells/rtspc_trng_1/ yet; limit >= 1 arcs [not built]
- block-uses-rtspc_arb_1: instances placed and routed in the block tspc_demo (rtspc_arb_1): not built: no cells/rtspc_arb_1/ yet; limit >= 1 instances [not built]
- block-uses-rtspc_glitch_1: instances placed and routed in the block tspc_demo (rtspc_glitch_1): not built: no cells/rtspc_glitch_1/ yet; limit >= 1 instances [not built]
- block-uses-rtspc_ropuf_1: instances placed and routed in the block tspc_demo (rtspc_ropuf_1): not built: no cells/rtspc_ropuf_1/ yet; limit >= 1 instances [not built]
- block-uses-rtspc_trng_1: instances placed and routed in the block tspc_demo (rtspc_trng_1): not built: no cells/rtspc_trng_1/ yet; limit >= 1 instances [not built]
- ropuf-ring-tt: ring frequency after extraction (rtspc_ropuf_1, tt): not built: no cells/rtspc_ropuf_1/ yet; limit >= 2200 MHz [not built]
- ropuf-ring-ss: ring frequency after extraction (rtspc_ropuf_1, ss): not built: no cells/rtspc_ropuf_1/ yet; limit >= 1800 MHz [not built]
- ropuf-within-sigma: within-chip sigma of the ring frequency over Monte Carlo chips (rtspc_ropuf_1, tt): not built: no cells/rtspc_ropuf_1/ yet; limit >= 1 % [not built]
- ropuf-uniqueness-ci: uniqueness: mean inter-chip Hamming distance of the responses (ci run) (rtspc_ropuf_1, tt): not built: no cells/rtspc_ropuf_1/ yet; limit within 48 .. 52 % [not built]
- ropuf-uniqueness-daily: uniqueness: mean inter-chip Hamming distance of the responses (daily run) (rtspc_ropuf_1, tt): not built: no cells/rtspc_ropuf_1/ yet; limit within 48 .. 52 % [not built]
- ropuf-uniformity: uniformity: share of ones in the responses (rtspc_ropuf_1, tt): not built: no cells/rtspc_ropuf_1/ yet; limit within 45 .. 55 % [not built]
- ropuf-reliability-hot: raw reliability at 1.08 V, 125 C against enrolment at 1.2 V, 25 C (rtspc_ropuf_1, hot): not built: no cells/rtspc_ropuf_1/ yet; limit >= 99 % [not built]
- ropuf-reliability-cold: raw reliability at 1.32 V, -40 C against enrolment at 1.2 V, 25 C (rtspc_ropuf_1, cold): not built: no cells/rtspc_ropuf_1/ yet; limit >= 99 % [not built]
- ropuf-masked-flips: response bits that flip at either extreme after the enrolment mask (rtspc_ropuf_1): not built: no cells/rtspc_ropuf_1/ yet; limit == 0 bits [not built]
- ropuf-mask-dropped: share of response bits the enrolment mask drops (rtspc_ropuf_1, tt): not built: no cells/rtspc_ropuf_1/ yet; limit <= 6 % [not built]
- ropuf-current-running: supply current per ring, running (25 C) (rtspc_ropuf_1, tt): not built: no cells/rtspc_ropuf_1/ yet; limit <= 150 uA [not built]
- ropuf-current-enable low: supply current per ring, enable low (25 C) (rtspc_ropuf_1, tt): not built: no cells/rtspc_ropuf_1/ yet; limit <= 1 nA [not built]
- arb-offset-sigma: input offset sigma with its input drivers, after extraction over Monte Carlo chips (rtspc_arb_1, tt): not built: no cells/rtspc_arb_1/ yet; limit <= 3 ps [not built]
- arb-offset-mean: mean input offset, after extraction over Monte Carlo chips (rtspc_arb_1, tt): not built: no cells/rtspc_arb_1/ yet; limit within -0.5 .. 0.5 ps [not built]
- arb-tau: metastability time constant, after extraction (worst Monte Carlo chip) (rtspc_arb_1, tt): not built: no cells/rtspc_arb_1/ yet; limit <= 80 ps [not built]
- arb-grant-tt: Monte Carlo samples granting both or neither 2 ns after the inputs (rtspc_arb_1, tt): not built: no cells/rtspc_arb_1/ yet; limit == 0 samples [not built]
- arb-grant-ss: Monte Carlo samples granting both or neither 2 ns after the inputs (rtspc_arb_1, ss): not built: no cells/rtspc_arb_1/ yet; limit == 0 samples [not built]
- arbpuf-uniqueness: 16-stage arbiter PUF from library cells: uniqueness (mean inter-chip Hamming distance) (rtspc_arb_1, tt): not built: no cells/rtspc_arb_1/ yet; limit within 47 .. 53 % [not built]
- arbpuf-reliability-hot: 16-stage arbiter PUF: reliability at 1.08 V, 125 C against enrolment at 1.2 V, 25 C (rtspc_arb_1, hot): not built: no cells/rtspc_arb_1/ yet; limit >= 95 % [not built]
- arbpuf-reliability-cold: 16-stage arbiter PUF: reliability at 1.32 V, -40 C against enrolment at 1.2 V, 25 C (rtspc_arb_1, cold): not built: no cells/rtspc_arb_1/ yet; limit >= 95 % [not built]
- trng-hmin-tt: raw min-entropy per bit, 1/f noise included, trim running: the worst Monte Carlo chip (rtspc_trng_1, tt): not built: no cells/rtspc_trng_1/ yet; limit >= 0.75 bits [not built]
- trng-hmin-ss: raw min-entropy per bit, 1/f noise included, trim running: the worst Monte Carlo chip (rtspc_trng_1, ss): not built: no cells/rtspc_trng_1/ yet; limit >= 0.75 bits [not built]
- trng-hmin-ff: raw min-entropy per bit, 1/f noise included, trim running: the worst Monte Carlo chip (rtspc_trng_1, ff): not built: no cells/rtspc_trng_1/ yet; limit >= 0.75 bits [not built]
- trng-health-tt: chips whose simulated stream fails the SP 800-90B repetition-count or adaptive-proportion test (cutoffs for the assessed min-entropy) (rtspc_trng_1, tt): not built: no cells/rtspc_trng_1/ yet; limit == 0 chips [not built]
- trng-health-ss: chips whose simulated stream fails the SP 800-90B repetition-count or adaptive-proportion test (cutoffs for the assessed min-entropy) (rtspc_trng_1, ss): not built: no cells/rtspc_trng_1/ yet; limit == 0 chips [not built]
- trng-health-ff: chips whose simulated stream fails the SP 800-90B repetition-count or adaptive-proportion test (cutoffs for the assessed min-entropy) (rtspc_trng_1, ff): not built: no cells/rtspc_trng_1/ yet; limit == 0 chips [not built]
- trng-conditioned-tt: min-entropy per output bit after the stated conditioner: the worst Monte Carlo chip (rtspc_trng_1, tt): not built: no cells/rtspc_trng_1/ yet; limit >= 0.99 bits [not built]
- trng-conditioned-ss: min-entropy per output bit after the stated conditioner: the worst Monte Carlo chip (rtspc_trng_1, ss): not built: no cells/rtspc_trng_1/ yet; limit >= 0.99 bits [not built]
- trng-conditioned-ff: min-entropy per output bit after the stated conditioner: the worst Monte Carlo chip (rtspc_trng_1, ff): not built: no cells/rtspc_trng_1/ yet; limit >= 0.99 bits [not built]
- trng-memory-ss: previous-bit memory (input-referred, 125 C) (rtspc_trng_1, ss): not built: no cells/rtspc_trng_1/ yet; limit <= 25 uV [not built]
- trng-rate: raw bit rate (rtspc_trng_1, tt): not built: no cells/rtspc_trng_1/ yet; limit >= 200 Mb/s [not built]
- trng-energy: energy per raw bit, at 200 Mb/s or faster (rtspc_trng_1, tt): not built: no cells/rtspc_trng_1/ yet; limit <= 150 fJ [not built]
- glitch-detect-sustained-60mV-tt: supply dips of 60 mV, sustained not detected (rtspc_glitch_1, tt): not built: no cells/rtspc_glitch_1/ yet; limit == 0 dips [not built]
- glitch-detect-pulse-120mV-500ps-tt: supply dips of 120 mV for 500 ps not detected (rtspc_glitch_1, tt): not built: no cells/rtspc_glitch_1/ yet; limit == 0 dips [not built]
- glitch-detect-sustained-60mV-ss: supply dips of 60 mV, sustained not detected (rtspc_glitch_1, ss): not built: no cells/rtspc_glitch_1/ yet; limit == 0 dips [not built]
- glitch-detect-pulse-120mV-500ps-ss: supply dips of 120 mV for 500 ps not detected (rtspc_glitch_1, ss): not built: no cells/rtspc_glitch_1/ yet; limit == 0 dips [not built]
- glitch-detect-sustained-60mV-ff: supply dips of 60 mV, sustained not detected (rtspc_glitch_1, ff): not built: no cells/rtspc_glitch_1/ yet; limit == 0 dips [not built]
- glitch-detect-pulse-120mV-500ps-ff: supply dips of 120 mV for 500 ps not detected (rtspc_glitch_1, ff): not built: no cells/rtspc_glitch_1/ yet; limit == 0 dips [not built]
- glitch-false-alarms-tt: false alarms at 30 mV supply ripple over Monte Carlo chips (rtspc_glitch_1, tt): not built: no cells/rtspc_glitch_1/ yet; limit == 0 alarms [not built]
- glitch-false-alarms-ss: false alarms at 30 mV supply ripple over Monte Carlo chips (rtspc_glitch_1, ss): not built: no cells/rtspc_glitch_1/ yet; limit == 0 alarms [not built]
- glitch-false-alarms-ff: false alarms at 30 mV supply ripple over Monte Carlo chips (rtspc_glitch_1, ff): not built: no cells/rtspc_glitch_1/ yet; limit == 0 alarms [not built]

## Every row

| id | cell | corner | figure | limit | measured | margin | met | release | measured by |
|---|---|---|---|---|---|---|---|---|---|
| drc-rtspc_buf_1 | rtspc_buf_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_buf_4 | rtspc_buf_4 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_cbit_1 | rtspc_cbit_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| drc-rtspc_cbits_1 | rtspc_cbits_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make all` |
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
| lvs-rtspc_buf_1 | rtspc_buf_1 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_buf_4 | rtspc_buf_4 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_cbit_1 | rtspc_cbit_1 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_cbits_1 | rtspc_cbits_1 | - | kit LVS against the schematic | == PASS | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make all` |
| lvs-rtspc_dff9_1 | rtspc_dff9_1 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_dff9n_1 | rtspc_dff9n_1 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_div2_1 | rtspc_div2_1 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_div2s_1 | rtspc_div2s_1 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_fill_1 | rtspc_fill_1 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_fill_2 | rtspc_fill_2 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_inv_1 | rtspc_inv_1 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_inv_4 | rtspc_inv_4 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_nand2_1 | rtspc_nand2_1 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_nor2_1 | rtspc_nor2_1 | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_tap | rtspc_tap | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_tiehi | rtspc_tiehi | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| lvs-rtspc_tielo | rtspc_tielo | - | kit LVS against the schematic | == PASS | PASS | - | yes | 0.1.0 | `make all` |
| array-rtspc_buf_1 | rtspc_buf_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_buf_4 | rtspc_buf_4 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_cbit_1 | rtspc_cbit_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_cbits_1 | rtspc_cbits_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make all` |
| array-rtspc_dff9_1 | rtspc_dff9_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_dff9n_1 | rtspc_dff9n_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_div2_1 | rtspc_div2_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_div2s_1 | rtspc_div2s_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_fill_1 | rtspc_fill_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_fill_2 | rtspc_fill_2 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_inv_1 | rtspc_inv_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_inv_4 | rtspc_inv_4 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_nand2_1 | rtspc_nand2_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_nor2_1 | rtspc_nor2_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_tap | rtspc_tap | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_tiehi | rtspc_tiehi | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| array-rtspc_tielo | rtspc_tielo | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | 0 | 0 | yes | 0.1.0 | `make all` |
| xor-kit-cells | library | - | cells whose Activ/GatPoly/Metal1 equal a kit cell (no kit cell copied) | == 0 cells | 0 | 0 | yes | 0.1.0 | `make all` |
| function-cbit_ripple4-tt | rtspc_cbit_1 | tt | extracted cell against its Verilog model (cbit_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-cbit_ripple4-ss | rtspc_cbit_1 | ss | extracted cell against its Verilog model (cbit_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-cbit_ripple4-ff | rtspc_cbit_1 | ff | extracted cell against its Verilog model (cbit_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-cbits_ripple4-tt | rtspc_cbits_1 | tt | extracted cell against its Verilog model (cbits_ripple4, at the rated clock): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make pex sim` |
| function-cbits_ripple4-ss | rtspc_cbits_1 | ss | extracted cell against its Verilog model (cbits_ripple4, at the rated clock): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make pex sim` |
| function-cbits_ripple4-ff | rtspc_cbits_1 | ff | extracted cell against its Verilog model (cbits_ripple4, at the rated clock): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make pex sim` |
| function-cbits_ripple8-tt | rtspc_cbits_1 | tt | extracted cell against its Verilog model (cbits_ripple8, at the rated clock): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make pex sim` |
| function-cbits_ripple8-ss | rtspc_cbits_1 | ss | extracted cell against its Verilog model (cbits_ripple8, at the rated clock): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make pex sim` |
| function-cbits_ripple8-ff | rtspc_cbits_1 | ff | extracted cell against its Verilog model (cbits_ripple8, at the rated clock): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make pex sim` |
| function-dff9_data-tt | rtspc_dff9_1 | tt | extracted cell against its Verilog model (dff9_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9_data-ss | rtspc_dff9_1 | ss | extracted cell against its Verilog model (dff9_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9_data-ff | rtspc_dff9_1 | ff | extracted cell against its Verilog model (dff9_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9n_data-tt | rtspc_dff9n_1 | tt | extracted cell against its Verilog model (dff9n_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9n_data-ss | rtspc_dff9n_1 | ss | extracted cell against its Verilog model (dff9n_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9n_data-ff | rtspc_dff9n_1 | ff | extracted cell against its Verilog model (dff9n_data, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9n_toggle-tt | rtspc_dff9n_1 | tt | extracted cell against its Verilog model (dff9n_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9n_toggle-ss | rtspc_dff9n_1 | ss | extracted cell against its Verilog model (dff9n_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-dff9n_toggle-ff | rtspc_dff9n_1 | ff | extracted cell against its Verilog model (dff9n_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2_toggle-tt | rtspc_div2_1 | tt | extracted cell against its Verilog model (div2_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2_toggle-ss | rtspc_div2_1 | ss | extracted cell against its Verilog model (div2_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2_toggle-ff | rtspc_div2_1 | ff | extracted cell against its Verilog model (div2_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_toggle-tt | rtspc_div2s_1 | tt | extracted cell against its Verilog model (div2s_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_toggle-ss | rtspc_div2s_1 | ss | extracted cell against its Verilog model (div2s_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_toggle-ff | rtspc_div2s_1 | ff | extracted cell against its Verilog model (div2s_toggle, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_ripple4-tt | rtspc_div2s_1 | tt | extracted cell against its Verilog model (div2s_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_ripple4-ss | rtspc_div2s_1 | ss | extracted cell against its Verilog model (div2s_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| function-div2s_ripple4-ff | rtspc_div2s_1 | ff | extracted cell against its Verilog model (div2s_ripple4, at the rated clock): mismatched cycles | == 0 cycles | 1 | -1 | **no** | 0.1.0 | `make pex sim` |
| dc-rtspc_buf_1-tt | rtspc_buf_1 | tt | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_buf_1-ss | rtspc_buf_1 | ss | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_buf_1-ff | rtspc_buf_1 | ff | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_buf_4-tt | rtspc_buf_4 | tt | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_buf_4-ss | rtspc_buf_4 | ss | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_buf_4-ff | rtspc_buf_4 | ff | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_inv_1-tt | rtspc_inv_1 | tt | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_inv_1-ss | rtspc_inv_1 | ss | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_inv_1-ff | rtspc_inv_1 | ff | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_inv_4-tt | rtspc_inv_4 | tt | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_inv_4-ss | rtspc_inv_4 | ss | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_inv_4-ff | rtspc_inv_4 | ff | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_nand2_1-tt | rtspc_nand2_1 | tt | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_nand2_1-ss | rtspc_nand2_1 | ss | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_nand2_1-ff | rtspc_nand2_1 | ff | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_nor2_1-tt | rtspc_nor2_1 | tt | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_nor2_1-ss | rtspc_nor2_1 | ss | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_nor2_1-ff | rtspc_nor2_1 | ff | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_tiehi-tt | rtspc_tiehi | tt | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_tiehi-ss | rtspc_tiehi | ss | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_tiehi-ff | rtspc_tiehi | ff | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_tielo-tt | rtspc_tielo | tt | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_tielo-ss | rtspc_tielo | ss | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rtspc_tielo-ff | rtspc_tielo | ff | extracted cell against its Verilog model in every input state (DC, output within 10% of its rail): wrong states | == 0 states | 0 | 0 | yes | 0.1.0 | `make pex sim` |
| dc-rails-rtspc_fill_1-tt | rtspc_fill_1 | tt | current between the rails of the extracted cell (DC, VDD at the corner's supply) | <= 1 nA | 0 | 1 | yes | 0.1.0 | `make pex sim` |
| dc-rails-rtspc_fill_1-ss | rtspc_fill_1 | ss | current between the rails of the extracted cell (DC, VDD at the corner's supply) | <= 1 nA | 0 | 1 | yes | 0.1.0 | `make pex sim` |
| dc-rails-rtspc_fill_1-ff | rtspc_fill_1 | ff | current between the rails of the extracted cell (DC, VDD at the corner's supply) | <= 1 nA | 0 | 1 | yes | 0.1.0 | `make pex sim` |
| dc-rails-rtspc_fill_2-tt | rtspc_fill_2 | tt | current between the rails of the extracted cell (DC, VDD at the corner's supply) | <= 1 nA | 0 | 1 | yes | 0.1.0 | `make pex sim` |
| dc-rails-rtspc_fill_2-ss | rtspc_fill_2 | ss | current between the rails of the extracted cell (DC, VDD at the corner's supply) | <= 1 nA | 0 | 1 | yes | 0.1.0 | `make pex sim` |
| dc-rails-rtspc_fill_2-ff | rtspc_fill_2 | ff | current between the rails of the extracted cell (DC, VDD at the corner's supply) | <= 1 nA | 0 | 1 | yes | 0.1.0 | `make pex sim` |
| dc-rails-rtspc_tap-tt | rtspc_tap | tt | current between the rails of the extracted cell (DC, VDD at the corner's supply) | <= 1 nA | 0 | 1 | yes | 0.1.0 | `make pex sim` |
| dc-rails-rtspc_tap-ss | rtspc_tap | ss | current between the rails of the extracted cell (DC, VDD at the corner's supply) | <= 1 nA | 0 | 1 | yes | 0.1.0 | `make pex sim` |
| dc-rails-rtspc_tap-ff | rtspc_tap | ff | current between the rails of the extracted cell (DC, VDD at the corner's supply) | <= 1 nA | 0 | 1 | yes | 0.1.0 | `make pex sim` |
| dont-use-tt | library | tt | logic cells marked dont_use in the Liberty | == 0 cells | 0 | 0 | yes | 0.1.0 | `make views` |
| dont-use-ss | library | ss | logic cells marked dont_use in the Liberty | == 0 cells | 0 | 0 | yes | 0.1.0 | `make views` |
| dont-use-ff | library | ff | logic cells marked dont_use in the Liberty | == 0 cells | 1 | -1 | **no** | 0.1.0 | `make views` |
| mc-ci-rtspc_cbit_1-tt | rtspc_cbit_1 | tt | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_cbit_1-ss | rtspc_cbit_1 | ss | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_cbits_1-tt | rtspc_cbits_1 | tt | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_cbits_1-ss | rtspc_cbits_1 | ss | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make mc MC_SAMPLES=100` |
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
| mc-daily-rtspc_cbits_1-tt | rtspc_cbits_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make mc` |
| mc-daily-rtspc_cbits_1-ss | rtspc_cbits_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make mc` |
| mc-daily-rtspc_dff9_1-tt | rtspc_dff9_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_dff9_1-ss | rtspc_dff9_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_dff9n_1-tt | rtspc_dff9n_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_dff9n_1-ss | rtspc_dff9n_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_div2_1-tt | rtspc_div2_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_div2_1-ss | rtspc_div2_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_div2s_1-tt | rtspc_div2s_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| mc-daily-rtspc_div2s_1-ss | rtspc_div2s_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | 0 | 0 | yes | 0.1.0 | `make mc` |
| min-hold-ss-rtspc_cbit_1 | rtspc_cbit_1 | ss | lowest clock frequency at which the dynamic nodes still hold their state | <= 1 MHz | 0.01778 | 0.9822 | yes | 0.1.0 | `make pex measure` |
| min-hold-ss-rtspc_cbits_1 | rtspc_cbits_1 | ss | lowest clock frequency at which the dynamic nodes still hold their state | <= 1 MHz | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make pex measure` |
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
| leakage-tt-rtspc_cbits_1 | rtspc_cbits_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make views` |
| leakage-tt-rtspc_dff9_1 | rtspc_dff9_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 136.4 | 863.6 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_dff9n_1 | rtspc_dff9n_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 107.7 | 892.3 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_div2_1 | rtspc_div2_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 435.5 | 564.5 | yes | 0.1.0 | `make views` |
| leakage-tt-rtspc_div2s_1 | rtspc_div2s_1 | tt | leakage in the worst state (Liberty characterisation, every state) | <= 1000 pW | 1.0064e+06 | -1.0054e+06 | **no** | 0.1.0 | `make views` |
| lef-rtspc_buf_1 | rtspc_buf_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_buf_4 | rtspc_buf_4 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_cbit_1 | rtspc_cbit_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_cbits_1 | rtspc_cbits_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make views` |
| lef-rtspc_dff9_1 | rtspc_dff9_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_dff9n_1 | rtspc_dff9n_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_div2_1 | rtspc_div2_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_div2s_1 | rtspc_div2s_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_fill_1 | rtspc_fill_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_fill_2 | rtspc_fill_2 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_inv_1 | rtspc_inv_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_inv_4 | rtspc_inv_4 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_nand2_1 | rtspc_nand2_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_nor2_1 | rtspc_nor2_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_tap | rtspc_tap | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_tiehi | rtspc_tiehi | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| lef-rtspc_tielo | rtspc_tielo | - | a LEF macro in lib/rtspc.lef | == 1 macros | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_buf_1-tt | rtspc_buf_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_buf_1-ss | rtspc_buf_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_buf_1-ff | rtspc_buf_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_buf_4-tt | rtspc_buf_4 | tt | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_buf_4-ss | rtspc_buf_4 | ss | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_buf_4-ff | rtspc_buf_4 | ff | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_cbit_1-tt | rtspc_cbit_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_cbit_1-ss | rtspc_cbit_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_cbit_1-ff | rtspc_cbit_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_cbits_1-tt | rtspc_cbits_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make views` |
| liberty-rtspc_cbits_1-ss | rtspc_cbits_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make views` |
| liberty-rtspc_cbits_1-ff | rtspc_cbits_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make views` |
| liberty-rtspc_dff9_1-tt | rtspc_dff9_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | 4 | 3 | yes | 0.1.0 | `make views` |
| liberty-rtspc_dff9_1-ss | rtspc_dff9_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | 4 | 3 | yes | 0.1.0 | `make views` |
| liberty-rtspc_dff9_1-ff | rtspc_dff9_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | 4 | 3 | yes | 0.1.0 | `make views` |
| liberty-rtspc_dff9n_1-tt | rtspc_dff9n_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | 4 | 3 | yes | 0.1.0 | `make views` |
| liberty-rtspc_dff9n_1-ss | rtspc_dff9n_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | 4 | 3 | yes | 0.1.0 | `make views` |
| liberty-rtspc_dff9n_1-ff | rtspc_dff9n_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | 4 | 3 | yes | 0.1.0 | `make views` |
| liberty-rtspc_div2_1-tt | rtspc_div2_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_div2_1-ss | rtspc_div2_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_div2_1-ff | rtspc_div2_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_div2s_1-tt | rtspc_div2s_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_div2s_1-ss | rtspc_div2s_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_div2s_1-ff | rtspc_div2s_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | 0 | -1 | **no** | 0.1.0 | `make views` |
| liberty-rtspc_inv_1-tt | rtspc_inv_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_inv_1-ss | rtspc_inv_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_inv_1-ff | rtspc_inv_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_inv_4-tt | rtspc_inv_4 | tt | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_inv_4-ss | rtspc_inv_4 | ss | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_inv_4-ff | rtspc_inv_4 | ff | timing arcs of its Liberty cell | >= 1 arcs | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_nand2_1-tt | rtspc_nand2_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_nand2_1-ss | rtspc_nand2_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_nand2_1-ff | rtspc_nand2_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_nor2_1-tt | rtspc_nor2_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_nor2_1-ss | rtspc_nor2_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_nor2_1-ff | rtspc_nor2_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | 2 | 1 | yes | 0.1.0 | `make views` |
| liberty-rtspc_fill_1-tt | rtspc_fill_1 | tt | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_fill_1-ss | rtspc_fill_1 | ss | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_fill_1-ff | rtspc_fill_1 | ff | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_fill_2-tt | rtspc_fill_2 | tt | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_fill_2-ss | rtspc_fill_2 | ss | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_fill_2-ff | rtspc_fill_2 | ff | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_tap-tt | rtspc_tap | tt | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_tap-ss | rtspc_tap | ss | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_tap-ff | rtspc_tap | ff | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_tiehi-tt | rtspc_tiehi | tt | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_tiehi-ss | rtspc_tiehi | ss | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_tiehi-ff | rtspc_tiehi | ff | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_tielo-tt | rtspc_tielo | tt | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_tielo-ss | rtspc_tielo | ss | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| liberty-rtspc_tielo-ff | rtspc_tielo | ff | a Liberty cell (no timing: a tie, fill or tap cell) | == 1 cells | 1 | 0 | yes | 0.1.0 | `make views` |
| sizing-loop-time | tool | - | one sizing loop (screen, then 4 candidates drawn, checked, extracted, simulated) on 2 cores | <= 300 s | (run time) | - | **no** | 0.1.0 | `taskset -c 0,1 python -m resize_tspc size --cell rtspc_dff9n_1 --k 4` |
| ci-time | tool | - | CI (set-up and every test) on 2 cores (the record of the last CI run, reports/ci.json) | <= 3600 s | (run time) | - | yes | 0.1.0 | `bash .ci/run` |
| daily-run-repeats | tool | - | files of reports/ and lib/ a fresh clone's daily run leaves changed | == 0 files | 12 | -12 | **no** | 0.1.0 | `make all` |
| fault-cut-node-located | tool | - | inner-node cut fault: its extraction and LVS findings name the net cut at the slit (not built) | == 1 faults | - (no results: build/faults/results.json missing) | - | **no** | 0.1.0 | `python -m resize_tspc faults` |
| block-route-violations | tspc_demo | - | detailed-route violations | == 0 violations | 0 | 0 | yes | 0.1.0 | `make block` |
| block-drc | tspc_demo | - | kit DRC errors of the merged GDS | == 0 errors | 0 | 0 | yes | 0.1.0 | `make block` |
| block-lvs | tspc_demo | - | kit LVS of the merged GDS | == PASS | PASS | - | yes | 0.1.0 | `make block` |
| block-wns-tt | tspc_demo | tt | worst negative slack (OpenSTA with our Liberty) | >= 0 ns | 2.327 | 2.327 | yes | 0.1.0 | `make block` |
| block-wns-ss | tspc_demo | ss | worst negative slack (OpenSTA with our Liberty) | >= 0 ns | 0.8509 | 0.8509 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_buf_1 | rtspc_buf_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 12 | 11 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_buf_4 | rtspc_buf_4 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 4 | 3 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_cbit_1 | rtspc_cbit_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 11 | 10 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_cbits_1 | rtspc_cbits_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | - (not built: no cells/rtspc_cbits_1/ yet) | - | not built | 0.1.0 | `make block` |
| block-uses-rtspc_dff9_1 | rtspc_dff9_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 8 | 7 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_dff9n_1 | rtspc_dff9n_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 8 | 7 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_div2_1 | rtspc_div2_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 1 | 0 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_div2s_1 | rtspc_div2s_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 1 | 0 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_fill_1 | rtspc_fill_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 12 | 11 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_fill_2 | rtspc_fill_2 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 105 | 104 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_inv_1 | rtspc_inv_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 1 | 0 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_inv_4 | rtspc_inv_4 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 1 | 0 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_nand2_1 | rtspc_nand2_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 6 | 5 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_nor2_1 | rtspc_nor2_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | 3 | 2 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_tap | rtspc_tap | - | instances placed and routed in the block tspc_demo | >= 1 instances | 16 | 15 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_tiehi | rtspc_tiehi | - | instances placed and routed in the block tspc_demo | >= 1 instances | 1 | 0 | yes | 0.1.0 | `make block` |
| block-uses-rtspc_tielo | rtspc_tielo | - | instances placed and routed in the block tspc_demo | >= 1 instances | 1 | 0 | yes | 0.1.0 | `make block` |
| drc-rtspc_arb_1 | rtspc_arb_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make all` |
| drc-rtspc_glitch_1 | rtspc_glitch_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make all` |
| drc-rtspc_ropuf_1 | rtspc_ropuf_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make all` |
| drc-rtspc_trng_1 | rtspc_trng_1 | - | kit DRC errors, the cell alone and between tap cells | == 0 errors | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make all` |
| lvs-rtspc_arb_1 | rtspc_arb_1 | - | kit LVS against the schematic | == PASS | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make all` |
| lvs-rtspc_glitch_1 | rtspc_glitch_1 | - | kit LVS against the schematic | == PASS | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make all` |
| lvs-rtspc_ropuf_1 | rtspc_ropuf_1 | - | kit LVS against the schematic | == PASS | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make all` |
| lvs-rtspc_trng_1 | rtspc_trng_1 | - | kit LVS against the schematic | == PASS | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make all` |
| array-rtspc_arb_1 | rtspc_arb_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make all` |
| array-rtspc_glitch_1 | rtspc_glitch_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make all` |
| array-rtspc_ropuf_1 | rtspc_ropuf_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make all` |
| array-rtspc_trng_1 | rtspc_trng_1 | - | kit DRC errors in the cell's row of the abutment array (beside every cell, both orientations, rows flipped) | == 0 errors | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make all` |
| function-arb_race-tt | rtspc_arb_1 | tt | extracted cell against its Verilog model (arb_race): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make pex sim` |
| function-arb_race-ss | rtspc_arb_1 | ss | extracted cell against its Verilog model (arb_race): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make pex sim` |
| function-glitch_alarm-tt | rtspc_glitch_1 | tt | extracted cell against its Verilog model (glitch_alarm): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make pex sim` |
| function-glitch_alarm-ss | rtspc_glitch_1 | ss | extracted cell against its Verilog model (glitch_alarm): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make pex sim` |
| function-ropuf_enable-tt | rtspc_ropuf_1 | tt | extracted cell against its Verilog model (ropuf_enable): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make pex sim` |
| function-ropuf_enable-ss | rtspc_ropuf_1 | ss | extracted cell against its Verilog model (ropuf_enable): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make pex sim` |
| function-trng_resolve-tt | rtspc_trng_1 | tt | extracted cell against its Verilog model (trng_resolve): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make pex sim` |
| function-trng_resolve-ss | rtspc_trng_1 | ss | extracted cell against its Verilog model (trng_resolve): mismatched cycles | == 0 cycles | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make pex sim` |
| mc-ci-rtspc_arb_1-tt | rtspc_arb_1 | tt | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_arb_1-ss | rtspc_arb_1 | ss | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_trng_1-tt | rtspc_trng_1 | tt | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make mc MC_SAMPLES=100` |
| mc-ci-rtspc_trng_1-ss | rtspc_trng_1 | ss | mismatch Monte Carlo samples failed or crashed (CI run, at least 100 samples) | == 0 samples | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make mc MC_SAMPLES=100` |
| mc-daily-rtspc_arb_1-tt | rtspc_arb_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make mc` |
| mc-daily-rtspc_arb_1-ss | rtspc_arb_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make mc` |
| mc-daily-rtspc_trng_1-tt | rtspc_trng_1 | tt | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make mc` |
| mc-daily-rtspc_trng_1-ss | rtspc_trng_1 | ss | mismatch Monte Carlo samples failed or crashed (daily run, at least 1000 samples; recorded in reports/montecarlo.json) | == 0 samples | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make mc` |
| leakage-tt-rtspc_glitch_1 | rtspc_glitch_1 | tt | leakage in the worst state (Liberty characterisation, every state; the PUF stage disabled) | <= 1000 pW | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make views` |
| leakage-tt-rtspc_ropuf_1 | rtspc_ropuf_1 | tt | leakage in the worst state (Liberty characterisation, every state; the PUF stage disabled) | <= 1000 pW | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make views` |
| leakage-tt-rtspc_arb_1 | rtspc_arb_1 | tt | leakage in the worst state (Liberty characterisation, every state; the PUF stage disabled) | <= 1000 pW | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make views` |
| leakage-tt-rtspc_trng_1 | rtspc_trng_1 | tt | leakage in the worst state (Liberty characterisation, every state; the PUF stage disabled) | <= 1000 pW | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make views` |
| lef-rtspc_arb_1 | rtspc_arb_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make views` |
| lef-rtspc_glitch_1 | rtspc_glitch_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make views` |
| lef-rtspc_ropuf_1 | rtspc_ropuf_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make views` |
| lef-rtspc_trng_1 | rtspc_trng_1 | - | a LEF macro in lib/rtspc.lef | == 1 macros | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_arb_1-tt | rtspc_arb_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_arb_1-ss | rtspc_arb_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_arb_1-ff | rtspc_arb_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_glitch_1-tt | rtspc_glitch_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_glitch_1-ss | rtspc_glitch_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_glitch_1-ff | rtspc_glitch_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_ropuf_1-tt | rtspc_ropuf_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_ropuf_1-ss | rtspc_ropuf_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_ropuf_1-ff | rtspc_ropuf_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_trng_1-tt | rtspc_trng_1 | tt | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_trng_1-ss | rtspc_trng_1 | ss | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make views` |
| liberty-rtspc_trng_1-ff | rtspc_trng_1 | ff | timing arcs of its Liberty cell | >= 1 arcs | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make views` |
| block-uses-rtspc_arb_1 | rtspc_arb_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make block` |
| block-uses-rtspc_glitch_1 | rtspc_glitch_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make block` |
| block-uses-rtspc_ropuf_1 | rtspc_ropuf_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make block` |
| block-uses-rtspc_trng_1 | rtspc_trng_1 | - | instances placed and routed in the block tspc_demo | >= 1 instances | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make block` |
| ropuf-ring-tt | rtspc_ropuf_1 | tt | ring frequency after extraction | >= 2200 MHz | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make pex measure` |
| ropuf-ring-ss | rtspc_ropuf_1 | ss | ring frequency after extraction | >= 1800 MHz | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make pex measure` |
| ropuf-within-sigma | rtspc_ropuf_1 | tt | within-chip sigma of the ring frequency over Monte Carlo chips | >= 1 % | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make puf` |
| ropuf-uniqueness-ci | rtspc_ropuf_1 | tt | uniqueness: mean inter-chip Hamming distance of the responses (ci run) | within 48 .. 52 % | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make puf PUF_CHIPS=16` |
| ropuf-uniqueness-daily | rtspc_ropuf_1 | tt | uniqueness: mean inter-chip Hamming distance of the responses (daily run) | within 48 .. 52 % | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make puf` |
| ropuf-uniformity | rtspc_ropuf_1 | tt | uniformity: share of ones in the responses | within 45 .. 55 % | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make puf` |
| ropuf-reliability-hot | rtspc_ropuf_1 | hot | raw reliability at 1.08 V, 125 C against enrolment at 1.2 V, 25 C | >= 99 % | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make puf` |
| ropuf-reliability-cold | rtspc_ropuf_1 | cold | raw reliability at 1.32 V, -40 C against enrolment at 1.2 V, 25 C | >= 99 % | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make puf` |
| ropuf-masked-flips | rtspc_ropuf_1 | - | response bits that flip at either extreme after the enrolment mask | == 0 bits | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make puf` |
| ropuf-mask-dropped | rtspc_ropuf_1 | tt | share of response bits the enrolment mask drops | <= 6 % | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make puf` |
| ropuf-current-running | rtspc_ropuf_1 | tt | supply current per ring, running (25 C) | <= 150 uA | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make pex measure` |
| ropuf-current-enable low | rtspc_ropuf_1 | tt | supply current per ring, enable low (25 C) | <= 1 nA | - (not built: no cells/rtspc_ropuf_1/ yet) | - | not built | 0.2.0 | `make pex measure` |
| arb-offset-sigma | rtspc_arb_1 | tt | input offset sigma with its input drivers, after extraction over Monte Carlo chips | <= 3 ps | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make mc MC_SAMPLES=100` |
| arb-offset-mean | rtspc_arb_1 | tt | mean input offset, after extraction over Monte Carlo chips | within -0.5 .. 0.5 ps | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make mc MC_SAMPLES=100` |
| arb-tau | rtspc_arb_1 | tt | metastability time constant, after extraction (worst Monte Carlo chip) | <= 80 ps | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make mc MC_SAMPLES=100` |
| arb-grant-tt | rtspc_arb_1 | tt | Monte Carlo samples granting both or neither 2 ns after the inputs | == 0 samples | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make mc MC_SAMPLES=100` |
| arb-grant-ss | rtspc_arb_1 | ss | Monte Carlo samples granting both or neither 2 ns after the inputs | == 0 samples | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make mc MC_SAMPLES=100` |
| arbpuf-uniqueness | rtspc_arb_1 | tt | 16-stage arbiter PUF from library cells: uniqueness (mean inter-chip Hamming distance) | within 47 .. 53 % | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make puf` |
| arbpuf-reliability-hot | rtspc_arb_1 | hot | 16-stage arbiter PUF: reliability at 1.08 V, 125 C against enrolment at 1.2 V, 25 C | >= 95 % | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make puf` |
| arbpuf-reliability-cold | rtspc_arb_1 | cold | 16-stage arbiter PUF: reliability at 1.32 V, -40 C against enrolment at 1.2 V, 25 C | >= 95 % | - (not built: no cells/rtspc_arb_1/ yet) | - | not built | 0.2.0 | `make puf` |
| trng-hmin-tt | rtspc_trng_1 | tt | raw min-entropy per bit, 1/f noise included, trim running: the worst Monte Carlo chip | >= 0.75 bits | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| trng-hmin-ss | rtspc_trng_1 | ss | raw min-entropy per bit, 1/f noise included, trim running: the worst Monte Carlo chip | >= 0.75 bits | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| trng-hmin-ff | rtspc_trng_1 | ff | raw min-entropy per bit, 1/f noise included, trim running: the worst Monte Carlo chip | >= 0.75 bits | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| trng-health-tt | rtspc_trng_1 | tt | chips whose simulated stream fails the SP 800-90B repetition-count or adaptive-proportion test (cutoffs for the assessed min-entropy) | == 0 chips | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| trng-health-ss | rtspc_trng_1 | ss | chips whose simulated stream fails the SP 800-90B repetition-count or adaptive-proportion test (cutoffs for the assessed min-entropy) | == 0 chips | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| trng-health-ff | rtspc_trng_1 | ff | chips whose simulated stream fails the SP 800-90B repetition-count or adaptive-proportion test (cutoffs for the assessed min-entropy) | == 0 chips | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| trng-conditioned-tt | rtspc_trng_1 | tt | min-entropy per output bit after the stated conditioner: the worst Monte Carlo chip | >= 0.99 bits | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| trng-conditioned-ss | rtspc_trng_1 | ss | min-entropy per output bit after the stated conditioner: the worst Monte Carlo chip | >= 0.99 bits | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| trng-conditioned-ff | rtspc_trng_1 | ff | min-entropy per output bit after the stated conditioner: the worst Monte Carlo chip | >= 0.99 bits | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| trng-memory-ss | rtspc_trng_1 | ss | previous-bit memory (input-referred, 125 C) | <= 25 uV | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| trng-rate | rtspc_trng_1 | tt | raw bit rate | >= 200 Mb/s | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| trng-energy | rtspc_trng_1 | tt | energy per raw bit, at 200 Mb/s or faster | <= 150 fJ | - (not built: no cells/rtspc_trng_1/ yet) | - | not built | 0.2.0 | `make trng` |
| glitch-detect-sustained-60mV-tt | rtspc_glitch_1 | tt | supply dips of 60 mV, sustained not detected | == 0 dips | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make glitch` |
| glitch-detect-pulse-120mV-500ps-tt | rtspc_glitch_1 | tt | supply dips of 120 mV for 500 ps not detected | == 0 dips | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make glitch` |
| glitch-detect-sustained-60mV-ss | rtspc_glitch_1 | ss | supply dips of 60 mV, sustained not detected | == 0 dips | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make glitch` |
| glitch-detect-pulse-120mV-500ps-ss | rtspc_glitch_1 | ss | supply dips of 120 mV for 500 ps not detected | == 0 dips | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make glitch` |
| glitch-detect-sustained-60mV-ff | rtspc_glitch_1 | ff | supply dips of 60 mV, sustained not detected | == 0 dips | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make glitch` |
| glitch-detect-pulse-120mV-500ps-ff | rtspc_glitch_1 | ff | supply dips of 120 mV for 500 ps not detected | == 0 dips | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make glitch` |
| glitch-false-alarms-tt | rtspc_glitch_1 | tt | false alarms at 30 mV supply ripple over Monte Carlo chips | == 0 alarms | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make glitch` |
| glitch-false-alarms-ss | rtspc_glitch_1 | ss | false alarms at 30 mV supply ripple over Monte Carlo chips | == 0 alarms | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make glitch` |
| glitch-false-alarms-ff | rtspc_glitch_1 | ff | false alarms at 30 mV supply ripple over Monte Carlo chips | == 0 alarms | - (not built: no cells/rtspc_glitch_1/ yet) | - | not built | 0.2.0 | `make glitch` |
| sizing-top-choice | rtspc_dff9n_1 | tt | screen's top choice below the best confirmed candidate of the same screen (max clock rate) | <= 10 % | 6.1 | 3.9 | yes | 0.1.0 | `python -m resize_tspc size --cell rtspc_dff9n_1 --k 4` |
| latch-area-vs-dfrbp | rtspc_dff9n_1 | tt | area inside the cell boundary, ratio to sg13g2_dfrbp_1 | <= 0.4 x | 0.3621 | 0.03793 | yes | 0.1.0 | `make pex measure` |
| latch-clk-to-q-vs-dfrbp | rtspc_dff9n_1 | tt | clk-to-output, slower edge (20 ps clock, inv_1 load), ratio to sg13g2_dfrbp_1 | <= 0.5 x | 0.4247 | 0.07535 | yes | 0.1.0 | `make pex measure` |
| latch-energy-vs-dfrbp | rtspc_dff9n_1 | tt | energy per clock cycle, ratio to sg13g2_dfrbp_1 | <= 0.25 x | 0.1693 | 0.0807 | yes | 0.1.0 | `make pex measure` |
| latch-clk-pin-vs-dfrbp | rtspc_dff9n_1 | tt | CLK pin capacitance, ratio to sg13g2_dfrbp_1 | <= 1 x | 0.8833 | 0.1167 | yes | 0.1.0 | `make pex measure` |
| div2-fmax-tt | rtspc_div2_1 | tt | divider maximum toggle frequency after extraction | >= 7800 MHz | 8209 | 409.4 | yes | 0.1.0 | `make pex measure` |
| div2-fmax-ss | rtspc_div2_1 | ss | divider maximum toggle frequency after extraction | >= 4900 MHz | 5331 | 431 | yes | 0.1.0 | `make pex measure` |
| div2s-fmax-tt | rtspc_div2s_1 | tt | split-output divider maximum toggle frequency after extraction (sized by the loop) | >= 1300 MHz | 1019 | -281.3 | **no** | 0.1.0 | `make pex measure` |
| div2s-fmax-ss | rtspc_div2s_1 | ss | split-output divider maximum toggle frequency after extraction (sized by the loop) | >= 700 MHz | 523.6 | -176.4 | **no** | 0.1.0 | `make pex measure` |
| div2s-fmax-mc-worst-tt | rtspc_div2s_1 | tt | split-output divider maximum toggle frequency on the worst Monte Carlo chip, after extraction | >= 1300 MHz | - (no results: build/mc/fmax.json missing) | - | **no** | 0.1.0 | `make mc (its fmax bench is not built yet)` |
| div2s-fmax-mc-worst-ss | rtspc_div2s_1 | ss | split-output divider maximum toggle frequency on the worst Monte Carlo chip, after extraction | >= 700 MHz | - (no results: build/mc/fmax.json missing) | - | **no** | 0.1.0 | `make mc (its fmax bench is not built yet)` |
| div2s-screen-rank | rtspc_div2s_1 | tt | the screen's rank correlation (Spearman, predicted vs confirmed fmax over the confirmed candidates) | >= 0.6 | - (no results: build/sizing/rtspc_div2s_1/fastest_tt_k4/result.json missing) | - | **no** | 0.1.0 | `python -m resize_tspc size --cell rtspc_div2s_1 --k 4` |
| div2s-clk-pin-vs-9t | rtspc_div2s_1 | tt | CLK pin capacitance, ratio to the nine-transistor divider rtspc_cbit_1 | <= 0.5 x | 0.7894 | -0.2894 | **no** | 0.1.0 | `make pex measure` |
