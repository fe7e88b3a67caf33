"""Liberty characterisation of every cell from its extracted netlist (ngspice).

Own code, not lctime or CharLib (README, "Library views"): our latches are dynamic
TSPC stages whose nodes float for half of each clock cycle, so every measurement needs
a clock that has run (power-up, capture edges) and a bounded clock period; their
outputs only settle while the clock is high. The benches below give each table point
its own copy of the cell in one transient (charz.run).

Conventions as in the kit's Liberty: delays 50% to 50%, transitions 20% to 80%,
ns / pF / pJ / pW, index values read from the kit's own Liberty of the same corner.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from resize_tspc.common import corners, tech
from resize_tspc.kinds import spec as cellspec
from resize_tspc.sim import spice
from resize_tspc.views import charz
from resize_tspc.views.charz import Probe, pwl, ramp

PUSH_OUT = 1.10       # constraint criterion: clk-to-output at most 10% above its unconstrained value
RESOLUTION = 2e-12    # constraint and pulse-width bisections stop here
# the constraint tables use three of the kit's four CONSTRAINT_4x4 slews (first, second,
# last): each point is a bisection of about ten ngspice runs
CONSTRAINT_POINTS = (0, 1, 3)
HOLD_PROBE_LOAD = 5e-15   # output load of the constraint, pulse-width and holding benches


def settle(corner: str) -> float:
    """s after the slowest input ramp for the slowest output edge (0.3 pF) to settle."""
    return corners.get(corner).settle_ns / 1e9


class CharError(RuntimeError):
    """A cell that cannot be characterised as described (bench failed or cell misbehaves)."""


# ---------------------------------------------------------------- kit indexes --------

def kit_templates(corner: str) -> dict[str, list[list[float]]]:
    """The kit Liberty's lu_table_template / power_lut_template indexes, by template name."""
    text = tech.kit_path(*corners.KIT_LIBERTY_DIR, corners.get(corner).kit_liberty).read_text()
    out = {}
    for m in re.finditer(r"(?:lu_table_template|power_lut_template)\s*\((\w+)\)\s*\{(.*?)\}", text, re.S):
        out[m.group(1)] = [[float(x) for x in idx.split(",")]
                           for idx in re.findall(r'index_\d\s*\("([^"]*)"\)', m.group(2))]
    return out


def indexes(corner: str) -> tuple[list[float], list[float], list[float]]:
    """(slews ns, loads pF, constraint slews ns) of the kit's 7x7 delay and 4x4 constraint tables."""
    t = kit_templates(corner)
    if "TIMING_DELAY_7x7ds1" not in t or "CONSTRAINT_4x4" not in t:
        raise CharError(f"kit Liberty {corners.get(corner).kit_liberty} lacks the 7x7 delay or 4x4 constraint template")
    return t["TIMING_DELAY_7x7ds1"][0], t["TIMING_DELAY_7x7ds1"][1], t["CONSTRAINT_4x4"][0]


# ---------------------------------------------------------------- cell description ---

CellSpec = cellspec.CellSpec      # name, kind, pins, function, inputs, output, state_is_output


def cell_spec(cells_dir: Path, name: str) -> CellSpec:
    return cellspec.get(name, cells_dir)


def comb_expr(spec: CellSpec) -> str:
    """The right-hand side of 'Y = ...' in Liberty syntax (!, &, |)."""
    m = re.fullmatch(r"\s*(\w+)\s*=\s*(.+?)\s*", spec.function)
    if not m or m.group(1) != spec.output:
        raise CharError(f"{spec.name}: function '{spec.function}' is not '<output> = <expression>'")
    return m.group(2)


def evaluate(expr: str, values: dict[str, int]) -> int:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {"__builtins__": {}}, dict(values))))


def sensitising(spec: CellSpec, pin: str) -> tuple[dict[str, int], str]:
    """Side-input values that let `pin` switch the output, and the timing sense."""
    expr = comb_expr(spec)
    others = [p for p in spec.inputs if p != pin]
    for vals in itertools.product((1, 0), repeat=len(others)):
        side = dict(zip(others, vals))
        lo, hi = evaluate(expr, {**side, pin: 0}), evaluate(expr, {**side, pin: 1})
        if lo != hi:
            return side, "positive_unate" if hi > lo else "negative_unate"
    raise CharError(f"{spec.name}: output does not depend on {pin}")


