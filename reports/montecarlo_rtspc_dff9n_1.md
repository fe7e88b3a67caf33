# Monte Carlo on the extracted cells

1000 samples per cell and corner, run seed 1, kit section `mos_<corner>_mismatch` of cornerMOSlv.lib (each device instance draws its own threshold, mobility, W and L; `stat`: global process spread). Extracted netlists (klayout-pex RC) from `build/pex`. Regenerate with `python3 -m resize_tspc mc --samples 1000 --seed 1`.

Daily run of 2026-12-16 for `rtspc_dff9n_1` alone (`python3 -m resize_tspc mc --cell rtspc_dff9n_1 --samples 1000 --seed 1`), after it took the sizing loop's widths (reports/sizing.md, r2c01); the other cells are in [montecarlo.md](montecarlo.md).


Bench: the cell's counting bench (latch rtspc_dff9n_1 in toggle connection, dividers rtspc_div2s_1 and rtspc_div2_1, rtspc_dff9_1 with a 15-bit LFSR sequence on D, four rtspc_cbit_1 in a ripple chain) at the rated frequency of its spec, 2 fF on each output, 2 warm-up cycles, then the measured cycles with 50 ps clock edges, then as many with the rated worst slew (`worst_slew_ps` in the spec; 16 warm-up cycles for the chain, whose bit 3 is flushed only by rising edges of Q2). Pass: in every measured cycle each output makes exactly the edges the model asks for, inside the window from the start of that clock edge to the start of the next one, and sits within 10% of its rail just before the next edge; the chain must count through all 16 states in the run (8 cycles at each slew: only bit 0 sees the clock's slew). A sample whose ngspice dies or whose transient stops short is an error, never a pass.

clk-to-Q: CLK 50% to output 50%, mean over the sample's output edges at 50 ps clock edges (for the chain: CLK to Q0); with the 50 ps transient step clk-to-Q is within 4 ps of a 10 ps step run (measured on the chain at tt; the ripple to Q3 within 12 ps). Timing slack (the margin): the rated period's window minus the latest output crossing of any measured cycle, both slews, worst sample; it says how much the output timing may still grow before an edge lands in the wrong cycle. It is not an fmax: the internal dynamic nodes can limit first (nominal fmax is in reports/postlayout.md). Swing margin: the worst sample's distance of an output level from the 10% band, in % of VDD.

| cell | corner | MHz | worst slew ps | samples | pass | fail | error | nominal clk-to-Q ps | mean | sigma | min | max | max clk-to-Q, any slew | worst slack ps (% of period) | worst swing margin % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rtspc_dff9n_1 | ss | 500 | 200 | 1000 | 1000 | 0 | 0 | 113.7 | 113.9 | 2.03 | 107.6 | 119.8 | 210.4 | 1690 (84%) | 10.0 |
| rtspc_dff9n_1 | tt | 1000 | 200 | 1000 | 1000 | 0 | 0 | 76.5 | 76.6 | 1.15 | 73.0 | 79.8 | 146.9 | 753 (75%) | 10.0 |

## Speed

3.884 samples per second per core (all runs, nominal included, over the summed wall time of the batches); 4.171 samples per CPU-second of ngspice (480 s CPU: the cost on idle cores); 258 s wall on 2 processes. Transient step 50 ps; many samples per ngspice process (`setseed`, `mc_source`, `tran`, `wrdata` per sample; `mc_source` re-reads the netlist, about 0.1 s). The machine was shared with other jobs: the wall-time figures are pessimistic.

| cell | corner | ngspice CPU s | per sample s |
|---|---|---|---|
| rtspc_dff9n_1 | ss | 275 | 0.27 |
| rtspc_dff9n_1 | tt | 205 | 0.20 |

![rtspc_dff9n_1](mc_rtspc_dff9n_1.png)
