# Sizing loop (Elmore screen, lclayout, kit DRC/LVS, klayout-pex, ngspice)

Regenerate: `python3 -m resize_tspc size --cell CELL [--mode fastest|smallest|energy] [--corner tt|ss] [--target-mhz F] [--k 4]`, then `python3 -m resize_tspc sizing-report`. Every figure comes from `build/sizing/<cell>/<run>/result.json`, written by the run.

The screen is the switch-level Elmore model of `resize_tspc/elmore.py` with the device data of `resize_tspc/data/devices.json` (made by `python3 -m resize_tspc.devicefit`). Unsized = the schematic as the library flow built and extracted it (`build/pex`) when the run started, measured on the same benches as the candidates and dfrbp_1; sized = the best candidate that was drawn, passed kit DRC and LVS, was extracted and measured.

## Unsized vs sized (like Table II of the first reference)

| cell | run | max clock rate tt (MHz) U / S | ss (MHz) U / S | sum of widths (um) U / S | D input load, model (fF) U / S | CLK pin, measured (fF) U / S | area (um2) U / S | sized widths in the schematic |
|---|---|---|---|---|---|---|---|---|
| rtspc_dff9n_1 | energy_tt_3000MHz_k4_r2 | 3962 / 3340 | 2546 / 2146 | 3.95 / 3.20 | 0.93 / 0.93 | 3.72 / 3.23 | 19.05 / 19.05 | no |
| rtspc_dff9n_1 | fastest_tt_k4 | 3962 / 6156 | 2546 / 4108 | 3.95 / 8.45 | 0.93 / 1.95 | 3.72 / 7.16 | 19.05 / 21.77 | no |
| rtspc_dff9n_1 | smallest_ss_2000MHz_k4_r2_clk4.2 | 3962 / 3525 | 2546 / 2265 | 3.95 / 3.70 | 0.93 / 0.93 | 3.72 / 3.66 | 19.05 / 19.05 | no |
| rtspc_div2_1 | fastest_tt_k6_w2.4_r2 | 8209 / 8136 | 5326 / 5328 | 17.45 / 17.15 | - / - | 13.82 / 14.11 | 29.94 / 29.94 | no |

Max clock rate: toggle bench (latch QN to D, dividers as they are; dff9_1, which has no toggle connection, on the data bench), load kit inv_1 + 2 fF, 20 ps clock edges, bisection (resize_tspc.measure.fmax). D input load is the gate capacitance on D from the device data (dividers have no D). CLK pin: charge per rising edge over VDD at the energy frequency.

## Elmore prediction vs ngspice, every candidate

### rtspc_dff9n_1, energy at tt, target 3000 MHz, K = 4 (`energy_tt_3000MHz_k4_r2`)

Devices in order: MP1, MP2, MN1, MP3, MN2, MN3, MP4, MN4, MN5. Widths 0.30 to 1.20 um. Rank correlation (Spearman) of predicted vs measured max clock rate at tt over the confirmed candidates: **0.32**. Screen: top choice c01 is the best it proposed. Recalibrated screen of round 2: top choice r2c01 is the best it proposed. Model calibration factor (measured / predicted, target modes only): 0.71.

| candidate | widths (um) | predicted fmax tt (MHz) | measured tt / ss (MHz) | clk-to-out rise / fall (ps) | energy (fJ/cycle) predicted / measured | CLK pin (fF) | area (um2) | result |
|---|---|---|---|---|---|---|---|---|
| unsized | 0.30 0.30 0.30 0.40 0.50 0.50 0.65 0.50 0.50 | 3784 | 3962 / 2546 | 87.8 / 36.0 | - / 10.9 | 3.72 | 19.05 | library build |
| c01 (rank 1) | 0.30 0.30 0.30 0.30 0.35 0.35 0.50 0.40 0.40 | 3314 | 3340 / 2146 | 98.4 / 40.9 | 10.2 / 9.9 | 3.23 | 19.05 | **best** |
| c02 (rank 2) | 0.30 0.30 0.30 0.45 0.40 0.40 0.45 0.40 0.40 | 3329 | 2971 / 1909 | 97.8 / 39.8 | 10.3 / 10.0 | 3.54 | 19.05 | confirmed |
| c03 (rank 3) | 0.30 0.30 0.30 0.30 0.40 0.40 0.45 0.50 0.50 | 3322 | 2998 / 1927 | 105.0 / 37.0 | 10.5 / 11.1 | 3.48 | 21.77 | confirmed |
| c04 (rank 4) | 0.30 0.30 0.30 0.30 0.50 0.50 0.45 0.40 0.40 | 3329 | 3431 / 2226 | 89.5 / 40.3 | 10.5 / 10.1 | 3.46 | 19.05 | confirmed |
| r2c01 (rank 1) | 0.30 0.30 0.30 0.30 0.40 0.40 0.50 0.45 0.45 | 3356 | 3400 / 2206 | 99.9 / 39.1 | 10.5 / 10.8 | 3.45 | 21.77 | confirmed |
| r2c02 (rank 2) | 0.30 0.30 0.30 0.50 0.45 0.45 0.50 0.45 0.45 | 3400 | 3052 / 1962 | 102.3 / 39.2 | 10.7 / 10.8 | 3.84 | 21.77 | confirmed |
| r2c03 (rank 3) | 0.30 0.30 0.30 0.35 0.45 0.45 0.55 0.50 0.50 | 3531 | 3525 / 2265 | 98.3 / 36.0 | 10.9 / 10.9 | 3.66 | 19.05 | confirmed |
| r2c04 (rank 4) | 0.30 0.30 0.30 0.80 0.45 0.45 0.50 0.45 0.45 | 3333 | 2918 / 1858 | 102.6 / 39.3 | 10.9 / 11.0 | 4.29 | 21.77 | confirmed |

