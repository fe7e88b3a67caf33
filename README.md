# resize-tspc

Sized true single-phase-clock (TSPC) cells for the IHP SG13G2 kit (1.2 V `sg13_lv` devices),
and the tool that makes them: it draws the cells from hand-written schematics, checks them
with the kit's DRC and LVS, extracts and simulates them beside the kit's `sg13g2_dfrbp_1`,
sizes them, runs mismatch Monte Carlo, writes LEF and Liberty, and places and routes a block
of them with OpenROAD. Why it is built this way: [docs/design-notes.md](docs/design-notes.md).

## Two commands on a fresh machine

```sh
make all     # the daily run: set up, then every stage that feeds the figures list, then the list
make test    # the test suite: the whole flow from source and every check
```

Both run `make setup` first. It makes the project's own virtual environment `.venv` (an
editable install of this project with its pinned packages; the project never installs into
your Python, and two clones side by side each keep their own) and the tool environments in
`venvs/`: `venvs/lclayout` (lclayout with klayout 0.29.12) and `venvs/kpex` (klayout-pex on the
pyenv Python 3.12). Set-up installs about 1.2 GB (`.venv` 0.36 GB, `venvs/` 0.85 GB); it took
87 s in the last CI run (`reports/ci.md`), more on a slow network. `.venv`, `venvs/` and `build/` are never committed. `make setup
BASE_PYTHON=... PY312=...` picks other interpreters.

What it needs:

- `$PDK_ROOT/ihp-sg13g2`: the kit. `PDK` is always set to `ihp-sg13g2` by the project itself,
  whatever your shell carries.
- `$PYTHON_EXE`: a Python with the `klayout` module, for the kit's `run_drc.py`/`run_lvs.py`.
- `python3` 3.11 or newer with `venv`, and the pyenv Python 3.12.
- On `PATH`: `klayout`, `magic`, `netgen`, `ngspice`, `openroad`, `sta`, `yosys`, `iverilog`.

### The daily run: `make all`

Stages, in dependency order: `cells`, `drc`, `lvs`, `xor`, `report`, `pex`, `sim`, `measure`,
`postlayout`, `mc` (1000 samples per cell and corner), `lef`, `liberty`, `size` (the sizing loop
of `rtspc_dff9n_1`, on two cores: its time is a row of the list), `block`, `repeat` (the files
of `reports/` and `lib/` the run left changed against the commit, by `git status`: the row
`daily-run-repeats`), `figures`. Each prints a line `== make all: STAGE (stage N of 16)` and its
own progress. A stage reruns only
when its inputs changed (`build/stamp/` holds one stamp per stage): a cell's folder reruns
everything, `sim/` the simulation stages on, `blocks/` the block, `spec/targets.toml` the list
alone; any change to the tool's code (`resize_tspc/`) reruns every stage. A second `make all`
with nothing changed runs nothing and prints the list again. Measured on fresh clones: 45 minutes
on 8 cores (2707 s, set-up included; Monte Carlo 1058 s, the metrics 473 s, Liberty 463 s, the
sizing loop 299 s) and about 2 hours on 2 cores (7082 s for the same stages; Monte Carlo alone
3909 s). The sizing loop always runs on two cores, whatever the machine has.

The run ends with the list (`== Figures not yet met ==`) and its exit code says:

- **0**: every stage ran, and no row that the committed `reports/figures.md` shows as met is
  unmet now. Rows already in the list are printed, not failed on.
- **1**: a regression: the last line names each row that was met in the committed report
  (`git show HEAD:reports/figures.md`) and is not met now, with its reason. (A stage that
  crashed, with a Python traceback, also exits 1.) A stage that finds
  the design wrong (DRC errors, a bench that mismatches) does not stop the daily run: its row
  goes to the list, and fails the run only if it was met before.
- **2** (`make: *** ... Error 2`): a stage could not run; one line `resize-tspc: error: ...`
  says why.

The committed reports carry no run times or other per-run noise (those go to `build/times/`
and, for CI, `reports/ci.md`): rerunning with the same inputs leaves `git status` clean, and the
`repeat` stage counts the files that are not (row `daily-run-repeats`, met at 0). After a
run that changed them, commit `reports/` and `lib/`, or let `make release` commit them.

