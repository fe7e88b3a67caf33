# Design notes

Why the flow is built the way it is, and what was found on the way. These notes were moved out
of the README; how to run things is in the README. Figures quoted here were measured when the
note was written, in the run the note names; today's values are in `reports/` and in the
figures list (`reports/figures.md`).

## Tool environments and their pins

Made by `make setup`, outside git, pinned:

- `venvs/lclayout`: lclayout 0.0.18 with klayout 0.29.12 (lclayout's notch filling breaks on
  the klayout 0.30 Region API).
- the project itself, in its own `.venv`, with klayout 0.30.12 and pytest 8.3.4;
  matplotlib 3.11.2 and numpy 2.4.6 for the report plots and waveform analysis;
  `dask`/`distributed` 2026.8.0 for the Monte Carlo's cluster runner (all pinned in
  `pyproject.toml`).
- `venvs/kpex`: klayout-pex 0.6.12 on the pyenv Python 3.12 (`PY312` in the Makefile).

## Why our own characteriser, not lctime or CharLib

Both lctime (LibreCell) and CharLib characterise a flip-flop as a static cell: they find its
state by DC operating points or long settling, and search setup/hold with the clock and data
alone. Our latches are dynamic TSPC stages whose nodes float for half of each clock cycle: they
need a supply ramp and running clock edges to reach a state, their output settles only while
CLK is high, and they lose state below a clock frequency that neither tool can express. The
divider cells (`cbit`, `div2s`) have no data input at all. So `resize_tspc/views/characterise.py`
drives every table point as its own short transient (power-up, capture edges, measured edges);
neither tool was installed.

Each table point is one ngspice run on one copy of the cell. Putting many copies into one run
(the first design) was slower: on `rtspc_dff9_1` at tt, 56 copies in one run took 165 s,
7 copies 5.8 s, one copy 0.55 s, since the shared time axis follows every copy's edges and the
matrix grows. Transient settings (`charz.OPTIONS`: `trtol=1 reltol=1e-5`, steps up to 200 ps)
agree within 1% with 1 ps fixed steps on the fastest edges.

## The split-output divider's threshold losses

The split-output divider `rtspc_div2s_1` (Yuan & Svensson, Figs. 5 and 14) loses a threshold
on two nodes, both on the Q 1->0 path: A1 low through the clocked PMOS and B2 high through the
clocked NMOS. With every device at 0.30 um it divided by three after extraction (A1 at
0.55-0.70 V left the N stage's PMOS too weak to lift B1 within half a period, and MN2's clock
feedthrough pulled B2 to -0.2 V). Its schematic now sets the ratios against those losses (the
comment in `cells/rtspc_div2s_1/rtspc_div2s_1.sp` gives the measured levels); it divides at tt
and ss after extraction, alone (`div2s_toggle`) and as a 4-bit ripple chain (`div2s_ripple4`).

What the split-output divider still pays for its threshold losses (figures in
`reports/postlayout.md`): Q falls through MN4, whose gate B2 only reaches VDD - Vtn, so its fall
delay and its full-swing fmax are barely above the rated clocks (about 1.0 GHz tt, 0.52 GHz
ss), and its half-high nodes leak, so at ss it loses state below about 13 MHz.

- Rating: `rtspc_div2s_1` is rated at 500 MHz tt / 250 MHz ss, half the nine-transistor
  cells' rating: at 1 GHz / 500 MHz, 65 and 4 of 100 mismatch samples failed (its full-swing
  fmax is about 1.0 / 0.52 GHz nominal); at the new rating none did.
- Fast corner: it does not divide at the fast corner (1.32 V, -40 C) even at a 10 ns clock;
  its Liberty at that corner marks it `dont_use` (`reports/views.md`).
- Before the ratioed schematic it did not divide after extraction at all, and its Liberty
  carried it with its area, pins and function but no timing, as `dont_use`; today that holds
  only at the fast corner.

The ripple-counter bit `rtspc_cbit_1` stays on the nine-transistor divider, which needs no
ratioed widths.

## Post-layout measurements

Setup and hold of D are given two ways: the pass/fail boundary of capture, and the D-to-CLK
offset at which clk-to-output grows by 10% (`measure.setup_hold_pushout_ps`, the criterion a
Liberty characterisation uses). The report's run-time section gives the seconds of every
extraction, function bench and metric bench per cell and corner.

The kit's reference cell `sg13g2_dfrbp_1` has sources butted against its tie strips without
contacts of their own; kpex leaves those diffusions off the rail's resistor network. For that
reference only, `pex.extract(tie_butted=True)` ties them to their rail with 1 mOhm and says so
in the netlist; our own cells give every source its own contact and get no such help. Its GDS
and CDL are written from the kit into `build/pex/ref/`, never into git.

## lclayout's determinism and the fixed-length venv link

- `rtspc_dff9_1` (lclayout, hierarchical placer, seed 0) came out in two layouts: drawn alone
  (`cells --cell rtspc_dff9_1`) and drawn within the library gave different bytes, each
  repeatably, and a 4-core clean clone failed the LEF and typical-Liberty tests on it. lclayout
  keeps sets hashed by address; ASLR was already off, but its arguments (absolute paths) and the
  caller's environment still moved its allocations. It now runs with a fixed environment and
  paths relative to its work folder (`draw.lclayout_env`); both ways give the same bytes, in
  another clone path too, and `tests/test_draw.py::test_same_bytes_alone_or_beside_other_cells`
  fails on the previous draw.py. Which of the two changes was the cause was not separated.
- The same cause reached further: lclayout's layouts also follow the length of its venv's
  path. A clean clone whose `venvs/lclayout` path was 28 characters long drew another
  `rtspc_cbit_1` than the working copy the library was drawn in (25 characters), and failed the
  LEF and Liberty tests; the same clone reaching its venv through a 25-character link drew the
  library's layout
  again, and one-character changes of a same-length path changed nothing. lclayout now runs
  as `/tmp/rtspc-lcl-<10 hex digits>/bin/python .../bin/lclayout` (`draw.lclayout_command`,
  25 characters, the length the library was drawn with), whatever the clone's path.
  `tests/test_draw.py::test_same_layout_from_a_clone_at_another_path` draws cbit_1 through a
  28-character venv path: it fails with the venv reached directly and passes with the link.
- The block stage writes the abstracts again from the cells in `build/gds` and says whether
  they equal `lib/rtspc.lef`: they did not once after a redraw of every cell on a loaded
  machine (lclayout gave `rtspc_dff9_1` another layout).
- A proper fix belongs in lclayout (sets ordered by address); not attempted here.


- The CPU matters too. On a host with AVX-512 (Xeon, 2.60 GHz) lclayout drew `rtspc_cbit_1`
  otherwise than the committed LEF (same attempt, hierarchical/seed1; other Metal1 on CLK and
  inner nets), and so the LEF test and three Liberty tests failed. Redrawing it with
  `GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX512F,...` gave the committed macro again; turning off
  numpy's AVX-512 dispatch alone did not. glibc's AVX-512 routines are now off in lclayout's
  environment (`draw.NO_AVX512`). A host without AVX2 was not tried.
## The sizing loop

How it works:

