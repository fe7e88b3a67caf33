# Monte Carlo on the extracted cells

1000 samples per cell and corner, run seed 1, kit section `mos_<corner>_mismatch` of cornerMOSlv.lib (each device instance draws its own threshold, mobility, W and L; `stat`: global process spread). Extracted netlists (klayout-pex RC) from `build/pex`. Regenerate with `python3 -m resize_tspc mc --samples 1000 --seed 1`.

Bench: the cell's counting bench (latch rtspc_dff9n_1 in toggle connection, dividers rtspc_div2_1 and rtspc_div2s_1, rtspc_dff9_1 with a 15-bit LFSR sequence on D, four rtspc_cbit_1 in a ripple chain) at the rated frequency of its spec, 2 fF on each output, 2 warm-up cycles, then the measured cycles with 50 ps clock edges, then as many with the rated worst slew (`worst_slew_ps` in the spec; 16 warm-up cycles for the chain, whose bit 3 is flushed only by rising edges of Q2). Pass: in every measured cycle each output makes exactly the edges the model asks for, inside the window from the start of that clock edge to the start of the next one, and sits within 10% of its rail just before the next edge; the chain must count through all 16 states in the run (8 cycles at each slew: only bit 0 sees the clock's slew). A sample whose ngspice dies or whose transient stops short is an error, never a pass.

clk-to-Q: CLK 50% to output 50%, mean over the sample's output edges at 50 ps clock edges (for the chain: CLK to Q0); with the 50 ps transient step clk-to-Q is within 4 ps of a 10 ps step run (measured on the chain at tt; the ripple to Q3 within 12 ps). Timing slack (the margin): the rated period's window minus the latest output crossing of any measured cycle, both slews, worst sample; it says how much the output timing may still grow before an edge lands in the wrong cycle. It is not an fmax: the internal dynamic nodes can limit first (nominal fmax is in reports/postlayout.md). Swing margin: the worst sample's distance of an output level from the 10% band, in % of VDD.

| cell | corner | MHz | worst slew ps | samples | pass | fail | error | nominal clk-to-Q ps | mean | sigma | min | max | max clk-to-Q, any slew | worst slack ps (% of period) | worst swing margin % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_cbit_1 | ss | 500 | 200 | 1000 | 1000 | 0 | 0 | 277.9 | 278.6 | 6.02 | 261.9 | 295.9 | 417.7 | 692 (35%) | 10.0 |
| rtspc_cbit_1 | tt | 1000 | 200 | 1000 | 1000 | 0 | 0 | 176.9 | 177.1 | 3.07 | 168.1 | 186.0 | 269.0 | 150 (15%) | 8.0 |
| rtspc_dff9_1 | ss | 500 | 200 | 1000 | 1000 | 0 | 0 | 217.9 | 218.7 | 4.64 | 207.2 | 235.6 | 353.0 | 1547 (77%) | 10.0 |
| rtspc_dff9_1 | tt | 1000 | 200 | 1000 | 1000 | 0 | 0 | 139.8 | 140.0 | 2.64 | 133.4 | 150.8 | 233.7 | 666 (67%) | 10.0 |
| rtspc_dff9n_1 | ss | 500 | 200 | 1000 | 1000 | 0 | 0 | 113.7 | 113.9 | 2.04 | 107.5 | 119.9 | 214.4 | 1686 (84%) | 10.0 |
| rtspc_dff9n_1 | tt | 1000 | 200 | 1000 | 1000 | 0 | 0 | 76.5 | 76.6 | 1.16 | 72.6 | 79.8 | 150.3 | 750 (75%) | 9.0 |
| rtspc_div2_1 | ss | 2000 | 100 | 1000 | 1000 | 0 | 0 | 88.2 | 88.2 | 0.85 | 85.6 | 91.4 | 121.0 | 329 (66%) | 6.0 |
| rtspc_div2_1 | tt | 3000 | 100 | 1000 | 1000 | 0 | 0 | 60.0 | 60.0 | 0.50 | 58.5 | 61.8 | 88.8 | 195 (58%) | 4.0 |
| rtspc_div2s_1 | ss | 250 | 200 | 1000 | 1000 | 0 | 0 | 304.2 | 306.5 | 24.46 | 247.7 | 399.4 | 696.0 | 3204 (80%) | 11.0 |
| rtspc_div2s_1 | tt | 500 | 200 | 1000 | 1000 | 0 | 0 | 173.7 | 174.6 | 11.25 | 147.1 | 215.8 | 384.9 | 1515 (76%) | 12.0 |

Run time: build/times/montecarlo.md (not committed: it changes from run to run).

![rtspc_cbit_1](mc_rtspc_cbit_1.png)
![rtspc_dff9_1](mc_rtspc_dff9_1.png)
![rtspc_dff9n_1](mc_rtspc_dff9n_1.png)
![rtspc_div2_1](mc_rtspc_div2_1.png)
![rtspc_div2s_1](mc_rtspc_div2s_1.png)