`make check` is the quick path (a few minutes): draw, kit DRC and LVS, XOR, the cells report.
`make clean` removes `build/` and the one thing runs leave outside the project, the link
`/tmp/rtspc-lcl-<hash>` to this clone's lclayout environment (`draw.lclayout_command` says why
it exists).

## Stages

Each stage reads the previous stage's files in `build/` and writes its own. Run a stage with
`make TARGET` or `.venv/bin/python -m resize_tspc STAGE [STAGE ...]` (the console script is
`.venv/bin/resize-tspc`); `--cell NAME` (repeatable) limits the per-cell stages.
`resize-tspc STAGE --help` shows a stage's options, what it reads, what it writes and the
tools it calls. Run alone, a stage that finds the design wrong exits 1 (`--keep-going`, as
`make all` runs them, records the finding for the figures list and exits 0).

| make | stage(s) | writes |
|---|---|---|
| `make cells` | `cells` | `build/gds/` (one GDS per cell and the library) |
| `make drc` / `lvs` / `xor` | `drc`, `lvs`, `xor` | `build/<stage>/results.json` (kit DRC: each cell alone, between taps, and its row of the abutment array; kit LVS; XOR against kit cells) |
| `make report` | `report` | `reports/cells.md`, `reports/abutment.png` |
| `make pex` | `pex` | `build/pex/` (every cell, fill and tap too, and `sg13g2_dfrbp_1`) |
| `make sim` | `sim`, then `measure postlayout` | `build/sim/function.json`: extracted cells against their Verilog models at each corner whose row in `spec/corners.toml` lists `function` (clocked cells: the function benches; cells with no clock: every input state at its DC operating point, outputs within 10% of their rail, and the supply current) |
| `make measure` | `measure [--corner C] [--no-setup-hold] [--cell C]` | `build/sim/measure.json`: each corner whose row lists `metrics` (or the corners given), beside `sg13g2_dfrbp_1`: delays, fmax, energy, CLK pin, leakage, area, setup/hold of D (unless `--no-setup-hold`, as the tests run it), and the lowest holding clock at ss for every clocked cell; `--cell` measures those cells alone and keeps the others' last results |
| `make postlayout` | `postlayout` | `reports/postlayout.md` and its plots |
| `make mc [MC_SAMPLES=N]` | `mc` | `build/mc/results.json`, `reports/montecarlo.md`, `reports/mc_<cell>.png`, and `reports/montecarlo.json` |
| `make size CELL=C [SIZE_ARGS="..."]` | `size --cell C` | `build/sizing/<cell>/<run>/result.json`, `reports/sizing.md` |
| `make views` (`lef`, `liberty`) | `lef`, `liberty` | `lib/rtspc.lef`, `lib/*.lib` (one per corner row), `reports/views.md` |
| `make block` | `block [--block NAME]` | `build/block/...`, `reports/block.md`, `reports/block.png` |
| (in `make all`) | `repeat` | `reports/repeat.json`: the daily outputs in `reports/` and `lib/` that `git status` shows changed, and the digests of those it counted (a later edit makes it stale) |
| `make faults` | `faults` | `reports/faults.md`: each planted fault and the check that caught it |
| `make figures` | `figures [--baseline FILE]` | `reports/figures.md`, `build/figures.json`; prints the rows not met; exit 1 on a regression |
| `make release VERSION=X.Y.Z` | `release --version X.Y.Z` | `CHANGELOG.md`, a commit and the tag `vX.Y.Z` |

`make pex sim` is the post-layout part (the report is written even when a bench mismatches,
and make then fails; `make all` records it for the list instead). `make devicefit` refits the sizing screen's device data,
`make refs` copies the papers into `docs/references/`, `make clean` removes `build/`.

The kit's DRC and LVS are judged only on what the run wrote: each run empties its own folder
(`build/drc/kit`, `build/lvs/<cell>/kit`), the kit script's exit code is checked, and the
verdict is read from that run's report (DRC) or LVS database (LVS). A run that could not compare
or finish (KLayout missing, a layout cut short, a crash that repeats) stops the stage with one
line, exit 2; it is never a PASS or 0 errors. The LVS of a cell compares it through the pin order
of its `spec.toml`, so a `.subckt` line with two ports swapped fails it.
`liberty --corner tt --cell rtspc_dff9_1` re-characterises one cell and rewrites the file with
the others' last results (`build/char/<corner>/<cell>.json`). After re-sizing a cell, run
`make cells pex views` and commit `lib/`.