# ---------------------------------------------------------------- helpers -------------

def _settled(t, v, at, level, vdd) -> bool:
    return abs(float(np.interp(at, t, v)) - level) < 0.1 * vdd


def _static_current(res: charz.Result, k: int, stop: float, span: float = 0.5e-9) -> float:
    """Mean supply current over [stop - span, stop] (time-weighted: steps vary)."""
    return charz.integral(res.t[k], res.i_vdd[k], stop - span, stop) / span


def _energy(res: charz.Result, k: int, start: float, stop: float, vdd: float) -> float:
    """J drawn from the cell's supply in [start, stop], less the static current of the
    quiet time just before the window (leakage is reported on its own)."""
    e = charz.integral(res.t[k], res.i_vdd[k], start, stop) * vdd
    return e - _static_current(res, k, start) * vdd * (stop - start)


def _charge(res: charz.Result, k: int, pin: str, start: float, stop: float) -> float:
    return charz.integral(res.t[k], res.i_in[(k, pin)], start, stop)


# ---------------------------------------------------------------- combinational ------

def comb_arc(spec: CellSpec, pin: str, netlist: Path, corner: str, run_dir: Path,
             slews: list[float] | None = None, loads: list[float] | None = None) -> dict:
    """7x7 delay, transition and internal energy tables of pin -> output, and pin charge
    (at the kit's indexes, or at the given slews x loads: the off-grid check)."""
    kit_slews, kit_loads, _ = indexes(corner)
    slews, loads = slews or kit_slews, loads or kit_loads
    vdd = corners.get(corner).vdd
    side, sense = sensitising(spec, pin)
    hold = ramp(kit_slews[-1] * 1e-9) + settle(corner)
    t1, t2 = hold, 2 * hold
    probes = []
    for s, c in itertools.product(slews, loads):
        r = ramp(s * 1e-9)
        src = {pin: pwl([(0, 0), (t1, 0), (t1 + r, vdd), (t2, vdd), (t2 + r, 0)])}
        src.update({p: "VHI" if v else "0" for p, v in side.items()})
        probes.append(Probe(src, spec.output, c * 1e-12, (s, c)))
    res = charz.run(spec.name, netlist, corner, probes, run_dir, 3 * hold, name=f"arc_{pin}")
    tab = {k: np.zeros((len(slews), len(loads))) for k in ("cell_rise", "cell_fall", "rise_transition",
                                                           "fall_transition", "rise_power", "fall_power")}
    charges = {"rise": [], "fall": []}
    for k, p in enumerate(probes):
        t = res.t[k]
        i, j = divmod(k, len(loads))
        y, a = res.v[(k, spec.output)], res.v[(k, pin)]
        for (start, stop, in_dir) in ((t1, t2, 1), (t2, 3 * hold, -1)):
            out_dir = in_dir if sense == "positive_unate" else -in_dir
            t_in = charz.first_crossing(t, a, vdd / 2, start, stop, in_dir)
            e = charz.edge(t, y, vdd, start, stop, out_dir)
            final = vdd if out_dir > 0 else 0.0
            if t_in is None or e is None or not _settled(t, y, stop - 0.1e-9, final, vdd):
                raise CharError(f"{spec.name} {corner}: {pin}->{spec.output} at slew {p.tag[0]} ns, "
                                f"load {p.tag[1]} pF did not settle within {hold * 1e9:.0f} ns")
            word = "rise" if out_dir > 0 else "fall"
            tab[f"cell_{word}"][i, j] = (e[0] - t_in) * 1e9
            tab[f"{word}_transition"][i, j] = e[1] * 1e9
            energy = _energy(res, k, start - 0.05e-9, stop - 0.05e-9, vdd)
            if out_dir > 0:       # the load's C V^2 is switching power, not the cell's
                energy -= p.load * vdd ** 2
            tab[f"{word}_power"][i, j] = energy * 1e12
            charges["rise" if in_dir > 0 else "fall"].append(
                abs(_charge(res, k, pin, start - 0.05e-9, stop - 0.05e-9)) / vdd)
    return {"related": pin, "sense": sense, "side": side, "slews": slews, "loads": loads,
            "tables": {k: v.tolist() for k, v in tab.items()},
            "cap_rise": float(np.mean(charges["rise"])) * 1e12, "cap_fall": float(np.mean(charges["fall"])) * 1e12,
            "cap_range": [float(min(charges["rise"] + charges["fall"])) * 1e12,
                          float(max(charges["rise"] + charges["fall"])) * 1e12]}