1. **screen** (`resize_tspc/elmore.py`, `resize_tspc/sizing.py`): a switch-level Elmore model of
   the cell from its schematic, run through every critical state transition (both clock edges
   with each data/output value: Fig. 2 of the second reference), with device data per corner
   fitted by `python -m resize_tspc.sizing.devicefit` from small ngspice runs on
   `sg13_lv_nmos`/`sg13_lv_pmos` (on-resistance, gate and drain capacitance per um; stored in
   `sim/devicefit.json`, bench `sim/devicefit.sp`). Coordinate descent over the
   widths on a 0.05 um grid from several starts proposes the K best distinct sizings in
   seconds. Series stacks get one width (lclayout puts a width step on their shared diffusion
   closer than Gat.d to the next gate).
2. **confirm**, each candidate in its own folder under `build/sizing/<cell>/<run>/` (never
   `build/gds`): lclayout draws it, the kit DRC and LVS check it, klayout-pex extracts it,
   ngspice measures fmax (tt and ss), clk-to-out, energy and CLK pin beside the unsized cell and
   `sg13g2_dfrbp_1` in the same run. Candidates run in parallel up to the core count; failures
   are listed with their cause.
3. `--write` writes the best confirmed widths into `cells/<cell>/<cell>.sp` (only if they beat
   the current widths).

`reports/sizing.md` collects every run: unsized vs sized like the reference's Table II,
prediction vs ngspice per candidate with the rank correlation, run times, and the latch targets
with the measured values.

### Folding

A device wider than one finger (`tech.ROW.finger_w_max`, 1.2 um) is drawn as the fewest equal
parallel fingers on the grid (`netlist.folded`, at most four; the LVS netlist is folded the same
way). Before folding, `size --cell rtspc_dff9n_1 --max-width 2.0 --k 6` proposed six sizings
with devices of 1.3 to 2.0 um and lclayout drew none ("Graph has been disconnected by removal of
reserved nodes (CLK)"): an unfolded wide device leaves no channel for the gate wiring between
the halves of the row.

### Rounds

Before its input-slope, settling and carry refinements (`resize_tspc/sizing/elmore.py`) the Elmore
model was about 2x optimistic and ranked wide sizings poorly (it kept the precharge device MP3
small, which measurement punishes); with them, measured / predicted max clock rate is 0.79 to
1.17 over the 11 confirmed candidates of the uncalibrated runs in reports/sizing.md, and the
candidates of one screen still lie closer together than that spread. `--rounds R` adds R-1
rounds after the screen's K: each confirms K moves of one device group (its width times or over
1.3) from the best sizing known so far (confirmed, or the cell as it is), the model ranking the
moves. With folding and five rounds the 9T divider went from 6556 MHz (best of the screen's six)
to 8063 MHz at tt (`size --cell rtspc_dff9n_1 --max-width 2.4 --k 6 --rounds 5`, 1270 s on
6 cores). Those widths made a cell of their own, `rtspc_div2_1` (the divider with QN fed back
inside the cell).

### Target modes recalibrate

In `smallest` and `energy` mode the screen needs absolute frequencies, so its model is scaled
by measured / predicted fmax of the unsized cell. That scale does not carry to other widths:
`size --cell rtspc_dff9n_1 --mode smallest --corner ss --target-mhz 2000 --max-clk-ff 4.2 --k 6`
proposed six minimum-width sizings predicted at 2215-2258 MHz and measured at 1457-1777 MHz at
ss (scale 0.85 from the unsized cell, 0.56-0.73 on the candidates): none met the target. From
round 2 on, a target-mode run scales the model by the median measured / predicted of its
confirmed candidates and screens again, leaving out what it has confirmed. With
`--k 4 --rounds 2` round 2 (scale 0.625) confirmed four sizings at 2370-2546 MHz at ss; the
smallest of them (r2c01, 19.05 um2, CLK pin 3.72 fF) is now the library's `rtspc_dff9n_1`, and
meets every latch target (reports/sizing.md).

### The SMT placer

A cell's `spec.toml` may name lclayout's placer to try first (`[layout] placer = "smt"`). The
SMT placer finds the narrowest placement: `rtspc_dff9n_1` in 7 sites instead of 8, `rtspc_buf_1`
in 3 instead of 4, `rtspc_buf_4` in 6 instead of 7. Its placements needed two fixes in the draw
stage, both screened before the kit DRC judges: a width step where two devices of different
widths share a diffusion is moved Gat.d away from the narrower gate
(`draw.step_activ_off_gates`), and an attempt with Metal2 within Mn.b/2 of the cell boundary is
rejected (rows abut flipped about their rails, so Metal2 on a rail track meets the next row's).
The sizing loop's candidates try it with three seeds (`sizing.DRAW_FIRST`); it drew none of the
wide sizings of the fastest runs, where the hierarchical placer takes over.

### Candidates not drawn: sizing `rtspc_div2_1`

`size --cell rtspc_div2_1 --mode fastest --max-width 2.4 --k 6 --rounds 2`: 5 of its 6
first-round candidates were not drawn within the loop's lclayout attempts ("pin CLK holds no
Via1 pad on a routing track", or Metal2 within Mn.b/2 of the boundary, the screen added with
the smt placer). The screen's top choice of such a run is its best-ranked candidate that was
confirmed (c05 there), and reports/sizing.md names the ones ranked above it that were not; the
dff9n_1 runs, whose first-ranked candidates were drawn, are the real test of the ranking (6.1%
in the fastest run; the top choice was the best in the others).

### How the top choice is judged

`sizing.top_choice` judges the screen's top choice on the goal's own figure, against the best
of the candidates the same screen proposed (round 1, and each recalibrated round of a target
mode). Before this, a target-mode run compared max clock rates only, so a top choice with more
area than the best, or one missing the target, could still read "0.0%".

## Monte Carlo

- One ngspice process runs a batch of samples (`setseed K`, `mc_source`, `tran`, `wrdata` per
  sample), one process per core (`RTSPC_JOBS`), a progress line with ETA per batch. The run
  seed fixes every sample's ngspice seed; the same seed gives the same numbers, alone or in a
  batch.
- A sample whose ngspice dies or whose transient stops short is an error, never a pass.
- Clock edges: each cell runs at the rated frequency of its spec with 50 ps clock edges and then
  with the spec's `worst_slew_ps` (200 ps: the chain stops counting at 400 ps at tt nominally;
  100 ps for `rtspc_div2_1`, rated 3 GHz tt / 2 GHz ss).
- `--scheduler` sends the batches to a Dask distributed cluster. Its workers must see this tree
  and `build/` at the same path and have ngspice and `$PDK_ROOT`.
- At first a cell's Monte Carlo verdict was to be a strict xfail only while its nominal function
  bench failed too (none did); a shortfall now lives only in the figures list.

### Warm-up

Unjudged warm-up: 2 cycles (16 for the chain) and at least 2 ns of clock. The first daily run
with `rtspc_div2_1` (2 warm-up cycles at 3 GHz, 0.67 ns) failed 11 of 1000 samples at tt and 2
at ss: each powered up with Q at mid-rail (about 0.6 V; the divider has no reset and a large Q
node) and reached full swing only after up to 3 cycles. With 2 ns of warm-up all 13 pass
(`mc --cell rtspc_div2_1 --ngspice-seed ...`); the other cells' timelines did not change.