A corner is a row of `spec/corners.toml` (its comments say what each field means). A new row
is characterised into its own Liberty file by `liberty`, simulated by `sim --corner NAME`
(the clocked cells need a rated clock at it: `[rated] NAME = MHz` in their `spec.toml`), and
run by Monte Carlo, the holding-clock bench, the sizing loop and CI where its flags say so. A
wrong row (an unknown model section, a VDD or temperature out of range, a missing kit Liberty
file) stops any stage that reads the table, with one line naming the row and the field.

`reports/montecarlo.json` is the daily Monte Carlo record the figures list reads: each group's
counts, seed and the hashes of its inputs, so a changed schematic makes it stale.

Every result in `build/` has a record beside it, `<file>.made-from.json`: the SHA-256 of the
result and of every input it was made from (layouts, netlists, schematics, `spec.toml`, benches,
the corner table, and the project's modules that made it). A stage reads only results of
today's inputs: after `cells` alone, `report` stops with
`resize-tspc: error: build/drc/results.json was made from another build/gds/rtspc.gds than today's: rerun 'drc'`
(exit 2), and `sim` likewise names the netlist of the earlier layout. The figures list counts
such a result as stale. `make all` reruns what changed; stage by stage, rerun the stage named.

Ctrl-C (or SIGTERM) stops a stage and every program it started (ngspice, the kit's DRC and LVS
with their KLayout runs, kpex, lclayout, Magic, OpenROAD) within a second or two: one line
`resize-tspc: stopped by SIGINT during <stage>: ...`, exit 130 (143 for SIGTERM). What the
stage had finished is whole, what it had not is not written; `build/` keeps the earlier results,
each still judged by its record. Killing the flow with `kill -9` also ends its worker processes
and their programs (the kernel does it), so nothing writes into `build/` afterwards. An lclayout
attempt killed by a signal stops the cell's drawing with an error; the next seed is never drawn
instead. The extracted netlists are written in one order (nets named by what they connect,
elements sorted, no date), so one layout gives the same netlist bytes and the same Monte Carlo
draws in every run.

Errors stop with one line `resize-tspc: error: ...`, exit code 2, and no usage dump: an
unknown stage or option, an option value out of range or an option of another stage, a
schematic that cannot be read, a device whose W or L breaks a kit rule (L below Gat.a =
0.13 um, W below Act.a = 0.15 um, or narrower than a contacted diffusion, 0.30 um, which
lclayout cannot draw; named with the device, the value and the rule, before any drawing), no
`PDK_ROOT`, a tool missing from `PATH`, a cell that cannot be drawn, a build folder that
cannot be written or a full disk. Result files are written whole or not at all, so nothing is
left half-written.

### Monte Carlo options

`make mc` is the daily run (1000 mismatch samples per cell at tt and ss).

```
.venv/bin/python -m resize_tspc mc [--samples N] [--corner tt --corner ss] [--seed K] [--cell C]
    [--spread mismatch|global] [--batch 20] [--scheduler tcp://host:port] [--report-dir DIR]
    [--ngspice-seed K]
```

It runs the counting benches of the clocked cells (`rtspc_cbit_1` as a four-bit chain) on
their extracted netlists with the kit's `mos_<corner>_mismatch` sections (`--spread global`:
`mos_tt_stat`), at each cell's rated clock (`[rated]` in its `spec.toml`) with 50 ps edges and
with its `worst_slew_ps`. The run seed fixes every sample; `--ngspice-seed K` reruns a failing
sample (its seed is in the report) and keeps its waveform. `RTSPC_JOBS` sets the local
processes; `--scheduler`'s Dask workers must see this tree and `build/` at the same path.

### Sizing options

```
.venv/bin/python -m resize_tspc size --cell rtspc_dff9n_1 [--mode fastest|smallest|energy] [--corner tt|ss]
    [--target-mhz F] [--k 4] [--rounds 1] [--min-width 0.30] [--max-width 1.2] [--max-clk-ff F] [--write]
```