def comb_leakage(spec: CellSpec, netlist: Path, corner: str, run_dir: Path) -> list[tuple[str, float]]:
    """pW from the supply in every input state, averaged over the last 0.1 us of 1 us
    (stacked internal nodes take hundreds of ns to reach their leakage level)."""
    pins = spec.inputs
    probes = []
    for vals in itertools.product((0, 1), repeat=len(pins)):
        probes.append(Probe({p: "VHI" if v else "0" for p, v in zip(pins, vals)}, spec.output, 0.0, vals))
    res = charz.run(spec.name, netlist, corner, probes, run_dir, 1e-6, 2e-9, name="leak")
    vdd = corners.get(corner).vdd
    out = []
    for k, p in enumerate(probes):
        when = "&".join(f"{'' if v else '!'}{pin}" for pin, v in zip(pins, p.tag))
        out.append((when, _static_current(res, k, 1e-6, 0.1e-6) * vdd * 1e12))
    return out


# ---------------------------------------------------------------- sequential ---------

T0 = 1e-9             # first clock edge (ramp start), after the 100 ps supply ramp
D_SLEW_INDEX = 0      # D's slew in the clock-to-output bench: the kit's smallest index


def is_latch(spec: CellSpec) -> bool:
    return "D" in spec.inputs


def inverting(spec: CellSpec) -> bool:
    """Latch output is !D (dff9n) or divider output is the complement of the state."""
    if is_latch(spec):
        return bool(re.search(r"<=\s*!\s*D\b", spec.function))
    return not spec.state_is_output


def clock_pwl(edges: list[tuple[float, float]], r: float, vdd: float) -> str:
    """Clock low, then for each (rise start, fall start) a ramp of r up and down."""
    pts = [(0.0, 0.0)]
    for up, down in edges:
        pts += [(up, 0.0), (up + r, vdd), (down, vdd), (down + r, 0.0)]
    return pwl(pts)


def step_pwl(initial: float, steps: list[tuple[float, float]], r: float) -> str:
    """A level that starts at `initial` and ramps (r) to each new value at each 50% time."""
    pts, level = [(0.0, initial)], initial
    for t_mid, new in steps:
        pts += [(t_mid - r / 2, level), (t_mid + r / 2, new)]
        level = new
    return pwl(pts)


