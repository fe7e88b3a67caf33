"""The sizing loop (stage `size`): the Elmore screen proposes widths, the flow confirms them.

1. screen: coordinate descent over the device widths on the layout grid (minimum
   to a stated maximum) with the switch-level model of resize_tspc.sizing.elmore, from
   several starts; every evaluated sizing is kept and the K best distinct ones
   are proposed. Modes: fastest; smallest at a target frequency; lowest energy
   at a target frequency.
2. confirm, each candidate in its own folder build/sizing/<cell>/<mode>_<corner>/cNN/
   (never build/gds): lclayout draws it (resize_tspc.layout.draw), the kit DRC and LVS
   check it (resize_tspc.signoff.checks), klayout-pex extracts it (resize_tspc.signoff.pex), and
   ngspice measures it on the benches of resize_tspc.sim.measure. Candidates run in
   parallel up to the core count; a failure is recorded with its cause.
3. the best confirmed sizing is written back to cells/<cell>/<cell>.sp only with
   --write (a reviewed change), and only when it beats the current widths.
"""
from __future__ import annotations

import json
import math
import os
import random
import re
import shutil
import statistics
import time
from concurrent.futures import as_completed
from dataclasses import dataclass
from pathlib import Path

from resize_tspc.common import corners, errors, files, library, netlist, paths, procs, tech
from resize_tspc.signoff import checks, pex
from resize_tspc.signoff import stages as signoff
from resize_tspc.sim import spice
from resize_tspc.sizing import elmore

SIZING_DIR = paths.BUILD / "sizing"
MODES = ("fastest", "smallest", "energy")
STEP = 0.05                    # um: screen grid (a multiple of the kit's 0.005 um manufacturing grid)
AREA_EXPONENT = 0.1            # fastest: cost = period * (sum W / sum W now)^a, so width must buy speed
TARGET_MARGIN = 1.10           # target modes: the screen asks 10% above the target (model error)
MIN_DISTANCE = 0.3             # um: proposed candidates differ by at least this much (sum of |dW|)
MOVE = 1.3                     # later rounds: one tied group of the best confirmed sizing x or / this
STARTS = 8                     # descent starts: current widths, all minimum, all maximum, random
                               # (with 4 the wide optimum of a 2.4 um range was missed)
SWEEPS = 6
DRAW_M1, DRAW_M2 = 3, 2         # lclayout attempts per candidate (Metal1-only, then with Metal2; the
                                 # library tries 10): a candidate they cannot route is reported, not waited for
DRAW_FIRST = ((False, 2), (True, 1))   # the spec's placer first (smt): it drew 5 of the first 6 small
                                       # dff9n_1 candidates with these seeds, none of the wide ones


def contacted_min_width() -> float:
    """Narrowest device whose drain and source hold a contact: Cnt.a + 2 Cnt.c (Act.a alone is narrower)."""
    return tech.contacted_width()


class SizingError(ValueError):
    """Bad input to the sizing stage (cell, mode, widths, target)."""


@dataclass(frozen=True)
class Goal:
    cell: str
    mode: str = "fastest"
    corner: str | None = None          # the screen's corner; check_goal: the typical one
    k: int = 4
    min_w: float | None = None
    max_w: float = tech.ROW.finger_w_max     # the widest device drawn without folding
    target_mhz: float | None = None
    max_clk_ff: float | None = None
    rounds: int = 1

    @property
    def tag(self) -> str:
        t = f"_{self.target_mhz:g}MHz" if self.target_mhz else ""
        w = f"_w{self.max_w:g}" if abs(self.max_w - tech.ROW.finger_w_max) > 1e-9 else ""
        r = f"_r{self.rounds}" if self.rounds > 1 else ""
        c = f"_clk{self.max_clk_ff:g}" if self.max_clk_ff else ""     # runs with other limits keep apart
        return f"{self.mode}_{self.corner}{t}_k{self.k}{w}{r}{c}"


def hookup(cell: str):
    from resize_tspc.sim import measure
    sized = [c for c in measure.measured_cells() if c != library.REFERENCE]
    if cell not in sized:
        tspc = ", ".join(sized)
        raise SizingError(f"{cell}: not a TSPC cell with a bench (have: {tspc})")
    return measure.hookup(cell)


