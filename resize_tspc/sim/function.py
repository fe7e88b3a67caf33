"""Post-layout function: the extracted cells against their Verilog models.

One stimulus, two simulators: ngspice runs the extracted netlist, Icarus runs
the behavioural model; both are sampled at the same instants (just before each
next clock edge) and compared bit by bit. The dynamic TSPC cells power up in
an unknown state, so the Verilog state is set to what ngspice shows before the
first clock edge.

Cells with no clock (comb, tie, fill, tap) take the DC bench instead: the operating
point in every input state, each output against the model and within RAIL_TOLERANCE
of its rail (a restoring gate), and the current the supply gives in each state
(for fill and tap cells, which have no output, that current is the whole test).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from resize_tspc.common import corners, paths, procs
from resize_tspc.kinds import spec as cellspec
from resize_tspc.sim import spice

ROOT = paths.ROOT
CELLS_DIR = paths.CELLS_DIR
SLEW = 20e-12
T_FIRST = 1e-9       # first rising clock edge (lets the supply and nodes settle)
# The cells have no reset: after power-up their dynamic nodes may hold states
# that no clock sequence produces. WARMUP clock cycles flush them before the
# comparison starts (ngspice only; the model starts at the state found then).
WARMUP = 2


@dataclass
class Bench:
    """A function bench: cell instances on named nets, outputs to compare."""
    name: str
    cells: list[str]
    instances: list[tuple[str, str, dict[str, str]]]   # (instance, cell, pin -> net)
    outputs: list[str]
    data_bits: list[int] = field(default_factory=list)  # D stimulus, one bit per cycle
    cycles: int = 16


def lfsr_bits(n: int, seed: int = 0b1011) -> list[int]:
    """A fixed pseudo-random bit sequence (x^4 + x^3 + 1), so D toggles and repeats."""
    bits, s = [], seed
    for _ in range(n):
        bits.append(s & 1)
        s = (s >> 1) | ((((s >> 0) ^ (s >> 1)) & 1) << 3)
    return bits


def bench(cell: str, hookup: str) -> Bench:
    """A cell in one of its spec's hook-ups: alone (data: D from the bench's sequence; toggle:
    divides the clock) or a ripple chain of it (bit k clocked by bit k-1's output)."""
    s = cellspec.get(cell)
    name = s.bench_name(hookup)
    if hookup == "chain":
        c = s.chain
        instances = [(f"X{k}", cell, {c.clock: "CLK" if k == 0 else f"{c.output}{k - 1}", c.output: f"{c.output}{k}"})
                     for k in range(c.length)]
        # every state of the count once, and four cycles more
        return Bench(name, [cell], instances, [f"{c.output}{k}" for k in range(c.length)], cycles=2 ** c.length + 4)
    nets = s.hookups[hookup]
    outputs = [nets[p] for p in s.outputs]
    return Bench(name, [cell], [("X1", cell, dict(nets))], outputs, lfsr_bits(16) if hookup == "data" else [])


def benches() -> dict[str, Bench]:
    """Every bench some stage runs: each cell's function benches and the hook-ups its Monte Carlo
    and planted faults take, by name (<stem>_data, <stem>_toggle, <stem>_ripple<N>)."""
    found: dict[str, Bench] = {}
    for s in cellspec.every():
        for hookup in dict.fromkeys([*s.function_benches, *(s.run(b) for b in ("montecarlo", "faults") if s.run(b))]):
            b = bench(s.name, hookup)
            if b.name in found:
                raise spice.SimError(f"{s.name}: bench name {b.name} is taken by {found[b.name].cells[0]}")
            found[b.name] = b
    return found


def function_benches(cells: list[str]) -> list[str]:
    """The benches run against the Verilog models for these cells (spec: benches.function)."""
    return [cellspec.get(c).bench_name(h) for c in cells for h in cellspec.get(c).function_benches]


def spec(cell: str) -> cellspec.CellSpec:
    return cellspec.get(cell)


def rated_mhz(cell: str, corner: str) -> float:
    """The clock (MHz) a cell's function and Monte Carlo benches run at, from its spec's [rated]."""
    rated = spec(cell).rated
    if corner not in rated:
        have = [k for k in rated if k in corners.table()]
        raise spice.SimError(f"{cell}: spec.toml [rated] has no clock for corner '{corner}' "
                             f"(rated at: {', '.join(have) or 'none'})")
    return rated[corner]


def subckt_pins(netlist: Path, cell: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise spice.SimError(f"{netlist} holds no .subckt {cell}")


def _instance_line(inst: str, cell: str, nets: dict[str, str], netlist: Path) -> str:
    order = subckt_pins(netlist, cell)
    connected = dict(nets, VDD="VDD", VSS="VSS")
    missing = [p for p in order if p not in connected]
    if missing:
        raise spice.SimError(f"{cell}: bench does not connect pin(s) {missing}")
    return f"{inst} {' '.join(connected[p] for p in order)} {cell}"


def _times(bench: Bench, period: float, warmup: int = 0):
    edges = [T_FIRST + (warmup + k) * period for k in range(bench.cycles)]
    before_first = edges[0] - 0.1 * period
    samples = [e + 0.9 * period for e in edges]
    return edges, before_first, samples


def _data_pwl(bits: list[int], edges: list[float], period: float, vdd: float) -> str:
    """D settles half a period before each rising edge."""
    points = [(0.0, bits[0] * vdd)]       # D holds its first bit through the warm-up
    for k in range(1, len(bits)):
        t = edges[k] - period / 2
        points += [(t, bits[k - 1] * vdd), (t + SLEW, bits[k] * vdd)]
    return "VD D 0 PWL(" + " ".join(f"{t:.4g} {v:g}" for t, v in points) + ")"


def run_spice(bench: Bench, corner_name: str, netlists: dict[str, Path], run_dir: Path,
              freq_mhz: float) -> tuple[list[int], list[list[int]], float]:
    """ngspice samples: (state before the first edge, per-cycle output bits, min/max swing)."""
    corner = corners.get(corner_name)
    period = 1e-6 / freq_mhz
    edges, before_first, samples = _times(bench, period, WARMUP)
    loads = [f"CL{n} {n} 0 2f" for n in bench.outputs]
    sources = [_data_pwl(bench.data_bits, edges, period, corner.vdd)] if bench.data_bits else []
    deck = spice.fill("function.sp", models=spice.models(corner.models), temp=corner.temp, vdd=corner.vdd,
                      includes="\n".join(f".include {netlists[c].resolve()}" for c in bench.cells),
                      period=f"{period:.6g}", slew=f"{SLEW:.3g}", high=f"{period / 2 - SLEW:.6g}",
                      t_first=f"{T_FIRST:.3g}", t_first_start=f"{T_FIRST - SLEW / 2:.6g}",
                      sources="\n".join(sources + loads),
                      instances="\n".join(_instance_line(i, c, n, netlists[c]) for i, c, n in bench.instances),
                      tstep="10p", tstop=f"{samples[-1] + 0.05 * period:.6g}",
                      datafile="samples.txt", probes=" ".join(f"v({n})" for n in bench.outputs))
    spice.run(deck, run_dir, bench.name)
    wave = spice.read_wrdata(run_dir / "samples.txt", bench.outputs)
    half = corner.vdd / 2

    def bits_at(t: float) -> list[int]:
        return [int(np.interp(t, wave["time"], wave[n]) > half) for n in bench.outputs]

    settled = wave["time"] > T_FIRST
    swing = min(float(np.ptp(wave[n][settled])) for n in bench.outputs) / corner.vdd
    return bits_at(before_first), [bits_at(t) for t in samples], swing


def run_verilog(bench: Bench, initial: list[int], freq_mhz: float, run_dir: Path) -> list[list[int]]:
    """Icarus on the behavioural models, same clock, stimulus and sampling instants."""
    period_ps = round(1e6 / freq_mhz)
    edges, before_first, samples = _times(bench, period_ps * 1e-12)
    lines = ["`timescale 1ps/1ps", "module tb;", "  reg CLK = 0;", "  reg D = 0;"]
    nets = sorted({n for _, _, m in bench.instances for n in m.values()} - {"CLK", "D"})
    lines += [f"  wire {n};" for n in nets]
    for inst, cell, pins in bench.instances:
        lines.append(f"  {cell} {inst}(" + ", ".join(f".{p}({n})" for p, n in pins.items()) + ");")
    # The power-up state, taken from ngspice before the first compared edge. It is
    # forced for 1 ps: setting it makes x->1 'edges' on the ripple chain's clocks,
    # which must not toggle the next bit.
    forced = []
    for (inst, cell, pins), value in zip(_stateful(bench), initial):
        model = spec(cell).model
        state = value if model["state_is_output"] else 1 - value
        forced.append((f"{inst}.{model['state']}", state))
    lines.append("  initial begin")
    lines += [f"    force {path} = 1'b{state};" for path, state in forced]
    lines.append("    #1;")
    lines += [f"    release {path};" for path, _ in forced]
    lines.append("  end")
    t_first_ps = round(T_FIRST * 1e12)
    lines.append(f"  initial begin #{t_first_ps}; forever begin CLK = 1; #{period_ps // 2}; CLK = 0; #{period_ps - period_ps // 2}; end end")
    if bench.data_bits:
        lines.append("  initial begin")
        lines.append(f"    D = {bench.data_bits[0]};")
        for k in range(1, len(bench.data_bits)):
            lines.append(f"    #({round((edges[k] - edges[k - 1]) * 1e12) if k > 1 else t_first_ps + period_ps // 2}) D = {bench.data_bits[k]};")
        lines.append("  end")
    lines.append("  initial begin")
    previous = 0
    for t in samples:
        t_ps = round(t * 1e12)
        lines.append(f"    #{t_ps - previous} $display(\"%b\", {{{', '.join(bench.outputs)}}});")
        previous = t_ps
    lines += ["    $finish;", "  end", "endmodule", ""]
    return _icarus(lines, bench.cells, run_dir, bench.name)


def _icarus(lines: list[str], cells: list[str], run_dir: Path, name: str) -> list[list[int]]:
    """Icarus on a testbench and the cells' models: each line of output bits it displays
    (x or z as -1)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / f"{name}_tb.v"
    tb.write_text("\n".join(lines))
    models = [str(CELLS_DIR / c / f"{c}.v") for c in sorted(set(cells))]
    exe = run_dir / f"{name}.vvp"
    procs.run(["iverilog", "-o", str(exe), str(tb), *models], check=True)
    out = procs.run(["vvp", "-n", str(exe)], check=True).stdout
    rows = [l.strip() for l in out.splitlines() if re.fullmatch(r"[01xz]+", l.strip())]
    return [[int(c) if c in "01" else -1 for c in row] for row in rows]


def compare(bench: Bench, corner: str, netlists: dict[str, Path], run_dir: Path, freq_mhz: float):
    """Both simulators on one stimulus: (spice bits, model bits, mismatched cycles, swing)."""
    initial, spice_bits, swing = run_spice(bench, corner, netlists, run_dir, freq_mhz)
    model_bits = run_verilog(bench, initial, freq_mhz, run_dir)
    mismatches = [k for k, (a, b) in enumerate(zip(spice_bits, model_bits)) if a != b]
    if len(spice_bits) != len(model_bits):
        mismatches.append(min(len(spice_bits), len(model_bits)))
    return spice_bits, model_bits, mismatches, swing


def _stateful(bench: Bench):
    """Instances whose power-up state must be copied (one output each, in output order)."""
    if bench.data_bits:
        return []
    return bench.instances


# --- the DC bench: cells with no clock --------------------------------------------------------

RAIL_TOLERANCE = 0.10   # an output must sit within this share of VDD of its rail


def dc_states(cell: str) -> tuple[list[str], list[str], list[dict[str, int]]]:
    """Input pins, output pins and every input state (binary count, first input most significant)."""
    inputs, outputs = spec(cell).inputs, spec(cell).outputs
    states = [{p: (k >> (len(inputs) - 1 - j)) & 1 for j, p in enumerate(inputs)} for k in range(2 ** len(inputs))]
    return inputs, outputs, states


def run_dc_spice(cell: str, corner_name: str, netlist: Path, run_dir: Path) -> dict:
    """ngspice on the extracted cell: per state, the operating point's output voltages and the
    current the supply gives (nA; ngspice's i(VDD) flows into the source, hence the sign)."""
    corner = corners.get(corner_name)
    inputs, outputs, states = dc_states(cell)
    steps = []
    for k, state in enumerate(states):
        steps += [f"alter V{p} = {v * corner.vdd:g}" for p, v in state.items()]
        steps += ["op", f"echo @@state {k} " + " ".join(f"$&v({p})" for p in outputs) + " $&i(VDD)"]
    deck = spice.fill("dc.sp", models=spice.models(corner.models), temp=corner.temp, vdd=corner.vdd,
                      includes=f".include {netlist.resolve()}",
                      sources="\n".join(f"V{p} {p} 0 0" for p in inputs),
                      instances=_instance_line("X1", cell, {p: p for p in inputs + outputs}, netlist),
                      steps="\n".join(steps))
    log = spice.run(deck, run_dir, f"dc_{cell}")
    found = {}
    for line in log.read_text().splitlines():
        words = line.split()
        if words[:1] == ["@@state"] and len(words) == 3 + len(outputs):
            found[int(words[1])] = [float(w) for w in words[2:]]
    if sorted(found) != list(range(len(states))):
        raise spice.SimError(f"dc_{cell}: ngspice printed {len(found)} of {len(states)} states; see {log}")
    levels = [dict(zip(outputs, found[k][:-1])) for k in range(len(states))]
    supply = [-found[k][-1] * 1e9 for k in range(len(states))]
    return {"vdd": corner.vdd, "states": states, "levels": levels, "supply_na": supply}


def run_dc_verilog(cell: str, states: list[dict[str, int]], run_dir: Path) -> list[dict[str, int]]:
    """Icarus on the behavioural model: its outputs in each input state."""
    inputs, outputs, _ = dc_states(cell)
    if not outputs:
        return [{} for _ in states]
    lines = ["`timescale 1ps/1ps", "module tb;"] + [f"  reg {p} = 0;" for p in inputs] + [f"  wire {p};" for p in outputs]
    lines.append(f"  {cell} X1(" + ", ".join(f".{p}({p})" for p in inputs + outputs) + ");")
    lines.append("  initial begin")
    for state in states:
        lines += [f"    {p} = {v};" for p, v in state.items()]
        lines.append(f"    #1000 $display(\"%b\", {{{', '.join(outputs)}}});")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return [dict(zip(outputs, row)) for row in _icarus(lines, [cell], run_dir, f"dc_{cell}")]


def compare_dc(cell: str, corner: str, netlist: Path, run_dir: Path) -> dict:
    """The DC bench: states whose output differs from the model or is not restored to its rail."""
    got = run_dc_spice(cell, corner, netlist, run_dir)
    model = run_dc_verilog(cell, got["states"], run_dir)
    vdd = got["vdd"]
    wrong = []
    for k, (levels, want) in enumerate(zip(got["levels"], model)):
        if any(want.get(p, -1) not in (0, 1) or abs(v - want[p] * vdd) > RAIL_TOLERANCE * vdd for p, v in levels.items()):
            wrong.append(k)
    if len(model) != len(got["states"]):
        wrong.append(min(len(model), len(got["states"])))
    return {"states": [" ".join(f"{p}={v}" for p, v in st.items()) or "-" for st in got["states"]],
            "levels": [{p: round(v, 4) for p, v in lv.items()} for lv in got["levels"]],
            "model": model, "mismatched_states": wrong,
            "supply_na": [round(i, 4) for i in got["supply_na"]],
            "supply_na_max": round(max(abs(i) for i in got["supply_na"]), 4)}