def clk_to_q(spec: CellSpec, netlist: Path, corner: str, run_dir: Path,
             slews: list[float] | None = None, loads: list[float] | None = None) -> dict:
    """7x7 CLK->output tables (delay, transition, internal energy), CLK and D pin
    charge and internal energy, from two measured rising edges per probe."""
    kit_slews, kit_loads, _ = indexes(corner)
    slews, loads = slews or kit_slews, loads or kit_loads
    vdd = corners.get(corner).vdd
    high = ramp(kit_slews[-1] * 1e-9) + settle(corner)
    period = 2 * high
    edges = [T0 + k * period for k in range(3)]
    r_d = ramp(kit_slews[D_SLEW_INDEX] * 1e-9)
    latch = is_latch(spec)
    out = spec.output
    # D: 1 for edge 0, 0 for edge 1, 1 for edge 2 (changes mid low phase)
    d_steps = [(edges[1] - high / 2, 0.0), (edges[2] - high / 2, vdd)]
    probes = []
    for s, c in itertools.product(slews, loads):
        r = ramp(s * 1e-9)
        src = {"CLK": clock_pwl([(e, e + high) for e in edges], r, vdd)}
        if latch:
            src["D"] = step_pwl(vdd, d_steps, r_d)
        probes.append(Probe(src, out, c * 1e-12, ("arc", s, c)))
    if latch:             # D held: the clock's own energy when the output does not switch
        for s in slews:
            r = ramp(s * 1e-9)
            probes.append(Probe({"CLK": clock_pwl([(e, e + high) for e in edges], r, vdd), "D": step_pwl(vdd, [], r_d)},
                                out, loads[0] * 1e-12, ("held", s)))
    res = charz.run(spec.name, netlist, corner, probes, run_dir, edges[2] + high, name="clk_q")
    tab = {k: np.zeros((len(slews), len(loads))) for k in ("cell_rise", "cell_fall", "rise_transition",
                                                           "fall_transition", "rise_power", "fall_power")}
    failed = []
    clk_rise_e, clk_fall_e = {}, {}
    for k, p in enumerate(probes):
        if p.tag[0] != "held":
            continue
        s = p.tag[1]
        t = res.t[k]
        clk_rise_e[s] = _energy(res, k, edges[1] - 0.05e-9, edges[1] + high - 0.05e-9, vdd)
        clk_fall_e[s] = _energy(res, k, edges[1] + high - 0.05e-9, edges[2] - high / 2 - r_d, vdd)
        q = res.v[(k, out)]
        want = 0.0 if inverting(spec) else vdd
        if not _settled(t, q, edges[2] + high - 0.1e-9, want, vdd):
            failed.append((s, "held"))
    caps = {"rise": [], "fall": []}
    d_energy = {"rise": [], "fall": []}
    d_caps = []
    for k, p in enumerate(probes):
        if p.tag[0] != "arc":
            continue
        _, s, c = p.tag
        t = res.t[k]
        i, j = slews.index(s), loads.index(c)
        r = ramp(s * 1e-9)
        q = res.v[(k, out)]
        seen = set()
        for e in edges[1:]:
            t_clk = e + r / 2
            # which way the output goes at this edge: from its level before the edge
            before = float(np.interp(e, t, q))
            direction = -1 if before > vdd / 2 else 1
            got = charz.edge(t, q, vdd, e, e + high, direction)
            final = vdd if direction > 0 else 0.0
            if got is None or not _settled(t, q, e + high - 0.1e-9, final, vdd):
                failed.append((s, c))
                break
            word = "rise" if direction > 0 else "fall"
            seen.add(word)
            tab[f"cell_{word}"][i, j] = (got[0] - t_clk) * 1e9
            tab[f"{word}_transition"][i, j] = got[1] * 1e9
            energy = _energy(res, k, e - 0.05e-9, e + high - 0.05e-9, vdd) - clk_rise_e.get(s, 0.0)
            if direction > 0:
                energy -= p.load * vdd ** 2
            tab[f"{word}_power"][i, j] = energy * 1e12
            caps["rise"].append(_charge(res, k, "CLK", e - 0.05e-9, e + high - 0.05e-9) / vdd)
            caps["fall"].append(-_charge(res, k, "CLK", e + high - 0.05e-9, e + period - high / 2 - r_d) / vdd)
        else:
            if seen != {"rise", "fall"}:
                failed.append((s, c))
            if latch:
                for e, word in ((edges[1], "fall"), (edges[2], "rise")):
                    a, b = e - high / 2 - r_d, e - 0.05e-9
                    d_energy[word].append(_energy(res, k, a, b, vdd))
                    d_caps.append(abs(_charge(res, k, "D", a, b)) / vdd)
    # Where the cell fails, the table is cut and the pin limits say so: either loads the
    # output cannot swing within the high phase (ramp + settle time; it drives only while CLK
    # is high: max_capacitance), or clock slews at which it misbehaves (max_transition),
    # loads first (a table of at least two loads), else clock slews.
    bad = [(slews.index(f[0]), loads.index(f[1])) for f in failed if f[1] != "held"]
    keep_loads = min([j for _, j in bad], default=len(loads))
    keep_slews = min([i for i, _ in bad], default=len(slews))
    if any(f[1] == "held" for f in failed) or (bad and keep_loads < 2 and keep_slews < 2):
        raise CharError(f"{spec.name} {corner}: CLK->{out} wrong or not settled at "
                        + ", ".join(f"slew {f[0]} ns load {f[1]}" for f in failed[:4]))
    rows, cols = len(slews), len(loads)
    if bad and keep_loads >= 2:
        cols = keep_loads
    elif bad:
        rows = keep_slews
    result = {"slews": slews[:rows], "loads": loads[:cols],
              "tables": {k: v[:rows, :cols].tolist() for k, v in tab.items()},
              "clk_cap_rise": float(np.mean(caps["rise"])) * 1e12, "clk_cap_fall": float(np.mean(caps["fall"])) * 1e12}
    if latch:
        result.update(clk_rise_power=[clk_rise_e[s] * 1e12 for s in slews[:rows]],
                      clk_fall_power=[clk_fall_e[s] * 1e12 for s in slews[:rows]],
                      d_cap=float(np.mean(d_caps)) * 1e12,
                      d_rise_power=float(np.mean(d_energy["rise"])) * 1e12,
                      d_fall_power=float(np.mean(d_energy["fall"])) * 1e12)
    else:
        result.update(clk_fall_power=[float(np.mean([_energy(res, k, edges[1] + high - 0.05e-9, edges[2] - 0.05e-9, vdd)
                                                     for k, p in enumerate(probes) if p.tag[1] == s])) * 1e12
                                      for s in slews[:rows]])
    return result


