"""Post-layout metrics of the TSPC cells and of the kit's sg13g2_dfrbp_1, on the same benches.

Every figure comes from ngspice on an extracted netlist (build/pex), at a corner:
clk-to-output delay (50%/50%) at two clock slews and two loads, maximum toggle
frequency (bisection), energy per clock cycle, clock pin capacitance, leakage,
and at the slow corner the lowest clock frequency at which the dynamic nodes
still hold their state.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from resize_tspc.common import corners, library
from resize_tspc.kinds import spec as cellspec
from resize_tspc.sim import spice

T_FIRST = 1e-9
WARMUP = 2          # clock cycles after power-up that are not measured
SLEWS = (20e-12, 100e-12)          # clock 0-100% edge times
LOADS = (0.0, 10e-15)              # extra load beside the kit inv_1 input
# the delay and energy benches' clocks are the corner's (delay_mhz, energy_mhz in spec/corners.toml)
HOLD_FLOOR_MHZ = 1e-3    # 1 kHz: the slowest clock the holding bisection tries
HEADLINE_DELAY = "slew20ps_loadinv1"      # the delays entry the figures compare: 20 ps clock, inv_1 load


@dataclass(frozen=True)
class Hookup:
    """How a cell sits in the benches: its pins' nets for data and for toggling."""
    out: str
    data: dict[str, str] | None       # D driven by the bench (output toggles every edge)
    toggle: dict[str, str] | None     # output divides the clock by two


# the kit's flip-flop, measured beside our cells: Q_N fed back to D divides the clock
REFERENCE_HOOKUP = Hookup("Q", {"D": "D", "CLK": "CLK", "Q": "Q", "Q_N": "QNX", "RESET_B": "VDD"},
                          {"D": "QNX", "CLK": "CLK", "Q": "Q", "Q_N": "QNX", "RESET_B": "VDD"})


def hookup(cell: str) -> Hookup:
    """How a cell sits in the metrics benches: its spec's data and toggle hook-ups, the output
    read on the one its spec names for the metrics (benches.metrics)."""
    if cell == library.REFERENCE:
        return REFERENCE_HOOKUP
    s = cellspec.get(cell)
    if not s.run("metrics"):
        raise spice.SimError(f"{cell}: no metrics bench (its spec names no benches.metrics)")
    nets = s.hookups[s.run("metrics")]
    return Hookup(nets[s.output], s.hookups.get("data"), s.hookups.get("toggle"))


def measured_cells() -> list[str]:
    """Every cell with a metrics bench, then the kit's reference."""
    return [*cellspec.with_run("metrics"), library.REFERENCE]


@dataclass
class Wave:
    t: np.ndarray
    clk: np.ndarray
    out: np.ndarray
    i_vdd: np.ndarray
    i_clk: np.ndarray
    vdd: float
    period: float
    slew: float


def _crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times where v crosses level, and +1 for rising / -1 for falling."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx]), np.where(above[idx + 1], 1, -1)


def simulate(cell: str, netlist: Path, corner_name: str, mode: str, mhz: float, run_dir: Path,
             slew: float = SLEWS[0], cload: float = 0.0, cycles: int = 10, clock: str | None = None,
             tstop: float | None = None, tstep: float | None = None, data_level: float | None = None,
             data_pwl: str | None = None) -> Wave:
    """One bench run; mode 'data' (D alternates every cycle, or rests at data_level) or 'toggle'."""
    from resize_tspc.sim.function import subckt_pins
    corner = corners.get(corner_name)
    hook = hookup(cell)
    nets = hook.data if mode == "data" else hook.toggle
    if nets is None:
        raise spice.SimError(f"{cell}: no {mode} bench")
    period = 1e-6 / mhz
    order = subckt_pins(netlist, cell)
    connected = dict(nets, VDD="VDD", VSS="VSS")
    instance = f"XDUT {' '.join(connected[p] for p in order)} {cell}"
    sources = ""
    if mode == "data" and data_pwl is not None:
        sources = f"VD D 0 {data_pwl}"
    elif mode == "data" and data_level is not None:
        sources = f"VD D 0 DC {data_level:g}"
    elif mode == "data":   # D changes half a period before each rising edge, alternating
        sources = (f"VD D 0 PULSE(0 {corner.vdd} {T_FIRST + period / 2:.6g} {slew:.3g} {slew:.3g} "
                   f"{period - slew:.6g} {2 * period:.6g})")
    clock = clock or (f"PULSE(0 {corner.vdd} {T_FIRST - slew / 2:.6g} {slew:.3g} {slew:.3g} "
                      f"{period / 2 - slew:.6g} {period:.6g})")
    tstop = tstop or T_FIRST + (WARMUP + cycles + 0.5) * period
    deck = spice.fill("measure.sp", load_netlist=kit_inverter(run_dir), models=spice.models(corner.models), temp=corner.temp, vdd=corner.vdd,
                      includes=f".include {netlist.resolve()}", clock=clock, sources=sources,
                      instances=instance, out=hook.out, cload=f"{cload:.4g}",
                      tstep=f"{tstep or min(period / 200, 5e-12):.3g}", tstop=f"{tstop:.6g}", datafile="wave.txt")
    spice.run(deck, run_dir, "measure")
    w = spice.read_wrdata(run_dir / "wave.txt", ["clk", "out", "ivdd", "iclk"])
    return Wave(w["time"], w["clk"], w["out"], w["ivdd"], w["iclk"], corner.vdd, period, slew)