Slowest predicted state transition (what limits the clock in the model): unsized: CLK rise, QN=1 (89 ps); c01: CLK rise, QN=1 (107 ps); c02: CLK rise, QN=1 (106 ps); c03: CLK rise, QN=0 (106 ps); c04: CLK rise, QN=1 (106 ps); r2c01: CLK rise, QN=0 (101 ps); r2c02: CLK rise, QN=0 (99 ps); r2c03: CLK rise, QN=0 (96 ps); r2c04: CLK rise, QN=0 (101 ps).

### rtspc_dff9n_1, fastest at tt, K = 4 (`fastest_tt_k4`)

Devices in order: MP1, MP2, MN1, MP3, MN2, MN3, MP4, MN4, MN5. Widths 0.30 to 1.20 um. Rank correlation (Spearman) of predicted vs measured max clock rate at tt over the confirmed candidates: **-0.40**. Screen: top choice c01: **6.1%** lower max clock rate than the best it proposed, c04. Model calibration factor (measured / predicted, target modes only): 1.00.

| candidate | widths (um) | predicted fmax tt (MHz) | measured tt / ss (MHz) | clk-to-out rise / fall (ps) | energy (fJ/cycle) predicted / measured | CLK pin (fF) | area (um2) | result |
|---|---|---|---|---|---|---|---|---|
| unsized | 0.30 0.30 0.30 0.40 0.50 0.50 0.65 0.50 0.50 | 5598 | 3962 / 2546 | 87.8 / 36.0 | - / 10.9 | 3.72 | 19.05 | library build |
| c01 (rank 1) | 0.65 0.65 0.35 0.95 1.20 1.20 1.20 0.80 0.80 | 7320 | 5780 / 3750 | 68.2 / 29.8 | 16.5 / 16.1 | 6.61 | 21.77 | confirmed |
| c02 (rank 2) | 0.80 0.80 0.35 0.95 1.20 1.20 1.20 0.80 0.80 | 7199 | 5833 / 3892 | 70.4 / 30.5 | 16.9 / 17.0 | 6.79 | 21.77 | confirmed |
| c03 (rank 3) | 0.75 0.75 0.35 1.00 1.20 1.20 1.20 0.90 0.90 | 7136 | 5678 / 3753 | 70.7 / 27.4 | 17.1 / 16.9 | 6.85 | 21.77 | confirmed |
| c04 (rank 4) | 0.95 0.95 0.35 1.00 1.20 1.20 1.20 0.80 0.80 | 7070 | 6156 / 4108 | 67.1 / 30.4 | 17.3 / 17.7 | 7.16 | 21.77 | **best** |

Slowest predicted state transition (what limits the clock in the model): unsized: CLK rise, QN=1 (89 ps); c01: CLK rise, QN=0 (68 ps); c02: CLK rise, QN=0 (70 ps); c03: CLK rise, QN=0 (70 ps); c04: CLK rise, QN=0 (71 ps).

### rtspc_dff9n_1, smallest at ss, target 2000 MHz, K = 4 (`smallest_ss_2000MHz_k4_r2_clk4.2`)

Devices in order: MP1, MP2, MN1, MP3, MN2, MN3, MP4, MN4, MN5. Widths 0.30 to 1.20 um. Rank correlation (Spearman) of predicted vs measured max clock rate at ss over the confirmed candidates: **0.68**. Screen: top choice c01 is the best it proposed. Recalibrated screen of round 2: top choice r2c01 is the best it proposed. Model calibration factor (measured / predicted, target modes only): 0.72.