# ---------------------------------------------------------------- constraints --------

SMALL_SETTLE = 2e-9   # after the clock ramp, for the small-load benches


def _output_value(spec: CellSpec, captured: int) -> int:
    return 1 - captured if inverting(spec) else captured


def _capture_probe(spec, vdd, r_c, r_d, kind, d_dir, x):
    """One setup or hold test: edge 0 captures the old value, edge 1 is the test edge.
    setup: D takes the new value x before the 50% of edge 1 (new value expected).
    hold:  D keeps the value edge 1 must capture until x after it (that value expected).
    d_dir: +1 D rising in the tested transition, -1 falling. Returns (probe, expected
    output level after edge 1, clock 50% time of edge 1, end of its high phase)."""
    high = r_c + r_d + SMALL_SETTLE
    low = high + r_d + 1e-9
    e0 = T0
    e1 = e0 + high + r_c + low
    tc = e1 + r_c / 2
    new = 1 if d_dir > 0 else 0
    if kind == "setup":          # old value = !new captured at edge 0; new arrives x before edge 1
        initial, steps, captured = (1 - new) * vdd, [(tc - x, new * vdd)], new
    else:                        # edge 0 captures new; D goes to !new in the low phase; edge 1
        # must capture !new while D makes the tested transition (to new) x after it
        initial = new * vdd
        steps = [(e0 + high + r_c + low / 2, (1 - new) * vdd), (tc + x, new * vdd)]
        captured = 1 - new
    src = {"CLK": clock_pwl([(e0, e0 + high), (e1, e1 + high)], r_c, vdd), "D": step_pwl(initial, steps, r_d)}
    return Probe(src, spec.output, HOLD_PROBE_LOAD), _output_value(spec, captured), tc, e1 + high


def _probe_delay(spec, netlist, corner, run_dir, probe, want, tc, end, name) -> float | None:
    """clk-to-output delay of the edge to `want` after tc, None if it is not there or
    the output does not stay there to the end of the high phase."""
    vdd = corners.get(corner).vdd
    res = charz.run(spec.name, netlist, corner, [probe], run_dir, end, name=name)
    t, q = res.t[0], res.v[(0, spec.output)]
    direction = 1 if want else -1
    # the output may already sit at the wanted level (a failed capture leaves it there)
    got = charz.edge(t, q, vdd, tc - 0.5 * (tc - T0), end, direction)
    if got is None or got[0] < tc - 0.05e-9 or not _settled(t, q, end - 0.05e-9, want * vdd, vdd):
        return None
    return got[0] - tc