## Library views

### LEF

`lib/rtspc.lef`: `SITE rtspc_site` (0.54 x 5.04, from `tech.ROW`), one `MACRO` per cell:
`CLASS CORE`, `CORE SPACER` (fill), `CORE WELLTAP` (tap), `CORE TIEHIGH/TIELOW`; `SIZE` from the
prBoundary; `SYMMETRY X Y`; pins with `DIRECTION`/`USE` from `spec.toml` and their Metal1 shapes
found from the pin labels by klayout.db connectivity (Metal1-Via1-Metal2); all other Metal1 and
all Metal2 as `OBS`.

### Liberty

NLDM Liberty from ngspice on the klayout-pex netlists (`resize_tspc/views/characterise.py`,
`liberty.py`). Liberty conventions follow the kit's own files (ns, pF, pJ, pW; 50% delay,
20-80% transition); the 7x7 slew and load indexes are read at run time from the kit's Liberty of
the same corner (0.0186 to 2.5074 ns, 0.001 to 0.3 pF). Per cell: `cell_rise/fall`,
`rise/fall_transition`, internal power (supply energy of the event less the load's C V^2, less
the clock's own energy for the clock-to-output arc), pin capacitances (charge drawn from the
input source / VDD), leakage per state, `ff (IQ,IQN)` groups and function strings; for the
latches `setup_rising` and `hold_rising` (3x3: three of the kit's four constraint slews,
criterion clock-to-output push-out of 10%, bisection to 2 ps), `min_pulse_width` high and low on
CLK for every clocked cell, `min_period` (latches: the two narrowest pulses, STA checks their
data paths; dividers: also the shortest period at which they still toggle, since their loop is
inside the cell) and, for these dynamic cells, `max_clock_period` (a `define`d pin attribute,
ns): the longest 50%-duty clock period at which the output is still at a rail at the end of
every phase after four edges (log bisection, about 4% steps).

### Limits written into the files

Measured and written into the files rather than hidden:

- A TSPC output drives only while CLK is high: where the output cannot swing a load within the
  high phase of the bench (slowest clock ramp + 5 ns at tt), that load is cut from the
  clock-to-output tables and `max_capacitance` says so (`rtspc_dff9n_1` at tt: 0.18 pF).
- Where a clocked cell misbehaves at slow clock edges, the clock-slew rows are cut instead and
  the CLK pin's `max_transition` says so (`rtspc_cbit_1` at ss: 0.3294 ns; all three clocked
  cells at ff: 0.51636 ns, slower clock edges no longer capture or toggle right there). Loads are
  cut first when that leaves at least two.
- Leakage of the dynamic cells is the mean over 0.5 to 1 us after the last clock edge; it drifts
  with the floating nodes (see `rtspc_cbit_1` below).

### Checks

`tests/test_views.py`: LEF regenerated equal to the committed file; every LEF pin rectangle lies
on the Metal1 of its own net (independent flood fill over the layout) and the net's Metal1 is
all pin; OpenROAD reads the kit tech LEF and ours without warnings; a layout without a pin label
is a clear error. Liberty: the typical corner regenerated in full and equal to the committed
file in every word and within the tolerance below in every number; at ss and ff `rtspc_inv_1`
and `rtspc_cbit_1` regenerated and their blocks equal in the same sense. A test characterises
`rtspc_inv_1` with FMA/AVX2 off, shows its bytes differ and pass, and shows that a halved delay,
a 3% slower delay and a changed word all fail; one arc per timed cell re-simulated at an
off-grid slew and load (between index points 3-4 in both) within 10% of the table's bilinear
interpolation; OpenROAD (OpenSTA) reads each Liberty with the LEF, links
`tests/cases/every_cell.v` (every cell) and reports timing and power without warnings; Yosys
`read_liberty -lib` without warnings; every clocked cell states `min_period`,
`max_clock_period` and `min_pulse_width`.

## The FMA/AVX2 libm finding and the Liberty tolerance