def kit_inverter(run_dir: Path) -> Path:
    """The kit's sg13g2_inv_1 netlist, taken from the kit at run time into the run
    folder (the whole library would also redefine sg13g2_dfrbp_1 over the extracted one)."""
    from resize_tspc.common import tech
    text = tech.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice").read_text()
    start = text.index(".subckt sg13g2_inv_1 ")
    path = run_dir / "kit_inv_1.spice"
    run_dir.mkdir(parents=True, exist_ok=True)
    path.write_text(text[start:text.index(".ends", start) + len(".ends")] + "\n")
    return path.resolve()


def _measured_edges(w: Wave) -> np.ndarray:
    times, kind = _crossings(w.t, w.clk, w.vdd / 2)
    rising = times[kind > 0]
    return rising[WARMUP:]


def delays(w: Wave) -> dict[str, float]:
    """Mean clk-to-output delay (ps) for output rising and falling edges."""
    edges = _measured_edges(w)
    out_t, out_k = _crossings(w.t, w.out, w.vdd / 2)
    found: dict[str, list[float]] = {"rise": [], "fall": []}
    for e in edges[:-1]:
        after = np.nonzero((out_t > e) & (out_t < e + w.period))[0]
        if len(after):
            k = after[0]
            found["rise" if out_k[k] > 0 else "fall"].append((out_t[k] - e) * 1e12)
    return {k: float(np.mean(v)) if v else float("nan") for k, v in found.items()}


def divides_correctly(w: Wave, per_edge: bool) -> bool:
    """Each measured rising clock edge gives exactly one output edge within the period
    (per_edge) or the output has half the clock frequency; the output swings within
    10% of both rails."""
    edges = _measured_edges(w)
    if len(edges) < 4:
        return False
    start, stop = edges[0], edges[-1]
    window = (w.t >= start) & (w.t <= stop)
    if w.out[window].min() > 0.1 * w.vdd or w.out[window].max() < 0.9 * w.vdd:
        return False
    out_t, _ = _crossings(w.t, w.out, w.vdd / 2)
    for a, b in zip(edges[:-1], edges[1:]):
        n = np.count_nonzero((out_t > a) & (out_t <= b))
        if n != 1:           # both data and divide-by-two give one output edge per clock edge
            return False
    return True


def energy_per_cycle(w: Wave) -> float:
    """fJ drawn from the cell's supply per clock cycle, over the measured cycles."""
    edges = _measured_edges(w)
    a, b = edges[0], edges[-1]
    m = (w.t >= a) & (w.t <= b)
    charge = -np.trapezoid(w.i_vdd[m], w.t[m])
    return float(charge * w.vdd / (len(edges) - 1) * 1e15)


def clock_pin_cap(w: Wave) -> float:
    """fF: the charge the clock source gives on a rising edge, over VDD."""
    edges = _measured_edges(w)
    caps = []
    for e in edges[:-1]:
        m = (w.t >= e - w.slew) & (w.t <= e + w.period / 2 - w.slew)
        caps.append(-np.trapezoid(w.i_clk[m], w.t[m]) / w.vdd)
    return float(np.mean(caps) * 1e15)