| candidate | widths (um) | predicted fmax ss (MHz) | measured tt / ss (MHz) | clk-to-out rise / fall (ps) | energy (fJ/cycle) predicted / measured | CLK pin (fF) | area (um2) | result |
|---|---|---|---|---|---|---|---|---|
| unsized | 0.30 0.30 0.30 0.40 0.50 0.50 0.65 0.50 0.50 | 2377 | 3962 / 2546 | 87.8 / 36.0 | - / 10.9 | 3.72 | 19.05 | library build |
| c01 (rank 1) | 0.30 0.30 0.30 0.30 0.40 0.40 0.50 0.45 0.45 | 2260 | 3400 / 2206 | 99.9 / 39.1 | 8.4 / 10.8 | 3.45 | 21.77 | confirmed |
| c02 (rank 2) | 0.45 0.45 0.30 0.30 0.40 0.40 0.50 0.45 0.45 | 2213 | 3400 / 2206 | 96.7 / 40.4 | 8.7 / 11.0 | 3.57 | 21.77 | confirmed |
| c03 (rank 3) | 0.30 0.30 0.60 0.30 0.40 0.40 0.50 0.45 0.45 | 2222 | 3052 / 1980 | 106.1 / 41.2 | 8.8 / 11.7 | 3.40 | 19.05 | confirmed |
| c04 (rank 4) | 0.30 0.30 0.30 0.60 0.40 0.40 0.50 0.45 0.45 | 2204 | 2944 / 1875 | 105.7 / 40.4 | 8.5 / 10.9 | 3.92 | 21.77 | confirmed |
| r2c01 (rank 1) | 0.30 0.30 0.30 0.35 0.45 0.45 0.55 0.50 0.50 | 2224 | 3525 / 2265 | 98.3 / 36.0 | 8.7 / 10.9 | 3.66 | 19.05 | **best** |
| r2c02 (rank 2) | 0.30 0.30 0.30 0.45 0.50 0.50 0.65 0.50 0.50 | 2375 | - / - | - / - | 9.0 / - | - | - | FAILED (draw: DrawError: rtspc_dff9n_1: lclayout failed (smt/seed0: failed to create layout: Failed to create layout; smt/seed1: pin CLK holds no Via1 pad on a routing track; smt/seed0/metal2: pin CLK holds no Via1 pad on a routing track; hierarchical/seed0: pin CLK holds no Via1 pad on a routing track; hierarchical/seed1: ) |
| r2c03 (rank 3) | 0.30 0.30 0.60 0.35 0.45 0.45 0.55 0.50 0.50 | 2226 | 3370 / 2186 | 97.6 / 37.8 | 9.2 / 11.8 | 3.69 | 21.77 | confirmed |
| r2c04 (rank 4) | 0.30 0.30 0.30 0.35 0.60 0.60 0.60 0.50 0.50 | 2308 | 4034 / 2592 | 86.1 / 35.7 | 9.2 / 11.1 | 3.83 | 19.05 | confirmed |

Slowest predicted state transition (what limits the clock in the model): unsized: CLK rise, QN=1 (141 ps); c01: CLK rise, QN=0 (159 ps); c02: CLK rise, QN=0 (162 ps); c03: CLK rise, QN=1 (162 ps); c04: CLK rise, QN=0 (163 ps); r2c01: CLK rise, QN=0 (151 ps); r2c02: CLK rise, QN=0 (141 ps); r2c03: CLK rise, QN=0 (151 ps); r2c04: CLK fall, QN=1 (145 ps).

### rtspc_div2_1, fastest at tt, K = 6 (`fastest_tt_k6_w2.4_r2`)

Devices in order: MP1, MP2, MN1, MP3, MN2, MN3, MP4, MN4, MN5. Widths 0.30 to 2.40 um. Rank correlation (Spearman) of predicted vs measured max clock rate at tt over the confirmed candidates: **0.71**. Screen: top choice c05 (c01, c02, c03, c04 ranked above it, not confirmed) is the best it proposed. Model calibration factor (measured / predicted, target modes only): 1.00.

| candidate | widths (um) | predicted fmax tt (MHz) | measured tt / ss (MHz) | clk-to-out rise / fall (ps) | energy (fJ/cycle) predicted / measured | CLK pin (fF) | area (um2) | result |
|---|---|---|---|---|---|---|---|---|
| unsized | 2.25 2.25 1.25 2.20 2.40 2.40 2.40 1.15 1.15 | 6731 | 8209 / 5326 | 62.6 / 42.1 | - / 29.8 | 13.82 | 29.94 | library build |
| c01 (rank 1) | 1.35 1.35 0.45 1.90 2.25 2.25 2.30 1.15 1.15 | 8000 | - / - | - / - | 26.1 / - | - | - | FAILED (draw: DrawError: rtspc_div2_1: lclayout failed (hierarchical/seed0/metal2: pin CLK holds no Via1 pad on a routing track; hierarchical/seed1/metal2: pin CLK holds no Via1 pad on a routing track)) |
| c02 (rank 2) | 1.35 1.35 0.45 2.15 2.30 2.30 2.30 1.15 1.15 | 7980 | - / - | - / - | 26.4 / - | - | - | FAILED (draw: DrawError: rtspc_div2_1: lclayout failed (hierarchical/seed0/metal2: pin CLK holds no Via1 pad on a routing track; hierarchical/seed1/metal2: pin CLK holds no Via1 pad on a routing track)) |
| c03 (rank 3) | 1.40 1.40 0.45 1.95 2.30 2.30 2.30 1.20 1.20 | 7954 | - / - | - / - | 26.6 / - | - | - | FAILED (draw: DrawError: rtspc_div2_1: lclayout failed (hierarchical/seed0/metal2: Metal2 within Mn.b/2 of the cell boundary (1 places); hierarchical/seed1/metal2: Metal2 within Mn.b/2 of the cell boundary (1 places))) |
| c04 (rank 4) | 1.40 1.40 0.45 1.95 2.35 2.35 2.40 1.15 1.15 | 7924 | - / - | - / - | 26.8 / - | - | - | FAILED (draw: DrawError: rtspc_div2_1: lclayout failed (hierarchical/seed0/metal2: pin CLK holds no Via1 pad on a routing track; hierarchical/seed1/metal2: pin CLK holds no Via1 pad on a routing track)) |
| c05 (rank 5) | 1.40 1.40 0.45 2.20 2.40 2.40 2.40 1.15 1.15 | 7924 | 7708 / 5193 | 70.6 / 36.1 | 27.1 / 26.2 | 12.75 | 29.94 | confirmed |
| c06 (rank 6) | 1.50 1.50 0.45 1.95 2.30 2.30 2.30 1.15 1.15 | 7886 | - / - | - / - | 26.7 / - | - | - | FAILED (draw: DrawError: rtspc_div2_1: lclayout failed (hierarchical/seed0/metal2: pin CLK holds no Via1 pad on a routing track; hierarchical/seed1/metal2: Metal2 within Mn.b/2 of the cell boundary (1 places))) |
| r2c01 (rank 1) | 2.25 2.25 1.25 2.20 2.40 2.40 2.40 1.50 1.50 | 7774 | 7708 / 5144 | 66.3 / 37.4 | 31.9 / 32.2 | 14.66 | 35.38 | confirmed |
| r2c02 (rank 2) | 1.75 1.75 1.25 2.20 2.40 2.40 2.40 1.15 1.15 | 7028 | 7370 / 4964 | 68.2 / 40.8 | 29.5 / 28.7 | 13.24 | 29.94 | confirmed |
| r2c03 (rank 3) | 2.25 2.25 0.95 2.20 2.40 2.40 2.40 1.15 1.15 | 6936 | 8136 / 5328 | 62.6 / 40.9 | 30.2 / 29.5 | 14.11 | 29.94 | **best** |
| r2c04 (rank 4) | 2.25 2.25 1.25 2.20 2.40 2.40 1.85 1.15 1.15 | 6894 | 6858 / 4663 | 66.9 / 41.1 | 29.9 / 29.2 | 13.89 | 29.94 | confirmed |
| r2c05 (rank 5) | 2.25 2.25 1.25 2.20 1.85 1.85 2.40 1.15 1.15 | 6731 | 7045 / 4702 | 70.0 / 42.8 | 29.0 / 29.3 | 13.03 | 29.94 | confirmed |
| r2c06 (rank 6) | 2.25 2.25 1.25 1.70 2.40 2.40 2.40 1.15 1.15 | 6731 | 6046 / 4073 | 61.2 / 42.8 | 30.5 / 29.8 | 12.98 | 29.94 | confirmed |

Slowest predicted state transition (what limits the clock in the model): unsized: CLK rise, Q=1 (74 ps); c01: CLK rise, Q=0 (62 ps); c02: CLK rise, Q=0 (63 ps); c03: CLK rise, Q=0 (63 ps); c04: CLK rise, Q=1 (63 ps); c05: CLK rise, Q=1 (63 ps); c06: CLK rise, Q=1 (63 ps); r2c01: CLK rise, Q=0 (64 ps); r2c02: CLK rise, Q=1 (71 ps); r2c03: CLK rise, Q=1 (72 ps); r2c04: CLK rise, Q=1 (72 ps); r2c05: CLK rise, Q=1 (74 ps); r2c06: CLK rise, Q=1 (74 ps).

## Sizing runs against the library's targets (limits from spec/targets.toml; measured after extraction, beside sg13g2_dfrbp_1 in the same run)

| target | measured | result | run |
|---|---|---|---|
| divide-by-two fmax tt >= 7800 MHz (dfrbp_1 here 2944) | 8136 MHz (2.76x) | met | rtspc_div2_1 r2c03 |
| divide-by-two fmax ss >= 4900 MHz (dfrbp_1 here 1805) | 5328 MHz (2.95x) | met | rtspc_div2_1 r2c03 |
| sized 9T latch area <= 0.40x | 19.05 um2 (0.36x) | met | rtspc_dff9n_1 r2c01 |
| sized 9T latch clk-to-Q <= 0.5x (slower edge of each) | 98.3 ps (0.48x) | met | rtspc_dff9n_1 r2c01 |
| sized 9T latch energy per cycle <= 0.25x | 10.9 fJ (0.17x) | met | rtspc_dff9n_1 r2c01 |
| sized 9T latch CLK pin <= 1.0x | 3.66 fF (0.87x) | met | rtspc_dff9n_1 r2c01 |
| smallest mode meets 2000 MHz at ss with the least area | 2265 MHz at ss, 19.05 um2 (unsized 19.05) | met | rtspc_dff9n_1 r2c01 |
| screen's top choice within 10% of the best confirmed | screen: top choice c01 is the best it proposed | met | rtspc_dff9n_1 energy_tt_3000MHz_k4_r2 |
| screen's top choice within 10% of the best confirmed | recalibrated screen of round 2: top choice r2c01 is the best it proposed | met | rtspc_dff9n_1 energy_tt_3000MHz_k4_r2 |
| screen's top choice within 10% of the best confirmed | screen: top choice c01: **6.1%** lower max clock rate than the best it proposed, c04 | met | rtspc_dff9n_1 fastest_tt_k4 |
| screen's top choice within 10% of the best confirmed | screen: top choice c01 is the best it proposed | met | rtspc_dff9n_1 smallest_ss_2000MHz_k4_r2_clk4.2 |
| screen's top choice within 10% of the best confirmed | recalibrated screen of round 2: top choice r2c01 is the best it proposed | met | rtspc_dff9n_1 smallest_ss_2000MHz_k4_r2_clk4.2 |
| screen's top choice within 10% of the best confirmed | screen: top choice c05 (c01, c02, c03, c04 ranked above it, not confirmed) is the best it proposed | met | rtspc_div2_1 fastest_tt_k6_w2.4_r2 |

## Notes on the runs (every target above is met)

- **Model accuracy.** Measured / predicted max clock rate over the 11 confirmed candidates of the uncalibrated runs: 0.79 to 1.17, median 0.97 (the model is right on the median). Rank correlation within a run: -0.40 to 0.71. The switch-level model has no fight currents while a clocked stage switches and no charge sharing; the candidates of one screen lie near one optimum, often closer together than that spread, so their order among themselves is the weakest part.
- **Against the library's widths.** In 1 of 4 runs the best confirmed candidate has a higher max clock rate at the run's corner than the cell as it is (in a target mode a slower, smaller one can be the better).
- **Divider speed.** The fastest confirmed 9T latch in the toggle connection (fastest_tt_k4 c04) runs 1.55x the library latch's max clock rate at tt, on 21.77 um2 and 7.16 fF of CLK pin. Its speed comes from wide devices, so it is a cell of its own (rtspc_div2_1), not the small latch. Devices at the stated maximum width: MN2, MN3, MP4.
- **Area.** The confirmed latches without folded devices are 7, 8 sites wide; 0.40x of dfrbp_1 is 7.7 sites of 0.54 um in the 5.04 um row, so the 7-site placements meet it and the wider ones do not.
- **CLK pin.** Widening the clocked devices for speed raises the CLK pin: the confirmed latches span 3.23 to 7.16 fF against 4.21 fF for dfrbp_1. The screen takes a limit (`--max-clk-ff`) to trade speed for clock load. The split-output divider, which would halve it, divides only with ratioed widths and only at low clock rates (reports/postlayout.md); the fast divider rtspc_div2_1 pays for its speed with 3.3x dfrbp_1's clock load.

Run times (screen, candidates, the whole loop, and the one-loop time limit): build/times/sizing.md, not committed (they change from run to run).