def check_goal(goal: Goal) -> Goal:
    if goal.cell not in library.cell_names():
        raise SizingError(f"unknown cell '{goal.cell}' (have: {', '.join(library.cell_names())})")
    hookup(goal.cell)
    if goal.mode not in MODES:
        raise SizingError(f"unknown mode '{goal.mode}' (have: {', '.join(MODES)})")
    corner = goal.corner or corners.typical().name
    corners.get(corner)                 # an unknown corner: one line naming those there are
    if corner not in corners.where("sizing"):
        raise SizingError(f"corner '{corner}': the sizing loop measures at {', '.join(corners.where('sizing'))} "
                          f"(sizing = true in spec/corners.toml)")
    lo = goal.min_w if goal.min_w is not None else contacted_min_width()
    if lo < contacted_min_width() - 1e-9:
        raise SizingError(f"minimum width {lo} um is below {contacted_min_width()} um (a contact in the "
                          f"diffusion: Cnt.a + 2 Cnt.c)")
    if goal.max_w < lo:
        raise SizingError(f"maximum width {goal.max_w} um is below the minimum width {lo} um")
    widest = netlist.MAX_FINGERS * tech.ROW.finger_w_max
    if goal.max_w > widest + 1e-9:      # every candidate must be drawable: fold into at most MAX_FINGERS
        raise SizingError(f"maximum width {goal.max_w:g} um is above {widest:g} um ({netlist.MAX_FINGERS} "
                          f"fingers of {tech.ROW.finger_w_max} um); a wider device is a cell of its own")
    if goal.mode != "fastest" and not goal.target_mhz:
        raise SizingError(f"mode '{goal.mode}' needs --target-mhz")
    if goal.target_mhz is not None and goal.target_mhz <= 0:
        raise SizingError(f"target frequency {goal.target_mhz} MHz is not positive")
    if goal.k < 1:
        raise SizingError(f"K = {goal.k}: at least one candidate")
    if goal.rounds < 1:
        raise SizingError(f"{goal.rounds} rounds: at least one")
    return Goal(goal.cell, goal.mode, corner, goal.k, lo, goal.max_w, goal.target_mhz, goal.max_clk_ff,
                goal.rounds)


def grid(goal: Goal) -> list[float]:
    n = int(math.floor((goal.max_w - goal.min_w) / STEP + 1e-9))
    values = [tech.snap(goal.min_w + i * STEP) for i in range(n + 1)]
    if values[-1] < goal.max_w - 1e-9:
        values.append(tech.snap(goal.max_w))
    return values


# ------------------------------------------------------------------- screen ---

