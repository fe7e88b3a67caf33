"""Switch-level Elmore model of a TSPC cell from its schematic (the screen of the sizing loop).

As SLOP/TMODES in the first reference (Section IV): a switch-level simulation
whose delays are Elmore delays without side branches. Each device is a switch
(NMOS on when its gate is 1, PMOS when 0) with the fitted on-resistance of its
width; each net carries the gate and drain capacitance of the devices on it, a
wire share, and at the output the bench load. After an input change, every net
with a conducting path to a rail that disagrees with its value is scheduled to
change after ln2 times the Elmore delay of its lowest-resistance path; changes
propagate (the loops of the latch included) until nothing moves. Nets with no
path keep their charge (the dynamic nodes).

Three refinements over plain switch-level Elmore (each checked against the
extracted candidates of the loop, whose figures are in reports/sizing.md):
- input slope: a stage whose switch is turned on by a moving gate starts late
  by SLOPE_SHARE of that gate's 10-90% edge (the clock's is the bench's edge);
- settling: a phase must hold each gate net past its 50% point, by SETTLE_EXTRA
  of its 0-50% delay for static nodes and to 90% (RC) for precharged nodes, whose
  level the evaluation starts from (a weak precharge device was the largest error);
- carry: a net the next phase keeps driving the same way (the data node of a
  C2MOS stage, pulled by its input in both phases) may settle over both phases.

The cell is run through the critical state transitions of the second
reference's Fig. 2: in the toggle connection the four clock edges of one
output period (each clock phase, each data value); a latch with a data pin is
run through every (old state, new data) pair at both edges. A half period must
hold what the slowest transition of its phase needs, so fmax = 1 / (2 * slowest).
"""
from __future__ import annotations

import heapq
import math
from dataclasses import dataclass, field
from pathlib import Path

from resize_tspc.common import corners, netlist, tech
from resize_tspc.sim import spice
from resize_tspc.sizing import devicefit

LN2 = math.log(2)
SETTLE_PRECHARGED = (math.log(10) - LN2) / LN2   # precharged nodes: 90% of an RC step (2.32 x its 50% delay)
SETTLE_EXTRA = 0.6             # static nodes: 50% plus a margin past the next gate's threshold, in 0-50% delays
EDGE_10_90 = math.log(9)       # 10-90% edge of an RC step, in time constants
SLOPE_SHARE = 0.5              # share of the input's 10-90% edge added to a stage's delay
CLOCK_EDGE_S = 20e-12          # the benches' clock edge (0-100%), resize_tspc.sim.measure.SLEWS[0]
RAILS = ("VDD", "VSS")
BENCH_EXTRA_LOAD = 2e-15           # F beside the kit inv_1 input: the fmax bench of resize_tspc.sim.measure
WIRE_PER_TERMINAL = 0.12e-15       # F of wiring per device terminal when no extraction is at hand
MAX_EVENTS = 400                   # per transition: more means the switch network oscillates


class ModelError(ValueError):
    """A cell the switch-level model cannot describe."""


@dataclass
class Transition:
    name: str
    settle_s: float            # what of the period this phase needs: its slowest gate net at 90%
    out_s: float | None        # change of the output pin
    changes: list = field(default_factory=list)   # (net, time s, new value)
    full: dict = field(default_factory=dict)      # gate net -> time it is within 10% of its new rail

    def carry(self, still_driven: set[str]) -> None:
        """Nets the next phase keeps driving the same way may settle over both
        phases (e.g. the data node of a C2MOS stage pulled by its input in both):
        they need half as much of each half period."""
        self.settle_s = max((t / 2 if n in still_driven else t for n, t in self.full.items()), default=0.0)


@dataclass
class Prediction:
    transitions: list[Transition]
    works: bool                # the model's own function check (divides / captures)
    fmax_hz: float
    worst_s: float             # slowest transition
    clk_to_out_s: float
    energy_j: float            # from VDD per clock cycle
    clk_load_f: float
    in_load_f: float
    sum_w: float

    @property
    def fmax_mhz(self) -> float:
        return self.fmax_hz / 1e6


