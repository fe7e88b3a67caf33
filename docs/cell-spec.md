# A cell's spec.toml

A cell is a folder `cells/<name>/`: its schematic `<name>.sp`, its Verilog model `<name>.v` and
`spec.toml`, which says how every stage treats it. `resize_tspc/kinds/spec.py` reads and checks
it (one line naming the cell and the field when it cannot be used); `resize_tspc/kinds/<kind>.py`
says what a kind needs. No stage names a cell: each asks the specs.

| field | what | who reads it |
|---|---|---|
| `name`, `description`, `function` | the folder's name; one line; the model's function (`Y = !A`, `Q <= D on CLK rising`) | every stage, Liberty |
| `kind` | `comb`, `tie`, `fill`, `tap`, `latch`, `divider`, `counter` (a module of `resize_tspc/kinds/`) | every stage |
| `[pins]` | pin = role (`input`, `clock`, `output`, `power`, `ground`); the schematic's pins exactly; the kind's roles present. Their order is the cell's interface: LVS instantiates the cell by position in this order, so a `.subckt` line in another order fails it | LEF, benches, LVS |
| `[model]` | `state`, `state_is_output`: the Verilog model's state register (clocked kinds) | function, Liberty |
| `[rated]` | `<corner> = MHz` (function and Monte Carlo clock), `worst_slew_ps`, `holds_ns` | sim, mc, Liberty |
| `[benches]` | hook-ups `data`/`toggle` = {pin = net} (the benches drive `D` and `CLK`; other nets are the cell's outputs), `chain` = {length, clock, output}; `function` = [hook-ups run against the model], `metrics`, `montecarlo`, `faults` = one hook-up each | sim, measure, mc, sizing, faults |
| `[layout]` | `metal2`, `placer` (lclayout), `attempt` (the lclayout attempt that draws the cell, `placer/seedN` or `placer/seedN/metal2`, tried first; the foundation test fails when another attempt drew it), `sites` (generated kinds) | cells |
| `[liberty.broken]` | corner = the measured reason the cell has no timing there (dont_use) | liberty, block report |
| `[faults]` | `planted` = the planted faults this cell hosts | faults |
| `[sizing]` | `report` = the parts of reports/sizing.md it stands in (`divide-by-two`, `small-latch`, `fast-divider`, `split-output`) | sizing report |
| `[[figure]]` | rows of the figures list in spec/targets.toml's format; `cell` is this one, `{cell}` fills in its name | figures |

Bench names: `<stem>_data`, `<stem>_toggle`, `<stem>_ripple<N>`, where the stem is the name
without the library prefix and a `_1` drive suffix (`rtspc_dff9n_1` -> `dff9n_data`).

The rows every cell of a kind needs come from `spec/targets.toml`: a family row with
`kinds = [...]` expands over every cell of those kinds (built, or listed in `[not_built]` with its
kind), filling `{cell}`; `benches = "function"` expands over those cells' function benches
(a cell not built lists its bench names in `[not_built]`), filling `{bench}` and `{cell}`. A
cell's own targets are `[[figure]]` rows in its spec. `spec/targets.toml`'s `[coverage]` names
the checks each kind needs; `make figures` stops with one line if a cell lacks one.

The block's own files say which cells it uses: its Verilog instantiates the logic cells, and
`blocks/<block>/config.toml` names the tap, filler and clock-tree cells the flow adds.