def tied_groups(cell: netlist.Cell) -> list[list[int]]:
    """Devices that get one width: a series stack (same type, joined by an internal node that
    only their channels touch). lclayout shares the diffusion of such a node and puts a width
    step between two gates closer than Gat.d (kit DRC, measured on the first sized candidates)."""
    parent = list(range(len(cell.devices)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for net in cell.nets() - {"VDD", "VSS"} - set(cell.pins):
        gates = [m for m in cell.devices if m.gate == net]
        chans = [i for i, m in enumerate(cell.devices) if net in (m.drain, m.source)]
        if not gates and len(chans) == 2 and cell.devices[chans[0]].model == cell.devices[chans[1]].model:
            parent[find(chans[0])] = find(chans[1])
    groups: dict[int, list[int]] = {}
    for i in range(len(cell.devices)):
        groups.setdefault(find(i), []).append(i)
    return sorted(groups.values())


@dataclass
class Scored:
    widths: tuple[float, ...]
    cost: float
    pred: elmore.Prediction


class Screen:
    def __init__(self, goal: Goal, model: elmore.Model, current: list[float], scale: float = 1.0):
        self.goal, self.model, self.current = goal, model, current
        self.scale = scale          # measured / predicted fmax of the current widths (target modes)
        self.seen: dict[tuple, Scored] = {}
        self.sum0 = sum(current)
        self.groups = tied_groups(model.cell)

    def fmax_mhz(self, p: elmore.Prediction) -> float:
        return p.fmax_mhz * self.scale

    def cost(self, p: elmore.Prediction) -> float:
        if not p.works or p.fmax_hz <= 0:
            return math.inf
        penalty = 0.0
        if self.goal.max_clk_ff and p.clk_load_f * 1e15 > self.goal.max_clk_ff:
            penalty += 1e3 * (p.clk_load_f * 1e15 / self.goal.max_clk_ff - 1)
        if self.goal.mode == "fastest":
            return (1.0 / p.fmax_hz) * 1e12 * (p.sum_w / self.sum0) ** AREA_EXPONENT + penalty
        short = self.goal.target_mhz * TARGET_MARGIN / self.fmax_mhz(p)
        if short > 1:                   # infeasible: ranked after every feasible sizing
            penalty += 1e3 * short
        base = p.sum_w if self.goal.mode == "smallest" else p.energy_j * 1e15
        return base + penalty

    def score(self, widths) -> Scored:
        key = tuple(widths)
        if key not in self.seen:
            try:
                pred = self.model.evaluate(list(key))
                self.seen[key] = Scored(key, self.cost(pred), pred)
            except elmore.ModelError:
                self.seen[key] = Scored(key, math.inf, None)
        return self.seen[key]

    def descend(self, start: list[float], values: list[float]) -> Scored:
        best = self.score(start)
        for _ in range(SWEEPS):
            improved = False
            for group in self.groups:
                for v in values:
                    trial = list(best.widths)
                    for i in group:
                        trial[i] = v
                    s = self.score(trial)
                    if s.cost < best.cost - 1e-12:
                        best, improved = s, True
            if not improved:
                break
        return best

    def neighbours(self, widths, exclude: set[tuple]) -> list[Scored]:
        """Later rounds: the sizings one tied group away (its width times or over MOVE, on
        the grid), best model cost first, without those already confirmed."""
        values = grid(self.goal)
        out = {}
        for group in self.groups:
            for factor in (MOVE, 1 / MOVE):
                w = min(values, key=lambda v: abs(v - widths[group[0]] * factor))
                trial = list(widths)
                for i in group:
                    trial[i] = w
                if tuple(trial) not in exclude:
                    out[tuple(trial)] = self.score(trial)
        return sorted((s for s in out.values() if math.isfinite(s.cost)), key=lambda s: s.cost)[:self.goal.k]

    def run(self, exclude: set[tuple] = frozenset()) -> list[Scored]:
        """The K best distinct sizings of the model, without those in exclude (already confirmed)."""
        values = grid(self.goal)
        rng = random.Random(1)
        snap = lambda w: min(values, key=lambda v: abs(v - w))
        starts = [[snap(w) for w in self.current], [values[0]] * len(self.current), [values[-1]] * len(self.current)]
        starts += [[rng.choice(values) for _ in self.current] for _ in range(STARTS - 3)]
        for s in starts:          # a tied group starts at the width of its first device
            for group in self.groups:
                for i in group:
                    s[i] = s[group[0]]
        for s in starts:
            self.descend(s, values)
        ranked = sorted((s for s in self.seen.values() if math.isfinite(s.cost) and s.widths not in exclude),
                        key=lambda s: s.cost)
        picked: list[Scored] = []
        for s in ranked:
            if all(sum(abs(a - b) for a, b in zip(s.widths, p.widths)) >= MIN_DISTANCE for p in picked):
                picked.append(s)
            if len(picked) == self.goal.k:
                break
        return picked


# ------------------------------------------------------------------ confirm ---

def sized_cell(cell: netlist.Cell, widths) -> netlist.Cell:
    devices = [netlist.Mos(m.name, m.drain, m.gate, m.source, m.bulk, m.model, w, m.l)
               for m, w in zip(cell.devices, widths)]
    return netlist.Cell(cell.name, list(cell.pins), devices)


def measure_netlist(cell: str, pex_netlist: Path, run_dir: Path, names: list[str] | None = None,
                    known: dict | None = None) -> dict:
    """ngspice on an extracted netlist: max clock rate at each corner (default the sizing corners
    of the table, the faster first: the slower one's bisection starts below it), and at the first
    corner clk-to-out, energy, CLK pin. `known`: those figures of the first corner as the same
    benches already gave them (measure_stage_figures), not simulated again."""
    from resize_tspc.sim import measure
    hook = measure.hookup(cell)
    names = names or corners.where("sizing")
    out: dict = {"fmax_mhz": {}}
    first = None
    for corner in names:
        mhz = known["fmax_mhz"] if known and corner == names[0] else \
            max_clock_mhz(cell, pex_netlist, corner, run_dir / f"fmax_{corner}", faster=first)
        out["fmax_mhz"][corner] = round(mhz, 1)
        first = first or out["fmax_mhz"][corner]
    corner = corners.get(names[0])
    mode = "data" if hook.data else "toggle"
    delays = known["delays"] if known else \
        measure.delays(measure.simulate(cell, pex_netlist, corner.name, mode, corner.delay_mhz, run_dir / "delay"))
    out["delay_ps"] = {k: round(v, 1) for k, v in delays.items()}
    if known:
        energy_fj, clk_cap_ff = known["energy_fj"], known["clk_cap_ff"]
    else:
        power_mode = "toggle" if hook.toggle else "data"
        w = measure.simulate(cell, pex_netlist, corner.name, power_mode, corner.energy_mhz, run_dir / "energy")
        energy_fj, clk_cap_ff = measure.energy_per_cycle(w), measure.clock_pin_cap(w)
    out["energy_fj"] = round(energy_fj, 2)
    out["clk_cap_ff"] = round(clk_cap_ff, 3)
    if known:
        out["from_measure_stage"] = names[0]
    return out


def measure_stage_figures(cell: str, corner: str) -> dict | None:
    """The figures measure_netlist asks of `corner` as the measure stage gave them for the
    library's own extracted cell: the same fmax bisection on the toggle bench, the same delay
    bench (its first slew, the inverter load) and the same energy bench. None unless
    build/sim/measure.json holds the cell there and is of today's inputs and code, or when
    the cell has no toggle bench (a latch's fmax bench is the loop's own, on its data bench)."""
    from resize_tspc.common import provenance
    from resize_tspc.sim import measure
    path = paths.BUILD / "sim" / "measure.json"
    if not measure.hookup(cell).toggle or not path.is_file() or provenance.stale(path):
        return None
    entry = json.loads(path.read_text()).get(f"{cell}_{corner}")
    if not entry or entry.get("fmax_mhz") is None:
        return None
    return {"fmax_mhz": entry["fmax_mhz"], "delays": entry["delays"][measure.HEADLINE_DELAY],
            "energy_fj": entry["energy_fj"], "clk_cap_ff": entry["clk_cap_ff"]}


FULL = (200.0, 20000.0, 9)      # MHz range and bisection steps of measure.fmax: 0.9% resolution
NARROW = (0.3, 1.0, 7)          # slower corner: fraction of the faster corner's fmax, 7 steps: 0.9% too


def max_clock_mhz(cell: str, pex_netlist: Path, corner: str, run_dir: Path, faster: float | None = None) -> float:
    """measure.fmax on the toggle bench; a latch without one (dff9_1) on the data bench,
    with the same pass criterion (one output edge per clock edge, full swing).
    `faster`: the fmax of a faster corner of the same netlist; the bisection then starts from
    a bracket below it with the same resolution (fewer runs), and falls back to the full
    range when the answer is not strictly inside that bracket."""
    from resize_tspc.sim import measure
    hook = measure.hookup(cell)

    def bisect(lo, hi, steps):
        return measure.fmax(cell, pex_netlist, corner, run_dir, lo=lo, hi=hi, steps=steps,
                            mode="toggle" if hook.toggle else "data")
    if faster and math.isfinite(faster):
        lo, hi = NARROW[0] * faster, NARROW[1] * faster
        found = bisect(lo, hi, NARROW[2])
        if math.isfinite(found) and found < hi * (hi / lo) ** (-1 / 2 ** NARROW[2]) * 0.999:
            return found
    return bisect(*FULL)


def confirm(job: tuple) -> dict:
    """Draw, check, extract and simulate one candidate in its own folder."""
    from resize_tspc.layout import draw
    # fewer lclayout attempts than the library: Metal1-only first, then Metal2 (this process only)
    draw.ATTEMPTS = tuple([a for a in draw.ATTEMPTS if not a[0]][:DRAW_M1]
                          + [a for a in draw.ATTEMPTS if a[0]][:DRAW_M2])
    draw.FIRST_SEEDS = DRAW_FIRST
    label, cell_name, widths, work = job
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    cells_dir = work / "cells"
    (cells_dir / cell_name).mkdir(parents=True)
    base = library.schematic(cell_name)
    cell = sized_cell(base, widths)
    (cells_dir / cell_name / f"{cell_name}.sp").write_text(netlist.to_cdl(cell))
    spec = paths.CELLS_DIR / cell_name / "spec.toml"
    if spec.is_file():
        shutil.copyfile(spec, cells_dir / cell_name / "spec.toml")
    result = {"label": label, "widths": list(widths), "ok": False, "seconds": {}}
    step = "draw"
    try:
        t = time.monotonic()
        drawn = draw.draw_shapes(cell_name, cells_dir, known_attempt=False)
        gds = draw.save_cell(drawn, work)
        result["area_um2"] = round(drawn.width * tech.ROW.height, 2)
        result["width_um"] = round(drawn.width, 2)
        result["draw_method"] = drawn.method
        result["seconds"]["draw"] = round(time.monotonic() - t, 1)
        step = "drc"
        t = time.monotonic()
        drc = checks.run_drc(gds, cell_name, work / "drc")
        result["seconds"]["drc"] = round(time.monotonic() - t, 1)
        result["drc_errors"] = drc.errors
        if drc.errors:
            raise errors.StageError(f"kit DRC: {drc.errors} errors {drc.by_rule}")
        step = "lvs"
        t = time.monotonic()
        cdl = work / f"{cell_name}.cdl"
        cdl.write_text(netlist.to_cdl(cell))
        lvs = signoff.lvs_cell(cell_name, gds, cdl, work / "lvs")
        result["seconds"]["lvs"] = round(time.monotonic() - t, 1)
        result["lvs"] = lvs.status
        if not lvs.clean:
            raise errors.StageError(f"kit LVS: {lvs.status}: {lvs.summary(2)}")
        step = "pex"
        t = time.monotonic()
        ext = pex.extract(cell_name, gds, cdl, work / f"{cell_name}.pex.spice", pins=cell.pins)
        result["seconds"]["pex"] = round(time.monotonic() - t, 1)
        step = "sim"
        t = time.monotonic()
        result.update(measure_netlist(cell_name, ext.path, work / "sim"))
        result["seconds"]["sim"] = round(time.monotonic() - t, 1)
        if not all(math.isfinite(v) for v in result["fmax_mhz"].values()):
            raise errors.StageError("does not work at 200 MHz on the fmax bench")
        result["ok"] = True
    except Exception as err:     # a failed candidate is a result, reported with its cause
        if isinstance(err, (checks.CheckError, pex.PexError)) and not isinstance(err, pex.OpenNetlist):
            raise                # a check that could not run judges no candidate: the loop stops
        cause = (str(err).splitlines() or [""])[0]
        # the report keeps one short line; a cut is marked, the whole cause stays in the work folder
        (work / "failed.txt").write_text(f"{step}: {type(err).__name__}: {err}\n")
        result["failed"] = f"{step}: {type(err).__name__}: {cause[:300]}{' ...' if len(cause) > 300 else ''}"
    return result


def _measured_once(cell_name: str, pex_netlist: Path, run_dir: Path) -> dict:
    """measure_netlist, kept under build/sizing/measured/ by a hash of everything it depends on
    (the extracted netlist, the bench template, the measuring code, the kit's models): the
    unsized cell and dfrbp_1 are the same in every loop run of one build, so they are measured
    once per build and again whenever any of these change. At the first sizing corner the
    measure stage has run the same benches on the same netlists (the daily run and CI measure
    before they size): its figures are taken when they are of today's inputs."""
    import hashlib
    from resize_tspc.sim import measure
    h = hashlib.sha256()
    # the netlist without its comment lines (kpex writes the date there)
    h.update("\n".join(l for l in pex_netlist.read_text().splitlines() if not l.startswith("*")).encode())
    for path in (spice.SIM_DIR / "measure.sp", Path(measure.__file__), Path(spice.__file__), corners.TABLE,
                 Path(__file__), tech.kit_path("libs.tech", "ngspice", "models", "cornerMOSlv.lib")):
        h.update(path.read_bytes())
    cache = SIZING_DIR / "measured" / f"{cell_name}_{h.hexdigest()[:16]}.json"
    if cache.is_file():
        return dict(json.loads(cache.read_text()), cached=True)
    known = measure_stage_figures(cell_name, corners.where("sizing")[0]) \
        if pex_netlist == paths.PEX_DIR / f"{cell_name}.pex.spice" else None
    result = measure_netlist(cell_name, pex_netlist, run_dir, known=known)
    files.write_json(cache, result)
    return result


def baseline(cell_name: str, run_dir: Path) -> dict:
    """The current widths as the library's flow built them (build/pex)."""
    pex_netlist = library.need(paths.PEX_DIR / f"{cell_name}.pex.spice", "pex")
    return _measured_once(cell_name, pex_netlist, run_dir)


def _reference(run_dir: Path) -> dict:
    ref = library.need(paths.PEX_DIR / f"{library.REFERENCE}.pex.spice", "pex")
    return _measured_once(library.REFERENCE, ref, run_dir)


def loop_inputs(cell: str) -> list[Path]:
    """What a loop run's result is made from: the cell's and the reference's extracted netlists
    (its unsized baseline and its yardstick) and the benches. Not the schematic: --write
    rewrites it from this very result."""
    return [paths.PEX_DIR / f"{cell}.pex.spice", paths.PEX_DIR / f"{library.REFERENCE}.pex.spice",
            *library.bench_sources()]


def _draw_json_area(cell: str) -> float | None:
    path = paths.GDS_DIR / "draw.json"
    if not path.is_file():
        return None
    info = files.read_result(path, "cells")["cells"].get(cell)
    return round(info["width"] * info["height"], 2) if info else None


def spearman(a: list[float], b: list[float]) -> float | None:
    """Rank correlation (average ranks for ties)."""
    if len(a) < 3:
        return None

    def ranks(x):
        order = sorted(range(len(x)), key=lambda i: x[i])
        r = [0.0] * len(x)
        i = 0
        while i < len(x):
            j = i
            while j + 1 < len(x) and x[order[j + 1]] == x[order[i]]:
                j += 1
            for k in range(i, j + 1):
                r[order[k]] = (i + j) / 2
            i = j + 1
        return r
    ra, rb = ranks(a), ranks(b)
    ma, mb = sum(ra) / len(ra), sum(rb) / len(rb)
    cov = sum((x - ma) * (y - mb) for x, y in zip(ra, rb))
    va = sum((x - ma) ** 2 for x in ra) ** 0.5
    vb = sum((y - mb) ** 2 for y in rb) ** 0.5
    return cov / (va * vb) if va and vb else None


def _transitions(pred: elmore.Prediction) -> dict[str, float]:
    """Predicted settling time of each state transition (ps), slowest of equal names."""
    out: dict[str, float] = {}
    for t in pred.transitions:
        out[t.name] = max(out.get(t.name, 0.0), round(t.settle_s * 1e12, 1))
    return out


def _better(goal: Goal, r: dict, than: dict | None) -> bool:
    """Is confirmed result r better than `than` for the goal (measured figures only)?"""
    if than is None:
        return True
    f, g = r["fmax_mhz"][goal.corner], than["fmax_mhz"][goal.corner]
    if goal.max_clk_ff:          # a stated clock-load limit holds on the measured CLK pin
        within_r, within_t = r["clk_cap_ff"] <= goal.max_clk_ff, than["clk_cap_ff"] <= goal.max_clk_ff
        if within_r != within_t:
            return within_r
    if goal.mode == "fastest":
        return f > g
    meets_r, meets_t = f >= goal.target_mhz, g >= goal.target_mhz
    if meets_r != meets_t:
        return meets_r
    if not meets_r:
        return f > g
    if goal.mode == "smallest":      # the drawn area, then the sum of widths (cells of equal sites)
        return ((r.get("area_um2") or math.inf), r.get("sum_w", math.inf)) < \
            ((than.get("area_um2") or math.inf), than.get("sum_w", math.inf))
    return (r.get("energy_fj") or math.inf) < (than.get("energy_fj") or math.inf)


def run(goal: Goal, write: bool = False, jobs: int | None = None) -> dict:
    goal = check_goal(goal)
    for path in loop_inputs(goal.cell)[:2]:
        library.need(path, "pex")
    hook = hookup(goal.cell)
    cell = library.schematic(goal.cell)
    current = [m.w for m in cell.devices]
    times: dict[str, float] = {}
    jobs = jobs or library.sim_jobs()          # RTSPC_JOBS, else one candidate per core
    out_dir = SIZING_DIR / goal.cell / goal.tag
    out_dir.mkdir(parents=True, exist_ok=True)

    # the unsized cell and the kit reference are measured in this run, beside the screen
    t0 = time.monotonic()
    pool = procs.process_pool(jobs)
    try:
        # the unsized cell first only when the screen needs it (calibration); the kit reference last
        base_future = pool.submit(baseline, goal.cell, out_dir / "unsized") if goal.mode != "fastest" else None

        t = time.monotonic()
        model = elmore.for_cell(cell, goal.corner, hook, paths.PEX_DIR / f"{goal.cell}.pex.spice")
        pred_now = model.evaluate(current)
        scale = 1.0
        if goal.mode != "fastest":       # absolute frequency: calibrate the model on the unsized cell
            base = base_future.result()
            scale = base["fmax_mhz"][goal.corner] / pred_now.fmax_mhz
        screen = Screen(goal, model, current, scale)
        proposals = screen.run()
        scales = [round(scale, 4)]
        times["screen"] = round(time.monotonic() - t, 1)
        print(f"[size] {goal.cell} {goal.tag}: screen evaluated {len(screen.seen)} sizings in "
                  f"{times['screen']} s, proposes {len(proposals)}", flush=True)
        if not proposals:
            raise errors.StageError(f"{goal.cell}: the screen found no working sizing in {goal.min_w}..{goal.max_w} um")

        t = time.monotonic()
        results = []
        ref_future = None
        screen_rounds = {1}
        for rnd in range(1, goal.rounds + 1):
            confirmed = {tuple(r["widths"]) for r in results}
            recalibrated = rnd > 1 and goal.mode != "fastest" and recalibrate(results, goal.corner)
            if recalibrated:
                # target modes: the model's error moves with the widths (on the first dff9n_1 run,
                # measured/predicted 0.56-0.73 at minimum widths against 0.85 on the unsized cell),
                # so screen again with the scale of this run's confirmed candidates
                scale = recalibrated
                screen = Screen(goal, model, current, scale)
                proposals = screen.run(exclude=confirmed)
                scales.append(round(scale, 4))
                screen_rounds.add(rnd)
                print(f"[size] {goal.cell} round {rnd}: model recalibrated on {sum(r['ok'] for r in results)} "
                      f"confirmed candidates (scale {scale:.3f}), screen proposes {len(proposals)}", flush=True)
            elif rnd > 1:             # around the best sizing known (confirmed, or the cell as it is),
                # the model choosing the moves
                now = dict(base_future.result(), widths=current, ok=True, label="unsized",
                           area_um2=_draw_json_area(goal.cell), sum_w=round(sum(current), 3))
                best_so_far = _best_of(goal, results + [now])
                if best_so_far is None:
                    print(f"[size] {goal.cell}: round {rnd}: nothing confirmed to move from; stopping", flush=True)
                    break
                proposals = screen.neighbours(best_so_far["widths"], confirmed)
                print(f"[size] {goal.cell} round {rnd}: {len(proposals)} moves from {best_so_far['label']}", flush=True)
            futures = {}
            for i, s in enumerate(proposals):
                label = f"c{i + 1:02d}" if rnd == 1 else f"r{rnd}c{i + 1:02d}"
                futures[pool.submit(confirm, (label, goal.cell, s.widths, str(out_dir / label)))] = (i, s)
            if base_future is None:
                base_future = pool.submit(baseline, goal.cell, out_dir / "unsized")
            if ref_future is None:
                ref_future = pool.submit(_reference, out_dir / "reference")
            done = [None] * len(proposals)
            for fut in as_completed(futures):
                i, s = futures[fut]
                r = fut.result()
                r.update(rank=i + 1, round=rnd, predicted_mhz=round(screen.fmax_mhz(s.pred), 1),
                         predicted_raw_mhz=round(s.pred.fmax_mhz, 1),
                         cost=round(s.cost, 4), predicted_energy_fj=round(s.pred.energy_j * 1e15, 2),
                         predicted_clk_ff=round(s.pred.clk_load_f * 1e15, 3),
                         predicted_in_ff=round(s.pred.in_load_f * 1e15, 3), sum_w=round(s.pred.sum_w, 3),
                         predicted_transitions_ps=_transitions(s.pred))
                done[i] = r
                if r["ok"]:
                    print(f"[size] {goal.cell} {r['label']} (screen rank {i + 1}): fmax {r['fmax_mhz']} MHz, "
                          f"area {r['area_um2']} um2, predicted {r['predicted_mhz']} MHz "
                          f"({sum(r['seconds'].values()):.0f} s)", flush=True)
                else:
                    print(f"[size] {goal.cell} {r['label']} (screen rank {i + 1}): FAILED {r['failed']}", flush=True)
            results += done
        times["candidates"] = round(time.monotonic() - t, 1)
        base = base_future.result()
        ref = ref_future.result()
        times["rest"] = round(time.monotonic() - t0 - times["screen"] - times["candidates"], 1)
    finally:
        pool.shutdown(cancel_futures=True)
    times["loop"] = round(time.monotonic() - t0, 1)

    base.update(widths=current, sum_w=round(sum(current), 3), area_um2=_draw_json_area(goal.cell),
                predicted_mhz=round(screen.fmax_mhz(pred_now), 1),
                predicted_clk_ff=round(pred_now.clk_load_f * 1e15, 3), predicted_in_ff=round(pred_now.in_load_f * 1e15, 3),
                predicted_transitions_ps=_transitions(pred_now))
    ok = [r for r in results if r["ok"]]
    best = _best_of(goal, results)
    pairs = [(r["predicted_mhz"], r["fmax_mhz"][goal.corner]) for r in ok]
    rho = spearman([p for p, _ in pairs], [m for _, m in pairs]) if pairs else None
    # the screen's ranking: each screen's top choice against the best of what that screen proposed
    # (round 1, and each recalibrated round; the move rounds are not ranked by a screen)
    tops = {rnd: top_choice(goal, [r for r in results if r["round"] == rnd]) for rnd in sorted(screen_rounds)}
    summary = {"goal": goal.__dict__, "devices": [m.name for m in cell.devices], "baseline": base,
               "reference": ref, "candidates": results, "best": best and best["label"],
               "top_choice": {str(rnd): t for rnd, t in tops.items() if t},
               "rank_correlation": rho, "scale": scales[0], "round_scales": scales, "times_s": times, "cores": jobs, "cpus": library.cores(),
               "written": False, "load_average": round(os.getloadavg()[0], 1)}
    if write:
        if best is None:
            raise errors.StageError(f"{goal.cell}: no candidate was confirmed; nothing written")
        if not _better(goal, best, base):
            print(f"[size] {goal.cell}: the best confirmed candidate does not beat the current widths; "
                  f"nothing written", flush=True)
        else:
            write_widths(goal.cell, best["widths"])
            summary["written"] = True
            print(f"[size] {goal.cell}: wrote {best['label']} widths to cells/{goal.cell}/{goal.cell}.sp "
                  f"(review it; then run cells drc lvs pex sim)", flush=True)
    files.write_json(out_dir / "result.json", summary, made_from=loop_inputs(goal.cell))
    return summary


def recalibrate(results: list[dict], corner: str) -> float | None:
    """Measured / raw predicted max clock rate, the median over the confirmed candidates."""
    ratios = [r["fmax_mhz"][corner] / r["predicted_raw_mhz"] for r in results
              if r["ok"] and r.get("predicted_raw_mhz")]
    return statistics.median(ratios) if ratios else None


def top_choice(goal: Goal, proposed: list[dict]) -> dict | None:
    """How the screen's top choice fared among the candidates of the same screen.

    The top choice is the best-ranked candidate that was drawn and confirmed (higher ranks
    that failed are listed). The gap is measured on the goal's own figure: fastest, the
    max clock rate below the best one's; smallest or energy, the area or energy above the
    best one's when both meet the target, the max clock rate when neither does. A top
    choice that misses the target (or the clock-load limit) while another candidate meets it
    has no gap: it is a miss.
    """
    ranked = sorted(proposed, key=lambda r: r["rank"])
    top = next((r for r in ranked if r["ok"]), None)
    best = _best_of(goal, proposed)
    if top is None:
        return None
    out = {"label": top["label"], "best": best["label"], "failed_above": [r["label"] for r in ranked
                                                                    if r["rank"] < top["rank"]]}
    if goal.max_clk_ff and top["clk_cap_ff"] > goal.max_clk_ff >= best["clk_cap_ff"]:
        return dict(out, on="clock-load limit", gap_pct=None)
    f_top, f_best = top["fmax_mhz"][goal.corner], best["fmax_mhz"][goal.corner]
    if goal.mode == "fastest" or (f_top < goal.target_mhz and f_best < goal.target_mhz):
        return dict(out, on="fmax", gap_pct=round(100 * (1 - f_top / f_best), 1))
    if f_top < goal.target_mhz:
        return dict(out, on="target", gap_pct=None)
    key = "area_um2" if goal.mode == "smallest" else "energy_fj"
    return dict(out, on="area" if goal.mode == "smallest" else "energy",
                gap_pct=round(100 * (top[key] / best[key] - 1), 1))


def _best_of(goal: Goal, results: list[dict]) -> dict | None:
    best = None
    for r in results:
        if r["ok"] and _better(goal, r, best):
            best = r
    return best


_W = re.compile(r"(\bW=)([0-9.eE+-]+[a-zA-Z]*)", re.IGNORECASE)


def write_widths(cell_name: str, widths: list[float], path: Path | None = None) -> Path:
    """Rewrite the W= of every device line of the schematic, comments and order kept."""
    path = path or paths.CELLS_DIR / cell_name / f"{cell_name}.sp"
    cell = netlist.parse(path)
    by_name = {m.name: w for m, w in zip(cell.devices, widths)}
    lines = []
    for raw in path.read_text().splitlines():
        words = raw.split()
        if words and words[0] in by_name and not raw.lstrip().startswith("*"):
            raw = _W.sub(lambda m: f"{m.group(1)}{by_name[words[0]]:.2f}", raw, count=1)
        lines.append(raw)
    files.write_text(path, "\n".join(lines) + "\n")
    if [m.w for m in netlist.parse(path).devices] != [round(w, 2) for w in widths]:
        raise errors.StageError(f"{cell_name}: widths written back do not read back")
    return path