Byte-for-byte equality of the regenerated Liberty held on this machine but failed on the CI
machine (dff9_1's leakage printed 58.95 there, 58.948 here): ngspice's PSP models call libm,
whose exp/log take other code paths on other CPUs. With FMA/AVX2 turned off
(`GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX`), 260 of the 3883 numbers of the typical
Liberty moved: delays, slews and leakage by at most 0.23%, a bisected hold by 1.3 ps, internal
energies by at most 0.035 fJ. So the tolerance (`viewcheck.liberty_differences`) is 1% of each
number, one bisection step (2 ps) for setup, hold, pulse widths and min_period, and 0.1 fJ for
internal energies (they cross zero).

## The block flow

`blocks/tspc_demo/` is placed and routed with plain OpenROAD Tcl (`blocks/flow.tcl`) and signed
off with the kit's own decks:

- `blocks/tspc_demo/tspc_demo.v`: structural Verilog using every logic cell (8-bit ripple counter
  of `rtspc_cbit_1`, 16-stage shift register of `rtspc_dff9_1`/`rtspc_dff9n_1`, divider chain
  `rtspc_div2s_1` -> 3 x `rtspc_cbit_1`, NAND/NOR/INV/BUF glue, tie cells); `tspc_demo.sdc` makes
  every counter and divider bit a generated clock, so no path is unconstrained.
- Flow: the kit's tech LEF from `$PDK_ROOT`, `lib/rtspc.lef`, the typical Liberty; site
  `rtspc_site`; our tracks (vertical layers on the 0.54 um site pitch through the site centres,
  horizontal layers on the 0.42 um row grid; the core origin sits on both grids); `tapcell` with
  `rtspc_tap` as the end cap of every row (docs/row.md); Metal1 followpin rails and one Metal4
  strap per net over the tap columns (the via stacks land where no cell has Metal2); placement;
  TritonCTS on `clk` with `rtspc_buf_4`/`rtspc_buf_1` (only `clk`: TritonCTS crashes walking the
  ripple counter's generated clocks, which need no tree: each bit clocks one flip-flop); hold
  repair at tt and ss (`repair_timing -hold`: the tree's insertion delay lets `din` race); fill
  with `rtspc_fill_2`/`rtspc_fill_1`; global and detailed route on Metal1-Metal4 (must end with 0
  violations).
- Sign-off: KLayout merges the routed DEF (through the kit's `sg13g2.lyt`/`sg13g2.map`) with the
  cells' GDS into `build/block/tspc_demo.gds`; kit `run_drc.py --no_density`; kit `run_lvs.py` in
  deep (hierarchical) mode against a CDL written from OpenROAD's netlist with our schematics as
  subcircuits (flat mode joins the cells' pin labels into the block's net names, so its strict
  top-port check cannot pass on any block); OpenSTA at tt and ss with our Liberty (wire RC per
  unit length from the kit's tech LEF on placement estimates: the kit ships no OpenRCX rules).
- The block's abstracts are written again from the cells in `build/gds` by the views stage's
  LEF generator (`build/block/tspc_demo/rtspc.lef`), so that what is routed is what is merged;
  the report says whether that LEF equals `lib/rtspc.lef` (see the lclayout notes above).
- `tests/test_block.py`: 0 route violations, DRC 0, LVS PASS, no unconstrained endpoint, every
  library cell placed, LVS fails on a swapped net.

The draw stage keeps every pin's Via1 landing clear of the cell's Metal2 of other nets (with a
vertical Metal1 stub where needed): `rtspc_div2s_1` had its CLK pin under Metal2 and the router
found no access point.

## The KLayout crash rerun

KLayout 0.30.8 crashed once (signal 11, while freeing its deep shape store after every rule had
reported 0) in the kit DRC of a clean-clone CI run here: `cells drc lvs xor report` failed and
four foundation tests with it. The kit's scripts now run through `checks.run_kit_script`, which
reruns the whole check when KLayout's crash banner appears (every attempt kept in the log) and
returns any other failure as it is.

With `--mp` the kit's run_drc.py runs each table in a worker, logs a table whose KLayout run
failed ("sg13g2_maximal generated an exception ... exit status 11"), merges the other tables'
reports and exits 0 with "Check Passed". Seen here in the first test run after the sign-off
change below (the library check layout, `built` fixture): before it, that run read as 0 errors
with the extra rules never checked. The rerun now fires on the banner whatever the exit code,
and a logged table failure is a CheckError. Six back-to-back runs of the library check layout
(`run_drc.py --mp=2` on two cores, commit f0fb715's `build/drc/RTSPC_CHECK.gds`) crashed once,
so the attempts went from 3 to 5 (`checks.KIT_ATTEMPTS`).

## Sign-off verdicts (issue 33)

What the kit's scripts say about their own runs (December 2026, ihp-sg13g2 0.3.0), tried here:

- run_lvs.py judges from `<layout>.log` in its run folder, which KLayout appends to: a folder
  that once held "Netlists match" says PASS after a mismatch. It turns "completed (no explicit
  PASS/FAIL signature found)" into Status PASS (it tests for the substring "PASS") and exits 1
  when KLayout is missing or the layout is cut short. A mismatch exits 0.
- run_drc.py exits 0 when clean, 1 on violations and 1 when KLayout is missing or the layout
  is cut short; with `--mp` it drops a failed table (above).

So `signoff/checks.py` judges every run on what it wrote itself: `fresh_run_dir` locks the run
folder (a second run of the same folder waits, a killed holder releases it) and empties it;
`run_kit_script` empties it again before each attempt; the exit code and the kit's closing
line must say the run finished; every table log in the folder must name this layout and say
"completed"; the verdict is then read from the run's own database, the DRC report's items
(rule, cell, places) and, for LVS, the cross-reference of the LVS database read with
klayout.db (every circuit pair matched, every top-level pin paired with a pin of its own name,
as the deck's `compare` and `flag_missing_ports` ask). The deck's own one-line verdict, from
this run's log, must agree with that reading, or the run is an error. A layout that KLayout
cannot read, a missing schematic or a failed start of the kit's Python stop before the kit
runs, with one line. The block and the sizing loop judge through the same functions; the
sizing loop stops on a check that cannot run instead of reporting its candidate as failed.

### The interface of a cell

KLayout pairs pins by their nets, so a `.subckt` line with two ports swapped (the body
unchanged) passes the kit LVS alone (tried: `rtspc_inv_1` as `Y A VDD VSS`, Status PASS). A
user instantiates cells by position, in CDL and in SPICE. The LVS of a cell now runs through a
wrapper (`checks.interface_wrapper`): a top cell `<cell>_iface` holding one instance and the
cell's pin labels, against a schematic whose top instantiates the cell by position in the order
of its spec.toml `[pins]`. The run is hierarchical (`--run_mode=deep`); all 13 cells with
devices pass it, and the swapped copy fails with "layout pin A is schematic pin Y".

### The deck's W and L tolerance

The deck sets no tolerance for its MOS devices (`mos_extraction.lvs` extracts them with `mos4`;
`rule_decks/custom_devices.lvs` sets 5% for inductors and 1% for diodes only), so KLayout's
default for primary parameters applies: relative 1e-6 of the mean of the two values
(`default_relative_tolerance` in KLayout's dbDeviceClass.cc). Probed here with the kit's
run_lvs.py run by hand on `rtspc_inv_1` as drawn at d720bd9 (MP0 W 1.12 um in the layout), the
CDL's W changed: 1.1200025 um (2.2x) FAIL, 1.1200005 um (0.45x) PASS. The planted faults
8 and 9 put W and L of MP0 at 1.25x the tolerance (FAIL, by a parameter difference on P0) with
twins at 0.75x (PASS); `tests/test_signoff_verdicts.py` fails if a kit sets a MOS tolerance of
its own.

### What a planted fault is caught by

Only its own finding: for the Metal1 spacing an M1.b item whose place overlaps the gap that was
planted (a stand-in report with the item elsewhere reads not caught); for LVS a mismatch (the
device planted, for W and L; the two swapped ports, for the `.subckt` swap); for the extraction
`pex.OpenNetlist` (a lost pin, a net in pieces, a terminal connected to nothing), never a kpex
that failed to run; for the function bench its mismatched cycles. A check that raises stops the
stage with one line naming the fault and the check (`faults.CheckNotRun`). Not done: the
extraction's and LVS's findings for the cut node are not tied to the slit's place (kpex and the
LVS database name the pieces by layout net numbers, not by schematic name); any open node or
net mismatch of the cut copy counts.

## Stopped runs, records of inputs, one netlist order (issue 34)

What was seen before (issue 34, on d720bd9): a SIGKILL of one lclayout attempt made `cells` draw
`rtspc_dff9_1` from the next seed without a word; Ctrl-C left `mc` running every sample and
`cells` waiting 141 s for lclayout (its own session), with a traceback per worker; `kill -9` of
`pex` left a pool worker writing netlists, and of `drc` the kit DRC; kpex wrote `rtspc_dff9_1`'s
unlabelled nets in one of two orders, so the Monte Carlo report changed from run to run; and
after `cells` alone, `sim` and `report` read results of the earlier layout.

- The leash (`common/leash.py`, started by `common/procs.py`) runs every external program, as
  the leader of a process group of its own, and waits for it. The flow keeps the list of
  groups; its handler of SIGINT and SIGTERM kills them and the pool workers, refuses to start
  another program and raises `procs.Stopped`, which the command line turns into one line and
  exit 128 + the signal. The programs are out of the terminal's foreground group (ngspice answers
  SIGINT with a prompt), and the pool workers ignore SIGINT, so Ctrl-C reaches the flow alone and
  prints no worker's traceback. Python 3.11's process pool then raises `InvalidStateError` in its
  manager thread (a future the stop cancelled meets the broken pool); while the run stops, such a
  helper thread's exception is not printed.
- SIGKILL cannot be handled, so the kernel does it: a pool worker asks for SIGKILL when its
  parent dies, and the leash for SIGTERM, on which it kills its whole group (the kit scripts'
  KLayout runs are children of the program, not of the flow). The leash is a script of
  low-level modules (`os`, `_signal`, `ctypes`), about 20 ms a start beside ngspice's own.
- A drawing attempt that ends by a signal (`returncode < 0`: a kill, the memory killer, a crash)
  stops the cell's drawing with an error naming the attempt, as the hang guard does: which seed
  draws a cell must depend on the sources only.
- `drc`, `lvs` and `faults` no longer delete their results at the start (issue 33 did, so that a
  stopped run left no verdict to be read as today's): a stopped stage leaves `build/` as it was,
  and the records below keep an earlier verdict from being read for other inputs.
- Records (`common/provenance.py`): beside each result, `<file>.made-from.json` holds the SHA-256
  of the result and of its inputs, named relative to the project (so a copy checks the same) or
  absolute (the kit's files). The code is the project's modules loaded in the process that wrote
  the result, so a change to any of them refuses what they made. The record is written after the
  result: a run stopped between the two leaves a result whose record names another file, which
  is refused. A stage that rewrote part of a result (`lvs --cell`, `pex --cell`, `sim --cell`,
  `cells --cell`) merges the earlier record, so an entry of a cell it did not rerun that no longer
  matches still refuses the whole. Readers check through `library.need` and
  `files.read_result`; the figures list counts such a result as stale. The sizing loop's result
  does not list the schematic (its `--write` rewrites it from that result); it lists the
  extracted netlists it started from.
- One netlist order (`pex.canonical_netlist`): kpex chooses three things per run, all seen: the
  numbers of the nets without a label (`\$3`), the numbers of each net's places (`VSS.P2.nSD`, a
  device terminal; `Q.$5.Metal1`, an inner node of its RC network), and which terminal of a net
  without a label carries the net's bare name (in `sg13g2_dfrbp_1` a gate in one run and a drain,
  written `\$11.P0.nSD`, in the next). Every node is a vertex: it starts with what its name says
  that does not move (a labelled net's name, and a numbered place's kind and layer; on a net
  without a label, an inner node's layer, and only "a terminal" for the bare name and the `.P`
  places), and its colour is refined from the elements that touch it (device terminals in
  order, resistor and capacitor values, the colours at their other ends) and the colours of
  the other nodes of its net, until no more nodes can be told apart. Nodes are then named in
  colour order: nets without a label `\$1, \$2, ...`, on each the first terminal the bare name,
  the others `.P0, .P1, ...` (their layer dropped: it is not known for the one kpex wrote bare),
  inner nodes `.$0.Metal1, ...`; labelled nets keep their name and bare node, their places
  renumbered. Devices, resistors and capacitors are sorted by their nodes and renumbered, a
  resistor's or capacitor's two ends in one order, and kpex's date line dropped. Nodes that
  refinement cannot tell apart are ordered every way they can be (individualisation, at most
  4096 orderings) and the least text is taken; the library's netlists have none (measured on
  every cell and dfrbp_1).
- How the node numbering was found: the first version renamed only the nets without a label.
  Ten kpex runs of `rtspc_dff9_1` then gave two orders and one canonical netlist, and the
  daily run of 34f2ec2 (fresh clone, cores 2-7) wrote its outputs; the next fresh clone's daily
  run (6c13d99, all cores) extracted `rtspc_dff9_1` and `sg13g2_dfrbp_1` with other place
  numbers and another bare terminal, so `reports/montecarlo.md`, `mc_rtspc_dff9_1.png` and the
  typical Liberty changed again (stopped in `liberty` by SIGTERM: the whole group gone in
  0.21 s, one line). With nodes as vertices, 12 kpex runs of each on one GDS (a scratch folder,
  `venvs/kpex/bin/kpex extract ... --2.5D --mode RC`, 8 at a time) gave 4 raw orders of
  `rtspc_dff9_1` and 2 of `sg13g2_dfrbp_1`, and one canonical netlist each (sha1 03183ef670 and,
  with the butted sources tied, a8df4b8846); the two daily runs' netlists of every cell
  canonicalise to the same text. The test's stand-in kpex now renumbers places and moves the
  bare name too, and fails on the first version.

## Speed measurements

- Liberty: the whole library at one corner took 426 s (tt) and 412 s (ss) with `RTSPC_JOBS=2`
  under `taskset -c 2,3` on the shared 8-core machine (other helpers running: pessimistic); the
  latches' constraint tables are most of it (about 90 s each of 8). The same typical run inside
  `pytest tests/test_views.py` took 873 s when the machine was loaded further (load 9 on
  8 cores); the views tests as a whole (typical in full, ss subset, LEF, OpenROAD, Yosys) took
  942 s there.
- Monte Carlo (CI size, `taskset -c 6,7`, machine shared with four other jobs): the `mc` run took
  612 s wall and 873 s of ngspice CPU (about 440 s on two idle cores); the four-bit chain is 74%
  of it (3.7 s per sample at ss, 2.6 s at tt). The daily 1000-sample run is about ten times that.
- Sizing loop: the loop's 2-core time in reports/sizing.md (222 s for
  `size --cell rtspc_dff9n_1 --k 4` under `taskset -c 2,3`) is the first run of a fresh build,
  so it includes measuring the unsized cell and dfrbp_1 (44 s); later runs of the same build
  find them kept.

## CI within its hour on a slower machine (issue 34, continued)

The clean-clone CI run of 65de8c6 on cores 0,1 passed its 500 tests but took 4402 s (the CI of
d10443e had taken 1785 s), and the project's own CI of it failed after 4414 s: this machine now
runs every step two to three times slower than on the day of d10443e, with nothing else on it
(load about 1), and its speed moves within a run (the same 100-sample Monte Carlo took 1205 CPU s
in one run and 1638 in another, with the same numbers out). Nothing was weakened to gain time:
every change below gives the same results, shown as said.

- The benches load the kit's models as one section written out (`spice.models`): `.lib
  cornerMOSlv.lib mos_tt` makes ngspice read every section of that file with all its includes
  before it takes the one asked for. Measured on one core: a bench of one resistor and the
  models loads in 0.25-0.29 s with the `.lib` line, 0.03 s from a copy of the file holding only
  that section and 0.04 s from the written-out section. The written-out file is named by the
  SHA-256 of its text under build/models/. The same bytes of output: tests/test_spice_models.py
  (an inverter pair, typical and a mismatch section with two seeds), a clk-to-Q bench of
  rtspc_dff9_1, Monte Carlo decks of rtspc_dff9_1 (ss mismatch) and rtspc_div2_1 (tt global),
  three seeds each, and four rtspc_cbit_1 chain samples at ss. Liberty tasks on one core, every
  task's result equal to CI's of 65de8c6: rtspc_nand2_1 37.1 s -> 13.9 s, rtspc_div2_1 139.9 ->
  98.1 s, rtspc_dff9_1 420.9 -> 234.5 s. A Monte Carlo sample keeps most of its time (the chain's
  transient: 1700 time points, 68% of it in the PSP device evaluations).
- Each cell's spec names the lclayout attempt that draws it (`[layout] attempt`), tried before
  the search: the split-output divider tried six failing attempts first (154.5 s of its draw in
  that CI run, 11.8 s now), the counter bit one (50.5 -> 8.2 s). The GDS of the four cells whose
  attempt is not the search's first are byte-identical to that CI run's; the foundation test
  fails when another attempt drew a cell (the spec then out of date), and the draw test checks
  the order (the named attempt once, first, then the usual order).
- The kit LVS and kpex run one per core (`library.jobs`), the kit DRC as before
  (`library.drc_processes`: --mp splits the rule tables into processes that each read the whole
  layout; on 2 cores --mp=2 took 144 s against 86 s in one process). LVS and kpex had run one at
  a time on 2 cores on the reading that they keep two threads busy; measured, each keeps one
  (LVS of rtspc_dff9_1 9.0 CPU s in 9.8 s; its kpex 12.0 in 12.4 s).
- `measure` runs each bench of a cell as a task of its own (sg13g2_dfrbp_1's benches took 150 s
  one after another). Every figure of measure.json at tt and ss equal to that CI run's, but the
  Magic second opinion of sg13g2_dfrbp_1 (190.78350200 against 190.78350203 ps): Magic writes
  its netlist in another order in each run (seen on every cell's .magic.spice; only
  dfrbp_1's delays moved, in the ninth digit).
- `measure --cell`: the added-cell test measures its new latch alone, as a designer would, and
  no longer the kit reference a second time (the library's own run measures it).
- The sizing loop takes the unsized cell's and sg13g2_dfrbp_1's first-corner figures (fmax,
  clk-to-Q, energy, CLK pin) from build/sim/measure.json when that result is of today's inputs:
  the measure stage ran the same benches on the same netlists. A test simulates them again with
  the loop's own benches and compares.
- The CI-size Monte Carlo (two cores for 10 to 14 minutes, reading only build/pex) starts beside
  the other tests as soon as the extraction is there, on the cores their single-threaded steps
  leave idle (tests/conftest.py); test_montecarlo.py waits for it.
- Result: the clean-clone CI run of fe9a6b8 (`taskset -c 0,1`, HOME empty, PDK=nokit, the
  machine otherwise idle) passed 517 tests, done in 2813 s (reports/ci.md); f94576a, with the
  draws, models, LVS/kpex and measure changes but the Monte Carlo still in line, took 4036 s
  earlier the same day (three tests failing, mended in fe9a6b8), and 65de8c6 4402 s the day
  before. In that run the sizing loop took 228.8 s (limit 300; four candidates in 223.9 s, the
  unsized cell and dfrbp_1 measured beside them), the whole typical Liberty 403 s, the measure
  fixture 386 s, and the Monte Carlo 1125 s beside the other tests. The figures list of that
  run shows the same rows met as the committed one.

## The figures list: choices behind its rows

- The latch rows (area, clk-to-Q, energy, CLK pin against `sg13g2_dfrbp_1`) judge
  `rtspc_dff9n_1`, the papers' nine-transistor latch; `rtspc_dff9_1` (the same latch plus an
  output inverter) is not held to them. Clk-to-Q is the slower edge of each cell (20 ps clock,
  inv_1 load), the same definition the sizing report uses.
- The split-output divider's CLK-load row compares it with `rtspc_cbit_1`, the library's
  minimum-width nine-transistor divider: the library has no nine-transistor divider with the
  split-output divider's own output stage.
- The `dont_use` rows count logic cells only (a cell with an output pin): fill and tap cells are
  `dont_use` by nature.
- The function rows include the fast corner: the split-output divider alone divides there at its
  rated clock, but its four-bit ripple chain misses a cycle, which the Liberty's `dont_use` at ff
  had stated without a bench behind it.
- CI measures the post-layout metrics at tt and ss without the D setup/hold bisections (over half
  of the `measure` stage's time; only the post-layout report reads them); the full stage takes
  about 2660 s of ngspice job time over tt, ss and ff (`sg13g2_dfrbp_1` alone about 1200 s).
- CI pins itself to 2 cores so that its own time and the sizing loop's are measured under the
  rows' conditions. The same machine gave very different times by core pair: a clean-clone run
  on cores 0,1 took 2507 s and its sizing loop 302.4 s (over the 300 s row: four candidates
  232 s, then the unsized cell and `sg13g2_dfrbp_1` 66 s more); the next, on cores 2,3, took
  1769 s and its loop 197.4 s; the same loop in two scratch clones on cores 0,1 and 4,5 at once
  took 247 s each (an earlier session measured 222 s). Submitting the kit reference first
  instead of last changed nothing there (246 vs 247 s), so the order was kept. Each candidate's draw tries the smt placer first (three attempts); all four
  were drawn by the hierarchical placer after them (draw 18 to 74 s a candidate).
- The daily Monte Carlo record (`reports/montecarlo.json`) lists the hashes of each group's
  schematic, cell spec and bench: a resized cell's daily rows become "stale", never met, until
  `make mc` runs again.

## The whole specification in the list

- The list was only as long as the cells that existed, so it could have been empty with half
  the specification missing. Now `spec/targets.toml` names the specification's cells not built yet
  (`[not_built]`, with their kinds) and carries every row the specification asks of them: kit DRC alone
  and between taps, LVS, their row of the abutment array, function at tt and ss (the counter bit
  in 4- and 8-bit chains and at ff), Monte Carlo at CI and daily size for the clocked ones, LEF,
  a Liberty cell at each corner, placement in the block, worst-state leakage; and the figure
  rows of the split-output divider's sizing and of the PUF, arbiter, random-bit and glitch
  cells. Their limits are the ones the lab set from probes; their `source`/`key` name where the
  bench that is still to be built will write (for example `build/puf/results.json`,
  `build/trng/results.json`): later work may move them, but a row is never met while its cell
  has no folder.
- `release` on a row says when its figure was promised, no more: `make release` used to ignore
  every row of a later release, so 0.1.0 could have been cut with 0.2.0's cells absent. It now
  refuses while any row is not met.
- `[coverage]` is the rule "every cell has its rows" as data, by kind. Rows say which check they
  are (`check`), so the rule does not depend on how ids are spelled.
- Cells with no clock had no function row. Their DC bench takes the operating point of the
  extracted cell in every input state (an `op` per state; a transient read after 2 ns gave
  supply currents of either sign that had not settled) and compares each output with the
  Verilog model within 10% of its rail. Fill and tap cells have no output: their test is the
  current between the rails (<= 1 nA), for which the flow now extracts them too (kpex gives two
  capacitors each). A Metal1 bar across a fill cell's rails extracts as 2.55 Ohm, and the row
  fails (tests/test_dc_bench.py).
- The abutment array is now one check structure per row (cell A beside every B, both
  orientations), so an error there is charged to a cell and each cell has its own array row; the
  library row sums them.

## The daily run

- `make all` used to be the quick path (draw, DRC, LVS, XOR), so a daily user's `make figures`
  judged a third of the rows as missing and rewrote the committed report. It is now every stage
  that feeds the list, through make's own rules: a stamp per stage in `build/stamp/`, touched
  only when the stage ran to its end, with the stage's inputs as prerequisites (the cells'
  folders, `sim/`, `blocks/`, `spec/targets.toml`, `reports/ci.json`, the upstream stamps). The
  tool's code is one input for every stage: the package is still one folder, and a finer split
  (a stage depends on the modules it imports) waits for the package by concern. A stage's
  inputs outside the project (the kit, the tools' versions) are not tracked: `make clean` after
  changing them.
- A finding (kit DRC errors, an LVS mismatch, a bench that differs from its model, failing Monte
  Carlo samples, a block that does not sign off) is `flow.Finding`; alone a stage still exits 1
  on it, under `--keep-going` (the daily run) it is printed and the run goes on, since the row
  it feeds is judged by the list. Whether the run failed is the list's question: a row that the
  committed `reports/figures.md` (HEAD's, not the file the last run rewrote) shows as met and is
  not met now is a regression, exit 1. CI's `make figures` applies the same rule.
- The committed reports are what `make all` writes, so they must not change when nothing did:
  run times left `reports/cells.md`, `postlayout.md`, `montecarlo.md` (and `montecarlo.json`'s
  date), `block.md`, `sizing.md`, `faults.md` and `views.md` for `build/times/`; the two rows
  whose unit is seconds (`sizing-loop-time`, `ci-time`) show only their verdict in
  `reports/figures.md`, their values are in `build/figures.json` and on the console. The CI time
  row reads `reports/ci.json`, the record of the last CI run committed with `reports/ci.md`
  (a daily run cannot measure CI). The tests write their reports into a folder of their own
  (`RTSPC_REPORTS`), so a test run leaves `reports/` as it was.
- The daily sizing loop writes its report to `build/sizing/`: `reports/sizing.md` is the record
  of the sizing studies (`make size`), not a daily product.
- Measured on fresh clones: the regenerated Liberty files, LEF and GDS were byte-identical to
  the committed ones, and so were the Monte Carlo counts and plots; only the reports whose run
  times moved out changed. kpex's device order in `rtspc_cbit_1`'s extracted netlist differed
  between two clones (one ran it on 2 cores, one on 6), and the measured figures still agreed to
  the digit the reports show.
- In a fresh build the daily sizing loop also measures the unsized cell and `sg13g2_dfrbp_1`
  (about 60 s on 2 cores, kept for later runs of the same build), which CI's loop finds already
  measured; its `sizing-loop-time` is therefore the higher of the two. On this machine the loop
  measured 298.5 s on an otherwise idle 8-core machine, 297.3 s with another job on two other
  cores and 283.4 s in CI (limit 300 s; 221.8 s when the row was set): per candidate every step
  (lclayout, kit DRC, LVS, kpex, ngspice) ran 40 to 60% slower than the recorded medians. It is
  met, barely, so a slower or busier day fails the daily run and CI on it as a regression. The
  loop's work on two workers (four candidates, 82 to 131 s each, then the unsized cell and
  dfrbp_1, 70 s each) cannot finish under 269 s in any order; whether the once-per-build
  reference measurement belongs to "one loop" (the row's text lists the screen and the
  candidates only) is the lab's call, not changed here.

## The package by concern and the corner table (issue 23)

The 33 flat modules became folders by concern (`common`, `layout`, `signoff`, `sim`, `views`,
`sizing`, `block`, `faults`, `reports`) under the stage list (`flow.py`); a test holds each
module to its floor, and another holds every function from binding the name of a module its
file imports (the move turned `library = library.cell_names()` in the block's CDL writer into
an error the block stage alone met). The corners became rows of `spec/corners.toml`, read by
`common/corners.py` only; the one corner-specific fact that was not a corner's (the split-output
divider's Liberty cell has no arcs at ff) went to that cell's `spec.toml` as `[liberty.broken]`.

Results before and after, compared on one machine:
- GDS: the old code (013d435) and the new one drew all 17 cell GDS and the library GDS
  byte for byte the same (`cmp`; `draw.json` differs in its run times only).
- Simulation and Liberty: the old code's `sim`, `measure` and `liberty` run on the new code's
  extracted netlists (the same `build/pex/` copied in) gave the same three Liberty files byte for
  byte and the same `function.json` and `measure.json` values (their run times apart; the Magic
  second-opinion delays of `rtspc_cbit_1` differ in the ninth digit, 177.59511960 against
  177.59511979 ps, Magic's own extraction being rerun). Against the committed `lib/` both differ
  in `rtspc_dff9_1` only, by kpex's net order ("Noticed and left alone"): the committed
  files are kept.
- LEF: the new code's `lib/rtspc.lef` is the committed one byte for byte.
- `reports/figures.md`: every row's measured value and verdict the same as before the split
  (a script compared the measured column row by row, 359 rows); the Monte Carlo record was
  rewritten because its inputs now list `spec/corners.toml` and the divider's spec changed.

## A cell is a folder (issue 24)

Before, a cell's name was written in 14 modules and the block's Tcl: the benches each cell took
part in, its metrics hook-up, its Monte Carlo bench, the generated cells' widths, the tap cell,
the cells hosting the planted faults, the sizing report's roles and the block's tap, fillers and
clock buffers. Now `cells/<name>/spec.toml` says all of it (`docs/cell-spec.md`), read and checked
by `resize_tspc/kinds/spec.py` (a floor of its own above `common`), and what a kind needs is one
module of `resize_tspc/kinds/`. Choices:

- Bench logic follows the hook-up form, not the cell: `data` (D from the bench's LFSR), `toggle`
  (output fed back) and `chain` (a ripple chain of the cell). The bench names keep their old form
  (`<stem>_<form>`, the stem being the name without the library prefix and a `_1` suffix) so that
  `function.json` keys and the figures' row ids did not change.
- `rtspc_cbit_1` became kind `counter` (the issue's "counter bit" kind): it is wired alone
  (`toggle`, for the metrics) and in a chain (its function and Monte Carlo bench).
- The figures list's families expand by `kinds = [...]` and `benches = "function"` instead of
  hand lists of cells; a cell's own targets moved to `[[figure]]` of its spec with their ids.
- The block's tap, fillers and clock-tree buffers are the block's own choice
  (`blocks/tspc_demo/config.toml`), handed to `blocks/flow.tcl` through the environment.
- Every stage checks every spec first (`cli.preflight`): a bad spec is one line naming the
  cell and the field, before anything runs.
- `tests/test_add_a_cell.py` copies the inverter (other widths) and the latch with an output
  inverter (other output widths) under new names into a scratch project holding only them and
  the tap cell, and runs cells, DRC, LVS, XOR, extraction, function, metrics, Monte Carlo (100
  samples), LEF and the typical Liberty on them, then the figures list (283 s in CI on two
  cores; CI as a whole took 2347 s, against 2354 s before the issue).

Results before and after, compared on one machine: the old code (61c5872) and the new one drew
all 16 cell GDS and the library GDS byte for byte the same (`cmp`), and their function benches
gave the same `function.json` (54 entries, run times apart). The new code's daily run (`make
all`, 6 cores) left `lib/` (the three Liberty files and the LEF) as committed, byte for byte, and
its `reports/figures.md` has every one of the 359 rows with the same measured value and verdict
(234 met; rows in another order: a cell's own rows now come last). The Monte Carlo record changed
in its input hashes only (the specs changed; every count is the same), and its report names the
two dividers in name order.

## Noticed and left alone

- Magic writes a cell's netlist (`build/pex/magic/*.magic.spice`) in another element order in
  each run; the second-opinion delays of sg13g2_dfrbp_1 moved in their ninth digit from it (issue
  34's CI work). Not made canonical.
- The daily Monte Carlo record (reports/montecarlo.json) hashes each cell's whole spec.toml and
  the bench template: adding the `[layout] attempt` lines and the `$models` line made every
  mc-daily row stale although neither changes a sample, and the 1000-sample run was made again to
  renew the record. A record of the spec's parts the bench reads was not made.
- Stopped runs and records (issue 34), left as they are: a result's record names every module
  of the project loaded when it was written, so any edit of the code refuses every result and a
  daily run reruns from `cells` (the Makefile's stamps did so already). `cells --cell X` copies the
  other cells' GDS into `build/gds/rtspc.gds` again and writes it with other bytes, so the DRC
  and XOR results become stale even when X did not change; rerunning them costs about two
  minutes. `mc --scheduler ADDRESS` (Dask) runs ngspice on the cluster's workers, which a Ctrl-C
  of the flow does not reach (Dask is not installed here; the local pool is the one stopped).
  Unused imports found while reading, not removed: `os` in block/build.py and sim/spice.py,
  `jobs` in layout/stages.py, `netlist` in reports/sizing.py and views/stages.py, `spice` in
  views/liberty.py, `errno` in tests/test_daily.py.
- Sharing the machine slows every run, not only the cores it shares: a clean-clone CI run on
  cores 0,1 while a daily run used cores 2-7 took 4276 s (the limit is 3600; the CI run of d10443e
  took 1785 s), every step two to three times slower (the added-cell test's `cells` 41 s against
  13 s and `drc` 41 s against 12 s; the whole library's typical Liberty 674 s against 259 s), and that daily run's sizing loop on cores 2,3
  took 450 s (limit 300). The kit DRC of the library on cores 0,1 of an idle machine took 90 s
  with this issue's code and 96 s with 52aa85c's: the leash and the records cost nothing seen.
  CI and the loop's time are measured on an otherwise idle machine.
- The sizing loop missed its row in the daily run of e243592 on an idle machine (all 8 cores,
  load 1.3 at the end): 378.9 s against the limit of 300 s (298.5 s when last met). Its four
  candidates took 103, 125, 123 and 155 s (82 to 131 s then), the unsized cell and dfrbp_1 93 s
  (about 70 s then); per candidate draw 25 to 86 s, kit DRC 22 to 27 s, LVS 6 to 10 s, kpex 9 to
  12 s, ngspice 30 to 33 s. Not found to come from this issue's code: the kit DRC of the library
  on cores 0,1 took 90 s with it and 96 s with 52aa85c, and a 300 ns transient of `rtspc_dff9_1`
  on one core (a scratch bench, three runs each, beside a CI run) took 65 to 76 s on kpex's own
  order, 64 to 77 s on the nets-only canonical order and 60 to 74 s on the node-level one. The
  row is in the list; the loop was not made faster here.
- kpex names `rtspc_cbit_1`'s internal nets in one order almost always (the same netlist in 16
  separate runs and in every run of the flow since), but one clone's first extraction came out
  in another order (its `$3` and `$4` swapped, devices listed otherwise). ngspice's numerics
  follow the order: that clone's Liberty differed from the committed one in the fifth digit of
  some `rtspc_cbit_1` entries (0.17353 vs 0.17352 ns; leakage `!CLK&!Q` 46.459 vs 46.269 pW), well
  inside the 1% the tests allow, and its `reports/mc_rtspc_cbit_1.png` changed, so its daily run
  would have left `lib/` and that plot changed in `git status`. Rerunning the extraction there
  gave the usual order. A canonical order (nets named by their connections, elements sorted)
  written by `pex.py` would make the bytes repeat; it was not built here.
  `rtspc_dff9_1` does it more often: 20 kpex runs of the same GDS on one machine (issue 23) gave
  two netlists with the same elements and values, 12 of one order and 8 of the other, whether
  `PYTHONHASHSEED` was fixed or not and with `--threads 1` or kpex's default: the order is not
  Python's hash seed nor kpex's threads. The other order moves `rtspc_dff9_1`'s Liberty entries
  in all three files, mostly in the fourth or fifth digit (`cell_leakage_power` 58.955 against
  58.948 pW at tt), but two beyond the tests' tolerance, in one row of the CLK `rise_power` at
  ff: 8.67 against 9.13 fJ and 17.45 against 17.92 fJ (0.47 fJ apart, where 0.1 fJ is allowed). CI does not see
  it (it re-characterises the whole library at tt only, and `rtspc_inv_1` and `rtspc_cbit_1` at
  ss and ff), but a daily run leaves `lib/` changed in `git status` when kpex takes the other
  order. Mended in issue 34: the netlist is written in one canonical order (above, "Stopped runs,
  records of inputs, one netlist order"); that changed the committed `lib/` and reports once.

- The tests and the daily run share `build/`: after `make test`, `build/` holds CI-size results
  (100 Monte Carlo samples) while `make all`'s stamps still call the daily stages up to date, so
  a `make figures` then judges the test run's results (the mc-daily rows read the committed
  `reports/montecarlo.json` and are not affected). A build folder of the tests' own was not made.

- `rtspc_cbit_1` with its clock stopped high and Q = 1 draws about 4 µA at tt (its Liberty
  leakage for `CLK&Q` is 4.5 µW, which dominates its `cell_leakage_power`; the other states are
  46 to 90 pW). A hand bench (one rising edge, then CLK held high, 5 fF on Q) shows why: after
  the edge X floats and the clock edge has lifted it to 0.30 V, so MN2 leaks and the dynamic node
  Y falls from 1.2 V to 0.59 V within 1 µs; QN rises to 0.41 V and stage 3 and the output
  inverter conduct (supply current 5 nA at 4 ns, 64 nA at 100 ns, 4.2 µA at 1 µs). Q stays at
  1.197 V, so the function benches and `max_clock_period` (400 µs) do not see it. A keeper on Y
  or a stronger pull on X would mend it; it is a topology change, not made. The figures list
  has a leakage row for it (`leakage-tt-rtspc_cbit_1`).
- `rtspc_div2s_1` does not divide at the fast corner (see the split-output divider above).
- lclayout's address-ordered sets: worked around, not fixed (see the lclayout notes above).
- klayout-pex writes the devices of one layout in different orders from run to run (two clean
  clones drew byte-identical `rtspc_cbit_1` GDS and got differently ordered netlists). ngspice's
  numerics follow the order: in one of them it gave up ("Timestep too small") at the 10 ms probe
  of `max_clock_period`, which failed the Liberty test. Such a run now counts as not holding at
  that period (`spice.TimestepTooSmall`); the bisection then gives the committed value. The order
  itself is now one (issue 34, `pex.canonical_netlist`). `measure.min_hold_mhz` still counts any simulator failure as not
  holding, broader than its comment (timestep too small); narrowing it was not tried.
- The DC bench's operating-point supply current of `rtspc_inv_1` at tt (40.7 and 54.1 pW) agrees
  with its Liberty leakage (40.5 and 53.3 pW), but `rtspc_nand2_1`'s state A&!B is 38.3 pW at
  its operating point and 71.7 pW in the Liberty (read from a transient at 1 us; !A&!B 47.2 vs
  52.8). The Liberty's leakage is characterised before its stacked node has settled; left for
  the verification bench and the characteriser's fixes.