An Elmore screen proposes K sizings; each is drawn, checked, extracted and measured in its own
folder (never `build/gds`). `smallest`/`energy` need `--target-mhz`; `--rounds R` adds R-1 rounds
of moves from the best confirmed sizing; widths above 1.2 um are folded. `--write` puts the best
confirmed widths into `cells/<cell>/<cell>.sp` if they beat the current ones: review the diff,
then `make cells drc lvs pex sim`. `sizing-report` rewrites `reports/sizing.md` alone.

## The figures list and the release gate

`spec/targets.toml` holds every target of the specification, one `[[row]]` per figure: `id`, `cell`,
`corner`, `figure`, the `limit` with `op` and `unit`, the results file (`source`) and `key` its
value is read from, the `command` that measures it, the `release` it belongs to, and `check` (the
kind of check it is: `drc`, `lvs`, `array`, `function`, `dc`, `mc-ci`, ...). `op` is `<=`, `>=`,
`==`, or `within` with `limit = [low, high]` (a band, both ends met). A row may stand for a
family expanded over `cells`, `corners` and `each`; `reduce` (max, min, sum, count) takes one
value from a list or table; `per_source` + `per_key` make it a ratio to a reference (for example
`sg13g2_dfrbp_1`); `when` states the conditions the measurement must have been made under
(samples, cores); a results file that lists the hashes of its inputs is stale once one changes
(rules: `resize_tspc/reports/figures.py`).

The list holds the whole specification, built or not:

- `[not_built.<cell>]` names each cell of the specification that has no folder yet (`rtspc_cbits_1`,
  `rtspc_ropuf_1`, `rtspc_arb_1`, `rtspc_trng_1`, `rtspc_glitch_1`) with its kind. Its rows are
  listed as **not built** and are never met, whatever `build/` holds. Once `cells/<cell>/`
  exists, remove the entry: `make figures` refuses a cell that is both.
- `[coverage]` says which checks every cell needs by its kind (every cell: DRC, LVS, abutment
  array, LEF, Liberty, block; clocked cells: function benches, Monte Carlo at CI and daily size,
  lowest holding clock, leakage; cells with no clock: the DC bench). A cell folder, or a cell not
  built, without a row for each stops `make figures` with one line naming the cell and the
  checks; so does a row whose `cell` is neither a cell folder, a cell not built, a block under
  `blocks/`, `library` nor `tool`.
- `make figures` judges every row on the latest results, writes `reports/figures.md` (every row
  with its measured value, margin and release, and a count by reason and by release) and prints
  the rows not met, each with its reason: `outside the limit`, `missing`, `stale`, `other
  conditions`, or `not built` (listed last). Rows whose unit is seconds (run times) show only
  their verdict in the report; their values are in `build/figures.json`. Then it compares with
  the committed report (`git show HEAD:reports/figures.md`, or `--baseline FILE`): a row met
  there and not met now is a regression, named in one line, exit 1.
- CI prints the list at the end of every run under the heading `== Figures not yet met ==`. It
  is the only place a shortfall may live: no test is skipped or marked xfail.
- `make release VERSION=X.Y.Z` refuses with one line while **any** row, of any release, is not
  met: one list, so a release leaves nothing of the specification behind (`release` on a row says which
  release its figure was promised for). Otherwise it writes the `CHANGELOG.md` entry (cells,
  corners, every figure), commits it with `reports/figures.md` and every report and view the
  flow rewrote under `reports/` and `lib/`, and tags `vX.Y.Z`. Uncommitted changes anywhere
  else (sources) refuse it, in one line naming the files.

## CI

`bash .ci/run` checks each tool it calls. Where a Debian package exists it installs it
(`apt-get update` first: `klayout`, `netgen-lvs`, `ngspice`, `yosys`, `iverilog`,
`python3-venv`); otherwise it stops with one line naming what is missing and how to get it
(`magic`, `openroad`/`sta`, Python 3.12, the kit). It pins itself to 2 cores (the time rows of
the figures list are limits on 2 cores), runs `make setup` and `make test`, writes
`reports/ci.json` (seconds, cores: the record the `ci-time` row reads; commit it with
`reports/ci.md` after a green run), then `make figures`, which fails CI on a row that the
committed `reports/figures.md` shows as met and CI does not meet. It passes with `HOME` empty and with
`PDK` set to another kit. It keeps its log in `build/ci.log` (each flow stage the tests run
prints its time); `.venv/bin/python -m resize_tspc.reports.ci build/ci.log` turns it into
`reports/ci.md`.