def smallest_passing(ok, lo: float, hi: float) -> float:
    """Bisection to RESOLUTION between a failing `lo` and a passing `hi`: the passing end."""
    while hi - lo > RESOLUTION:
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return hi


def constraint(spec: CellSpec, netlist: Path, corner: str, run_dir: Path, kind: str, d_dir: int,
               sd: float, sc: float) -> float:
    """Setup or hold time (ns) of one D transition at D slew sd, CLK slew sc (ns): the
    smallest x for which clk-to-output is at most PUSH_OUT times its unconstrained
    value (bisection to RESOLUTION)."""
    vdd = corners.get(corner).vdd
    r_c, r_d = ramp(sc * 1e-9), ramp(sd * 1e-9)
    tag = f"{kind}_{'r' if d_dir > 0 else 'f'}_{sd:g}_{sc:g}"

    def delay(x):
        return _probe_delay(spec, netlist, corner, run_dir, *_capture_probe(spec, vdd, r_c, r_d, kind, d_dir, x),
                            name=tag)
    far = r_c / 2 + r_d / 2 + SMALL_SETTLE - 0.1e-9 if kind == "hold" else r_c / 2 + r_d + 0.9e-9
    ref = delay(far)
    if ref is None:
        raise CharError(f"{spec.name} {corner}: {tag}: no capture even with D {far * 1e9:.2f} ns away")
    # push-out relative to |ref|: with slow clock ramps the output may cross before the clock's 50%
    ok = lambda x: (d := delay(x)) is not None and d <= ref + (PUSH_OUT - 1) * abs(ref)
    width = (r_c + r_d) / 2
    lo, hi = -width - 0.4e-9, min(width + 0.6e-9, far)
    for _ in range(3):
        if not ok(lo):
            break
        lo -= 2 * (hi - lo)
    else:
        raise CharError(f"{spec.name} {corner}: {tag}: passes at every offset down to {lo * 1e9:.2f} ns")
    if not ok(hi):
        hi = far
        if not ok(hi):
            raise CharError(f"{spec.name} {corner}: {tag}: fails at {hi * 1e9:.2f} ns")
    return smallest_passing(ok, lo, hi) * 1e9


def constraint_table(spec: CellSpec, netlist: Path, corner: str, run_dir: Path, kind: str, d_dir: int,
                     progress=None) -> dict:
    """A constraint table over (D slew, CLK slew). Clock slews at which the latch does not
    capture at all (slow edges at the fast corner) are cut: the CLK pin's max_transition
    then says so."""
    cslews = [indexes(corner)[2][k] for k in CONSTRAINT_POINTS]
    columns = []
    for sc in cslews:
        try:
            columns.append([constraint(spec, netlist, corner, run_dir, kind, d_dir, sd, sc) for sd in cslews])
        except CharError as err:
            if not columns or "no capture" not in str(err):
                raise
            break
    table = [[col[i] for col in columns] for i in range(len(cslews))]
    return {"kind": kind, "d_dir": d_dir, "slews": cslews, "clk_slews": cslews[:len(columns)], "values": table}


# ---------------------------------------------------------------- clock limits -------

def _pulse_probe(spec, vdd, r_c, which, w, new):
    """Minimum pulse width test, w measured 50% to 50%: 'high' shortens the high phase of
    the test edge 1, 'low' the low phase before it. Latches: D goes from !new to new
    (captured at edge 1) early for 'high', while the clock is high before the short
    low phase for 'low' (the new value must get through in that low phase)."""
    high = r_c + SMALL_SETTLE
    e0 = T0
    if which == "high":
        e1 = e0 + 2 * high + r_c + 1e-9
        edges = [(e0, e0 + high), (e1, e1 + w)]
        d_change = e1 - (high + 1e-9) / 2
        end = e1 + w + r_c + SMALL_SETTLE
    else:
        e1 = e0 + high + w
        edges = [(e0, e0 + high), (e1, e1 + high)]
        d_change = e0 + high / 2
        end = e1 + high
    src = {"CLK": clock_pwl(edges, r_c, vdd)}
    want = None                                         # divider: the output must change at edge 1
    if is_latch(spec):
        src["D"] = step_pwl((1 - new) * vdd, [(d_change, new * vdd)], ramp(0.0186e-9))
        want = _output_value(spec, new)
    return Probe(src, spec.output, HOLD_PROBE_LOAD), want, e1 + r_c / 2, end