def kit_inv1_input_f(dev: dict) -> float:
    """Gate capacitance of the kit's sg13g2_inv_1 input (its widths read from the kit netlist)."""
    text = tech.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice").read_text()
    start = text.index(".subckt sg13g2_inv_1 ")
    total = 0.0
    for line in text[start:text.index(".ends", start)].splitlines()[1:]:
        words = line.split()
        model = words[5]
        w = netlist._length_um(_kit_w(words), "kit inv_1")
        total += _lin(dev[model]["gate_cap_F"], w)
    return total


def _kit_w(words: list[str]) -> str:
    w = dict(p.split("=", 1) for p in words[6:] if "=" in p)["w"]
    if w.endswith("n"):               # the kit writes 740.00n
        return f"{float(w[:-1]) / 1000:g}"
    return w


def pin_gate_load_f(cell: netlist.Cell, widths: list[float], pin: str, corner: str | None = None) -> float:
    """Gate capacitance on one pin of the schematic (e.g. the D input load) at these widths, at
    the typical corner unless given."""
    dev = devicefit.load()["corners"][corner or corners.typical().name]
    return sum(_lin(dev[m.model]["gate_cap_F"], w) for m, w in zip(cell.devices, widths) if m.gate == pin)


def _lin(fit: dict, w: float) -> float:
    return fit["per_um"] * w + fit["offset"]


def wire_per_terminal(pex_netlist: Path | None, cell: netlist.Cell) -> float:
    """Wiring capacitance per device terminal, from the cell's last extraction if there is one
    (total extracted capacitance over the count of gate/drain/source terminals)."""
    if pex_netlist is None or not pex_netlist.is_file():
        return WIRE_PER_TERMINAL
    total = 0.0
    for line in pex_netlist.read_text().splitlines():
        if line[:1].upper() == "C":
            value = line.split()[3]
            total += float(value[:-1]) * 1e-15 if value.endswith("f") else float(value)
    terminals = sum(1 for m in cell.devices for n in (m.drain, m.gate, m.source) if n not in RAILS)
    return total / max(1, terminals)