## The cells

| cell | kind | what |
|---|---|---|
| `rtspc_dff9n_1` | latch | Nine-transistor positive-edge TSPC latch (Yuan & Svensson 1989 Fig. 13(a)): P-C2MOS, N-precharge, N-C2MOS; QN = !D. Dynamic: needs a running clock. |
| `rtspc_dff9_1` | latch | The 9T latch with an output inverter (Q = D). |
| `rtspc_div2_1` | divider | Fast divide-by-two: the nine-transistor latch with QN fed back to D inside the cell, sized for the highest input frequency (folded devices); Q is the fed-back node. |
| `rtspc_div2s_1` | divider | Divide-by-two from split-output stages (Figs. 5 and 14), eight devices, ratioed against its two threshold-degraded nodes. |
| `rtspc_cbit_1` | counter | Ripple-counter bit: the nine-transistor divide-by-two with an output inverter, so Q clocks the next bit directly. |
| `rtspc_inv_1`, `rtspc_inv_4` | comb | Inverter, drive 1 / drive 4 (four fingers). |
| `rtspc_buf_1`, `rtspc_buf_4` | comb | Buffer, drive 1 / drive 4. |
| `rtspc_nand2_1` | comb | Two-input NAND, drive 1; A drives the device next to the output. |
| `rtspc_nor2_1` | comb | Two-input NOR, drive 1; B drives the PMOS next to the output. |
| `rtspc_tiehi`, `rtspc_tielo` | tie | Tie-high, tie-low. |
| `rtspc_fill_1`, `rtspc_fill_2` | fill | Filler, one / two sites: continues rails and guard bands. |
| `rtspc_tap` | tap | Guard-band end and tap cell: closes both tie bands at row ends (tap policy in docs/row.md). |

Not built yet (each is in the figures list as "not built", with every row the specification asks of it):
`rtspc_cbits_1` (ripple-counter bit from the split-output divider, release 0.1.0), and for release
0.2.0 `rtspc_ropuf_1` (ring-oscillator PUF stage with enable), `rtspc_arb_1` (arbiter latch),
`rtspc_trng_1` (metastable-latch random-bit cell) and `rtspc_glitch_1` (supply-glitch tamper
sensor), with the PUF, arbiter-PUF, entropy and glitch-detection figures.

### Add a cell

1. Make `cells/<name>/` with `<name>.sp` (schematic), `<name>.v` (Verilog model) and `spec.toml`;
   start from a cell of the same kind (`cp -r cells/rtspc_dff9_1 cells/rtspc_mylatch_1`, rename inside).
2. In `spec.toml` (fields: `docs/cell-spec.md`): `kind`, `[pins]` roles in the order of the
   schematic's `.subckt` line (LVS instantiates the cell in that order), and for a clocked kind
   `[model]`, `[rated]` clocks per corner and `[benches]` (how it is wired in each bench).
3. `make check` draws it and runs the kit's DRC and LVS; `make all` runs every stage on it.
4. Its rows join the figures list by its kind; its own targets go in `[[figure]]` of its spec.
5. A new kind is one module in `resize_tspc/kinds/` and a `[coverage]` entry in `spec/targets.toml`.

A bad spec stops every stage with one line naming the cell and the field.

Figures: `reports/figures.md` (the rows not met come first); post-layout tables: `reports/postlayout.md`; Monte Carlo:
`reports/montecarlo.md`; sizing: `reports/sizing.md`; Liberty headlines: `reports/views.md`.

Which divider:

- `rtspc_div2_1` for the fastest input clock (a prescaler): the nine-transistor divider sized
  wide, with a large CLK pin.
- `rtspc_div2s_1` where clock load matters more than speed: split-output, only two clocked
  devices, but slow and ratioed; rated at half the nine-transistor cells' clock and not usable
  at the fast corner (`dont_use` there).