def min_pulse(spec: CellSpec, netlist: Path, corner: str, run_dir: Path, which: str, sc: float) -> float:
    """Narrowest clock high (or low) pulse (ns, 50%-50%) after which the output is right,
    worst of both captured values. No narrower than the clock ramp itself (a triangle)."""
    vdd = corners.get(corner).vdd
    r_c = ramp(sc * 1e-9)
    tag = f"mpw_{which}_{sc:g}"

    def ok(w, new):
        probe, want, tc, end = _pulse_probe(spec, vdd, r_c, which, w, new)
        res = charz.run(spec.name, netlist, corner, [probe], run_dir, end, name=tag)
        t, q = res.t[0], res.v[(0, spec.output)]
        before = int(float(np.interp(tc - r_c / 2, t, q)) > vdd / 2)
        target = want if want is not None else 1 - before
        if before == target:          # the bench must make the output move
            if sc > indexes(corner)[2][0]:
                raise _SlewBeyondCell()
            raise CharError(f"{spec.name} {corner}: {tag}: output already at the captured value")
        return _settled(t, q, end - 0.05e-9, target * vdd, vdd) and \
            charz.edge(t, q, vdd, tc - r_c, end, 1 if target else -1) is not None
    try:
        return _min_pulse(spec, corner, r_c, sc, tag, ok)
    except _SlewBeyondCell:
        return None                   # this clock slew is beyond the cell: cut (max_transition)


class _SlewBeyondCell(Exception):
    """The bench at a slow clock slew does not even set the cell up."""


def _min_pulse(spec, corner, r_c, sc, tag, ok) -> float | None:
    worst = 0.0
    for new in ((1, 0) if is_latch(spec) else (1,)):
        lo, hi = r_c, r_c + SMALL_SETTLE
        if not ok(hi, new):
            if sc > indexes(corner)[2][0]:
                return None           # this clock slew is beyond the cell: cut (max_transition)
            raise CharError(f"{spec.name} {corner}: {tag}: fails even at {hi * 1e9:.2f} ns")
        if ok(lo, new):
            hi = lo
        worst = max(worst, smallest_passing(lambda w: ok(w, new), lo, hi))
    return worst * 1e9


def _runs_right(spec: CellSpec, netlist: Path, corner: str, run_dir: Path, period: float, name: str) -> bool:
    """Five edges of a 50%-duty clock of `period` (smallest kit slew, 5 fF): after edges
    1 to 4 the output is at a rail by the end of each phase, keeps its level through the
    low phase, and follows the function (latch: D alternating; divider: toggling)."""
    vdd = corners.get(corner).vdd
    r = ramp(indexes(corner)[0][0] * 1e-9)
    edges = [(T0 + k * period, T0 + k * period + period / 2) for k in range(5)]
    src = {"CLK": clock_pwl(edges, r, vdd)}
    if is_latch(spec):      # D alternates, changing mid low phase: 1 0 1 0 1
        src["D"] = step_pwl(vdd, [(e + period * 0.75, (k % 2) * vdd) for k, (e, _) in enumerate(edges[:-1])], r)
    res = charz.run(spec.name, netlist, corner, [Probe(src, spec.output, HOLD_PROBE_LOAD)], run_dir,
                    edges[-1][1], tstep=period / 200, name=name)
    t, q = res.t[0], res.v[(0, spec.output)]
    pairs = []
    for e, down in edges[1:-1]:       # sampled at the end of each high and each low phase
        levels = []
        for at in (down - 0.01 * period, e + period - 0.01 * period):
            v = float(np.interp(at, t, q))
            if min(v, vdd - v) > 0.1 * vdd:
                return False
            levels.append(int(v > vdd / 2))
        pairs.append(levels)
    if any(a != b for a, b in pairs):
        return False
    after = [p[0] for p in pairs]
    if is_latch(spec):
        return after == [_output_value(spec, (k + 1) % 2) for k in range(1, 1 + len(after))]
    return all(a != b for a, b in zip(after, after[1:]))