class Model:
    """The switch network of one cell in its bench connection, at one corner."""

    def __init__(self, cell: netlist.Cell, corner: str | None = None, connection: dict[str, str] | None = None,
                 out: str | None = None, data_pin: str | None = None, wire_f: float = WIRE_PER_TERMINAL,
                 devdata: dict | None = None):
        data = devdata or devicefit.load()
        corner = corner or corners.typical().name
        if corner not in data["corners"]:
            raise ModelError(f"{cell.name}: no device data for corner '{corner}' (have: {', '.join(data['corners'])})")
        self.cell = cell
        self.corner = corner
        self.vdd = data["corners"][corner]["vdd"]
        self.dev = data["corners"][corner]
        rename = {p: n for p, n in (connection or {}).items() if p != n}
        self.names = [m.name for m in cell.devices]
        self.devices = [(m.is_nmos, rename.get(m.drain, m.drain), rename.get(m.gate, m.gate),
                         rename.get(m.source, m.source), m.model) for m in cell.devices]
        self.out = rename.get(out, out) if out else None
        self.data_pin = data_pin
        if "CLK" not in cell.pins:
            raise ModelError(f"{cell.name}: no CLK pin: not a TSPC cell")
        self.inputs = {"CLK"} | ({data_pin} if data_pin else set())
        nets = set()
        for _, d, g, s, _ in self.devices:
            nets |= {d, g, s}
        self.free = sorted(nets - set(RAILS) - self.inputs)
        gates = {g for _, _, g, _, _ in self.devices}
        self.state_nets = [n for n in self.free if n in gates]     # must settle within the phase
        self.channel: dict[str, list[int]] = {n: [] for n in nets}
        for k, (_, d, _, s, _) in enumerate(self.devices):
            self.channel[d].append(k)
            self.channel[s].append(k)
        self.wire_f = wire_f
        # precharged nodes: a clocked device ties them to a rail (the dynamic node Y of the
        # N-precharge stage); evaluation starts from their level, so they need a full swing
        self.precharged = {n for _, d, g, s, _ in self.devices if g == "CLK"
                           for n, other in ((d, s), (s, d)) if other in RAILS and n in self.state_nets}
        self.input_edge_s = 0.8 * CLOCK_EDGE_S        # 10-90% of the bench's linear clock edge
        self.load_f = kit_inv1_input_f(self.dev) + BENCH_EXTRA_LOAD

    # ------------------------------------------------------------ electrical --
    def caps(self, widths: list[float]) -> dict[str, float]:
        c = {n: 0.0 for n in self.channel}
        for (nmos, d, g, s, model), w in zip(self.devices, widths):
            c[g] += _lin(self.dev[model]["gate_cap_F"], w) + self.wire_f
            for n in {d, s}:
                c[n] += _lin(self.dev[model]["drain_cap_F"], w) + self.wire_f
        if self.out:
            c[self.out] += self.load_f
        return c

    def resistances(self, widths: list[float]) -> list[float]:
        return [1.0 / _lin(self.dev[model]["conductance_S"], w)
                for (_, _, _, _, model), w in zip(self.devices, widths)]

    # ------------------------------------------------------------ switching --
    def _path(self, net: str, rail: str, state: dict, res: list[float], caps: dict) -> tuple[float, float] | None:
        """Lowest-resistance conducting path from `net` to `rail`: (path R, Elmore delay)."""
        best = {net: 0.0}
        prev: dict[str, tuple[str, int]] = {}
        heap = [(0.0, net)]
        other = "VSS" if rail == "VDD" else "VDD"
        while heap:
            r, n = heapq.heappop(heap)
            if r > best.get(n, math.inf):
                continue
            if n == rail:
                break
            if n == other or (n in self.inputs and n != net):
                continue
            for k in self.channel[n]:
                nmos, d, g, s, _ = self.devices[k]
                if state[g] != (1 if nmos else 0):
                    continue
                m = s if d == n else d
                nr = r + res[k]
                if nr < best.get(m, math.inf):
                    best[m] = nr
                    prev[m] = (n, k)
                    heapq.heappush(heap, (nr, m))
        if rail not in best:
            return None
        # Elmore without side branches: each resistor charges the path caps beyond it (towards net)
        chain = []
        n = rail
        while n != net:
            p, k = prev[n]
            chain.append((res[k], p))
            n = p
        chain.reverse()           # from the net towards the rail
        delay, downstream = 0.0, 0.0
        for r, node in chain:
            downstream += caps[node]
            delay += r * downstream
        return best[rail], delay

    def _drive(self, net, state, res, caps):
        up = self._path(net, "VDD", state, res, caps)
        dn = self._path(net, "VSS", state, res, caps)
        if up and dn:       # a fight: the stronger side wins, slowed by the weaker one
            (ra, da), (rb, db) = up, dn
            if abs(ra - rb) < 1e-9 * ra:
                return None
            strong, weak, value, delay = (ra, rb, 1, da) if ra < rb else (rb, ra, 0, db)
            return value, delay / (1.0 - strong / weak)
        if up:
            return 1, up[1]
        if dn:
            return 0, dn[1]
        return None

    def step(self, state: dict, inputs: dict, res, caps, name: str, before: Transition | None = None) -> Transition:
        """Apply input changes at t = 0 and let the network settle; `state` is updated.
        `before`, the phase just ended, learns which of its nets this phase keeps driving."""
        state.update(inputs)
        if before is not None:
            before.carry({n for n in before.full
                          if (got := self._drive(n, state, res, caps)) is not None and got[0] == state[n]})
        pending: dict[str, tuple[float, int, float]] = {}
        changes = []
        full: dict[str, float] = {}        # gate net -> time within 10% of its new rail

        def reevaluate(now, slope):
            for n in self.free:
                got = self._drive(n, state, res, caps)
                if got is None or got[0] == state[n]:
                    pending.pop(n, None)
                elif n not in pending or pending[n][1] != got[0]:
                    # a slow input edge turns the driving switch on late (SLOPE_SHARE of its edge)
                    pending[n] = (now + LN2 * got[1] + SLOPE_SHARE * slope, got[0], got[1])

        reevaluate(0.0, self.input_edge_s)
        while pending:
            n = min(pending, key=lambda k: pending[k][0])
            t, v, tau = pending.pop(n)
            state[n] = v
            changes.append((n, t, v))
            if n in self.state_nets:
                full[n] = t + (SETTLE_PRECHARGED if n in self.precharged else SETTLE_EXTRA) * LN2 * tau
            if len(changes) > MAX_EVENTS:
                raise ModelError(f"{self.cell.name}: the switch network oscillates in '{name}'")
            reevaluate(t, EDGE_10_90 * tau)
        out_t = [t for n, t, _ in changes if n == self.out]
        return Transition(name, max(full.values(), default=0.0), out_t[-1] if out_t else None, changes, full)

    def _initial(self, res, caps) -> dict:
        state = {n: 0 for n in self.channel}
        state["VDD"], state["VSS"] = 1, 0
        for _ in range(3):            # power-up with the clock low: settle what is driven
            self.step(state, {"CLK": 0} | ({self.data_pin: 0} if self.data_pin else {}), res, caps, "init")
        return state

    # ------------------------------------------------------------ evaluation --
    def evaluate(self, widths: list[float]) -> Prediction:
        res, caps = self.resistances(widths), self.caps(widths)
        state = self._initial(res, caps)
        transitions: list[Transition] = []
        works = True
        energy = 0.0
        last = None
        if self.data_pin is None:          # toggle connection: warm up, then one output period
            for cycle in range(5):
                for clk in (1, 0):
                    before = state.get(self.out)
                    tr = last = self.step(state, {"CLK": clk}, res, caps,
                                          f"CLK {'rise' if clk else 'fall'}, {self.out}={before}", last)
                    if 2 <= cycle < 4:
                        transitions.append(tr)
                        energy += sum(caps[n] for n, _, v in tr.changes if v == 1) * self.vdd ** 2
                        if clk == 1 and (tr.out_s is None or state[self.out] == before):
                            works = False
            cycles = 2
        else:                              # data pin: every (old state, new data) pair, both edges
            q0 = None
            for d in (1, 1, 0, 0, 1, 0):
                last = self.step(state, {"CLK": 0, self.data_pin: d}, res, caps,
                                 f"CLK fall, {self.data_pin}={d}, {self.out}={state.get(self.out)}", last)
                transitions.append(last)
                before = state[self.out]
                last = self.step(state, {"CLK": 1}, res, caps,
                                 f"CLK rise, {self.data_pin}={d}, {self.out}={before}", last)
                transitions.append(last)
                q0 = state[self.out]
                inverting = self.out.endswith("N")
                if q0 != (1 - d if inverting else d):
                    works = False
            # energy: the last two cycles, D alternating as on the measure bench
            energy = sum(caps[n] for tr in transitions[-4:] for n, _, v in tr.changes if v == 1) * self.vdd ** 2
            cycles = 2
        worst = max(t.settle_s for t in transitions)
        worst_out = max((t.out_s for t in transitions if t.out_s is not None), default=0.0)
        period = max(2 * worst, worst_out)
        clk_to_out = max((t.out_s for t in transitions if t.out_s is not None and "rise" in t.name), default=0.0)
        clk_load = sum(_lin(self.dev[m]["gate_cap_F"], w) for (_, _, g, _, m), w in zip(self.devices, widths) if g == "CLK")
        in_load = sum(_lin(self.dev[m]["gate_cap_F"], w) for (_, _, g, _, m), w in zip(self.devices, widths)
                      if self.data_pin and g == self.data_pin)
        return Prediction(transitions, works, (1.0 / period if period > 0 and works else 0.0), worst,
                          clk_to_out, energy / cycles, clk_load, in_load, sum(widths))


def for_cell(cell: netlist.Cell, corner: str, hook, pex_netlist: Path | None = None) -> Model:
    """The model of `cell` in its bench connection (resize_tspc.sim.measure.hookup)."""
    if hook.toggle is not None:
        return Model(cell, corner, connection=hook.toggle, out=hook.out,
                     wire_f=wire_per_terminal(pex_netlist, cell))
    if hook.data is not None and "D" in cell.pins:
        return Model(cell, corner, connection=hook.data, out=hook.out, data_pin="D",
                     wire_f=wire_per_terminal(pex_netlist, cell))
    raise ModelError(f"{cell.name}: no bench connection to model")