def fmax(cell: str, netlist: Path, corner: str, run_dir: Path, lo: float = 200.0, hi: float = 20000.0,
         steps: int = 9, mode: str = "toggle") -> float:
    """Highest clock frequency (MHz) at which the bench works (bisection): the toggle bench
    divides correctly, or on the data bench (mode "data") the output follows every edge."""
    def ok(mhz: float) -> bool:
        w = simulate(cell, netlist, corner, mode, mhz, run_dir, cload=2e-15, cycles=8)
        return divides_correctly(w, per_edge=mode == "data")
    if not ok(lo):
        return float("nan")
    for _ in range(steps):
        mid = (lo * hi) ** 0.5
        lo, hi = (mid, hi) if ok(mid) else (lo, mid)
    return lo


def leakage_nw(cell: str, netlist: Path, corner: str, run_dir: Path) -> float:
    """nW from the cell's supply with the clock stopped, mean of clock low and high."""
    mode = "toggle" if hookup(cell).toggle else "data"
    vdd = corners.get(corner).vdd
    powers = []
    for level in (0.0, vdd):
        # three clock pulses (states settle), then the clock rests at `level` for 20 ns
        points = [(0.0, 0.0)]
        for k in range(3):
            t = T_FIRST + k * 1e-9
            points += [(t, 0.0), (t + 20e-12, vdd), (t + 0.5e-9, vdd), (t + 0.52e-9, 0.0)]
        points += [(T_FIRST + 3e-9, 0.0), (T_FIRST + 3.02e-9, level)]
        clock = "PWL(" + " ".join(f"{t:.5g} {v:g}" for t, v in points) + ")"
        w = simulate(cell, netlist, corner, mode, 1000.0, run_dir, clock=clock, tstop=T_FIRST + 25e-9,
                     data_level=0.0)
        m = w.t > w.t[-1] - 3e-9
        powers.append(-np.mean(w.i_vdd[m]) * vdd * 1e9)
    return float(np.mean(powers))


def min_hold_mhz(cell: str, netlist: Path, corner: str, run_dir: Path) -> float:
    """Lowest clock frequency (MHz) at which the toggle bench still divides, or for a cell
    with only a data bench, the output still follows D alternating every cycle (bisection in log f)."""
    mode = "toggle" if hookup(cell).toggle else "data"

    def ok(mhz: float) -> bool:
        # slow clocks: the output step may be coarse; the clock edges are breakpoints
        try:
            w = simulate(cell, netlist, corner, mode, mhz, run_dir, cycles=4, tstep=1e-6 / mhz / 400)
        except spice.SimError:
            # ngspice gave up (timestep too small) on nodes that have decayed to mid-rail and
            # fight: not shown to divide at this frequency (measured on the fast divider at ss)
            return False
        return divides_correctly(w, per_edge=mode == "data")
    lo, hi = HOLD_FLOOR_MHZ, 100.0
    if ok(lo):
        return lo
    if not ok(hi):
        return float("nan")
    for _ in range(8):
        mid = (lo * hi) ** 0.5
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return hi


def _d_response(cell: str, netlist: Path, corner: str, run_dir: Path, steps: list[tuple[float, int]],
                d_start: int, mhz: float) -> tuple[bool, float]:
    """D starts at d_start and steps to the given values at the given times (relative
    to the measured edge, the third). Returns (the output settles, 0.9 period after the
    edge, at the value of the first step: the edge captured it; clk-to-output delay in
    ps to its last 50% crossing after the edge, inf when it does not get there)."""
    vdd = corners.get(corner).vdd
    period = 1e-6 / mhz
    edge = T_FIRST + WARMUP * period
    points, level = [(0.0, d_start * vdd)], d_start
    for when, value in steps:
        points += [(edge + when - 10e-12, level * vdd), (edge + when + 10e-12, value * vdd)]
        level = value
    pwl = "PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"
    w = simulate(cell, netlist, corner, "data", mhz, run_dir, cycles=1, data_pwl=pwl)
    captured = steps[0][1]
    want = 1 - captured if hookup(cell).out in ("QN",) else captured
    end = edge + 0.9 * period
    settled = (np.interp(end, w.t, w.out) > vdd / 2) == bool(want)
    times, _ = _crossings(w.t, w.out, vdd / 2)
    after = times[(times > edge) & (times < end)]
    delay = (after[-1] - edge) * 1e12 if settled and len(after) else float("inf")
    return bool(settled), float(delay)