def max_period(spec: CellSpec, netlist: Path, corner: str, run_dir: Path, lo: float = 10e-9,
               hi: float = 10e-3) -> float:
    """Longest clock period (ns) at which the cell still runs right (_runs_right): the
    dynamic nodes' holding limit. Returns hi (in ns) if the cell holds even there."""
    def ok(period: float) -> bool:
        try:
            return _runs_right(spec, netlist, corner, run_dir, period, "max_period")
        except spice.TimestepTooSmall:
            # ngspice gave up on nodes decayed to mid-rail (seen at 10 ms on the counter bit at tt, for
            # one of kpex's device orders): not shown to hold state at this period, as in
            # measure.min_hold_mhz
            return False
    if not ok(lo):
        raise CharError(f"{spec.name} {corner}: does not work even at a {lo * 1e9:.0f} ns clock period")
    if ok(hi):
        return hi * 1e9
    for _ in range(12):                  # bisection in log(period): about 4% steps
        mid = (lo * hi) ** 0.5
        lo, hi = (mid, hi) if ok(mid) else (lo, mid)
    return lo * 1e9


def min_toggle_period(spec: CellSpec, netlist: Path, corner: str, run_dir: Path, lo: float = 0.05e-9,
                      hi: float = 10e-9) -> float:
    """Shortest clock period (ns) at which a divider still toggles right (_runs_right):
    its feedback loop is inside the cell, where STA cannot see it."""
    ok = lambda period: _runs_right(spec, netlist, corner, run_dir, period, "min_period")
    if not ok(hi):
        raise CharError(f"{spec.name} {corner}: does not toggle even at a {hi * 1e9:.0f} ns clock period")
    return smallest_passing(ok, lo, hi) * 1e9


def seq_leakage(spec: CellSpec, netlist: Path, corner: str, run_dir: Path) -> list[tuple[str, float]]:
    """pW in each (CLK, D, output) state: captured by real edges, then the clock rests."""
    vdd = corners.get(corner).vdd
    r = ramp(indexes(corner)[0][0] * 1e-9)
    # dynamic nodes drift for a long time after the last edge: the mean over 0.5 us to
    # 1 us after it (a clock stopped longer than the cell's max_clock_period loses state)
    rest, span = 1e-6, 0.5e-6
    probes = []
    for clk, d, edges_n in itertools.product((0, 1), (0, 1) if is_latch(spec) else (None,), (1, 2)):
        if is_latch(spec) and edges_n == 2:
            continue
        edges = [(T0 + k * 2e-9, T0 + k * 2e-9 + 1e-9) for k in range(edges_n)]
        if clk:
            edges[-1] = (edges[-1][0], rest + 1e-9)     # stays high past the end
        src = {"CLK": clock_pwl(edges, r, vdd)}
        probes.append(Probe(src, spec.output, HOLD_PROBE_LOAD, (clk, d)))
        if is_latch(spec):
            for cap in (0, 1):       # capture `cap`, then D goes to d
                p = Probe(dict(src, D=step_pwl(cap * vdd, [(T0 + 1.5e-9, d * vdd)], r)), spec.output,
                          HOLD_PROBE_LOAD, (clk, d))
                probes.append(p)
            probes.pop(-3)
    res = charz.run(spec.name, netlist, corner, probes, run_dir, rest, tstep=2e-9, name="leak")
    out = {}
    for k, p in enumerate(probes):
        q = int(float(np.interp(rest, res.t[k], res.v[(k, spec.output)])) > vdd / 2)
        clk, d = p.tag
        when = [("" if clk else "!") + "CLK"]
        if d is not None:
            when.append(("" if d else "!") + "D")
        when.append(("" if q else "!") + spec.output)
        out["&".join(when)] = _static_current(res, k, rest, span) * vdd * 1e12
    return sorted(out.items())