- `rtspc_cbit_1` for ripple counters: the nine-transistor divider at minimum width with an
  output inverter, so each bit clocks the next.

## Limits and known physics

The stories are in [docs/design-notes.md](docs/design-notes.md).

- The TSPC cells are dynamic: they need a running clock. Each clocked cell's lowest holding
  clock is measured (`measure`, and `max_clock_period` in the Liberty).
- A TSPC output drives only while CLK is high: loads it cannot swing within the high phase are
  cut from the Liberty tables, and `max_capacitance` says so.
- The split-output divider loses a threshold on two nodes: slow, ratioed, leaky half-high
  nodes, no division at the fast corner.
- The Liberty is compared within a tolerance (1% of each number, one bisection step for the
  constraints, 0.1 fJ for internal energies), not byte for byte: ngspice's PSP models call
  libm, whose results differ by CPU.
- lclayout's layouts depend on its environment, even on the length of its venv's path: it
  runs with a fixed environment through a fixed-length link (`draw.lclayout_command`).
- `rtspc_cbit_1`'s leakage depends on its state (clock stopped high with Q = 1 is far above the
  others); see its leakage row in the figures list.

## Where things are

One concern, one folder. The package's folders are floors: each imports only from the floors
below it (`tests/test_package_layers.py` holds it so), and `flow.py` lists the stages over them.

| where | what |
|---|---|
| `cells/<name>/` | `<name>.sp` schematic (hand-written, `sg13_lv_nmos`/`sg13_lv_pmos`, W/L in um), `<name>.v` behavioural model, `spec.toml` (pins, function, rated clocks by corner, how each stage treats it) |
| `spec/corners.toml` | the corners, one row each: kit model sections, VDD, temperature, the kit Liberty it mirrors, wire-RC corner, settle time, what CI runs there. Add a row to add a corner |
| `spec/targets.toml` | the figures list: every target, its limit, where its result is read and its release |
| `resize_tspc/common/` | what every floor reads: paths, the corner table's reader (`corners.py`), the kit's rule values (`tech.py`), netlists, the cell list, the runner of every external program (`procs.py`, with `leash.py`) and the records of what each result was made from (`provenance.py`) |
| `resize_tspc/kinds/` | what a cell is: `spec.py` reads and checks each `cells/<name>/spec.toml`; one module per kind (comb, tie, fill, tap, latch, divider, counter) says what the kind needs |
| `resize_tspc/layout/` | stage `cells`: lclayout's technology file, lclayout draws each cell, klayout.db adds the row (rails, guard bands, wells, implants, pins), tap, fill and the check arrays |
| `resize_tspc/signoff/` | stages `drc`, `lvs`, `xor`, `pex`: the kit's `run_drc.py`/`run_lvs.py` (alone, between taps, abutment array), the XOR, klayout-pex |
| `resize_tspc/sim/`, `sim/*.sp` | stages `sim`, `measure`, `mc`: the ngspice runner and the benches, function, metrics, mismatch Monte Carlo |
| `resize_tspc/views/` | stages `lef`, `liberty`: LEF, characterisation, Liberty, the view checks |
| `resize_tspc/sizing/` | stage `size`: the Elmore model, its device fit (`sim/devicefit.json`), the loop |
| `resize_tspc/block/`, `blocks/` | stage `block`: OpenROAD place and route, merged GDS, kit DRC/LVS, STA; a block is its Verilog, SDC and `config.toml` (the tap, filler and clock-tree cells the flow adds) |
| `resize_tspc/faults/` | stage `faults`: planted faults, each caught by a named check |
| `resize_tspc/reports/` | every report: cells, post-layout, Monte Carlo, sizing, block, the figures list and release gate, `reports/ci.md` |
| `resize_tspc/flow.py`, `cli.py` | the stage list, and the command line over it |
| `.ci/run` | CI |
| `.venv/`, `venvs/` | the project's environment and the pinned tool environments (lclayout, klayout-pex), made by `make setup`, not committed |
| `docs/row.md` | the row: height, site, rails, guard bands, tap policy, with numbers |
| `docs/design-notes.md` | design history and investigations |
| `docs/references/` | the papers, copied by `make refs` |
| `reports/` | short committed reports and pictures, regenerated by the flow |
| `lib/` | the committed LEF and Liberty files |