def _captures(cell: str, netlist: Path, corner: str, run_dir: Path, d_from: int, t_change: float,
              mhz: float) -> bool:
    """D goes from d_from to the other value at t_change (relative to the measured
    edge); True when that edge captures the new value."""
    return _d_response(cell, netlist, corner, run_dir, [(t_change, 1 - d_from)], d_from, mhz)[0]


def _bisect(good, lo: float, hi: float, resolution: float = 1e-12) -> float:
    """The boundary between good(lo) and not good(hi)."""
    while abs(hi - lo) > resolution:
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if good(mid) else (lo, mid)
    return (lo + hi) / 2


PUSH_OUT = 0.10      # setup / hold criterion: clk-to-output grows by 10%


def setup_hold_pushout_ps(cell: str, netlist: Path, corner: str, run_dir: Path) -> dict[str, float]:
    """Setup and hold of D by the clk-to-output push-out criterion (as a Liberty
    characterisation defines them): the D-to-CLK offset at which the output's delay
    grows by PUSH_OUT over its delay with D far from the edge.

    Setup: D steps to the new value at -t; the smallest t with delay <= (1 + PUSH_OUT) x
    reference. Hold: D is at the new value from half a period before the edge and
    returns to the old one at t (negative: before the edge, as the kit's flip-flop
    allows); the smallest t with the same bound (a glitch or a lost capture counts as
    infinite delay). Worst of D rising and falling."""
    mhz = corners.get(corner).delay_mhz
    half = 0.5 / mhz * 1e-6
    setup, hold, ref = {}, {}, {}
    for d_from, name in ((0, "rise"), (1, "fall")):
        new = 1 - d_from
        ok, base = _d_response(cell, netlist, corner, run_dir, [(-half, new)], d_from, mhz)
        if not ok:
            raise spice.SimError(f"{cell} {corner}: D {name} half a period before the edge is not captured")
        bound = (1 + PUSH_OUT) * base
        ref[name] = base

        def setup_ok(t: float) -> bool:
            return _d_response(cell, netlist, corner, run_dir, [(-t, new)], d_from, mhz)[1] <= bound

        def hold_ok(t: float) -> bool:
            if t < -half + 3 * SLEWS[0]:     # D would be a pulse shorter than its edges
                return False
            return _d_response(cell, netlist, corner, run_dir, [(-half, new), (t, d_from)], d_from, mhz)[1] <= bound
        # setup: good far before the edge (t = half), bad when D comes half a period late
        setup[name] = _bisect(setup_ok, half, -half)
        # hold: good when D stays for half a period, bad when it leaves half a period early
        hold[name] = _bisect(hold_ok, half, -half)
    return {"setup": max(setup.values()) * 1e12, "hold": max(hold.values()) * 1e12,
            "reference_delay_rise": ref["rise"], "reference_delay_fall": ref["fall"],
            "criterion": f"clk-to-output +{PUSH_OUT:.0%}"}


def setup_hold_ps(cell: str, netlist: Path, corner: str, run_dir: Path) -> dict[str, float]:
    """Setup and hold of D by a pass/fail criterion, bisected to 1 ps.

    D makes one step at time t from the measured edge. Early steps are captured,
    late ones are not; the boundary t* is both the setup time of the new value
    (-t*: it must arrive that long before the edge) and the hold time of the old
    one (t*: it must stay that long after). Worst of D rising and falling.
    setup_hold_pushout_ps gives the clk-to-output push-out criterion."""
    mhz = corners.get(corner).delay_mhz
    half = 0.5 / mhz * 1e-6
    found = {}
    for d_from, name in ((0, "rise"), (1, "fall")):
        lo, hi = -half, half          # the step at lo is captured, at hi it is not
        if not _captures(cell, netlist, corner, run_dir, d_from, lo, mhz) or \
                _captures(cell, netlist, corner, run_dir, d_from, hi, mhz):
            raise spice.SimError(f"{cell} {corner}: no capture boundary within half a period")
        found[name] = _bisect(lambda t: _captures(cell, netlist, corner, run_dir, d_from, t, mhz), lo, hi)
    return {"setup": -min(found.values()) * 1e12, "hold": max(found.values()) * 1e12,
            "boundary_rise": found["rise"] * 1e12, "boundary_fall": found["fall"] * 1e12}
