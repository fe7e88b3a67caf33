"""Checks of the library views against their sources, read back from the written text
(independent of the writers in lef.py and liberty.py):

- every LEF pin rectangle lies on Metal1 of the same net in the cell's layout, and the
  net's Metal1 is all pin;
- one timing arc re-simulated off the table grid agrees with the table's interpolation.
Used by the tests and by the planted faults (faults.py).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import numpy as np

from resize_tspc.common import corners, tech
from resize_tspc.views import characterise as ch

ARC_TOLERANCE = 0.10      # re-simulated arc vs table interpolation


def parse_lef_pins(text: str) -> dict[str, dict[str, list[tuple[float, ...]]]]:
    """{macro: {pin: [rects]}} read back from the LEF text."""
    macros: dict = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        pins = {}
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", m.group(2), re.S | re.M):
            pins[p.group(1)] = [tuple(map(float, r)) for r in
                                re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", p.group(2))]
        macros[m.group(1)] = pins
    return macros


def label_nets(gds: Path) -> dict[str, db.Region]:
    """Metal1 of each labelled net by flood fill over merged Metal1/Via1/Metal2 polygons."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    get = lambda name: db.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS[name]))).merged()
    m1, v1, m2 = get("Metal1"), get("Via1"), get("Metal2")
    texts = [(s.text.string, s.text.trans.disp) for s in top.shapes(ly.layer(*tech.LAYERS["Metal1.text"])).each()]
    nets = {}
    for name, at in texts:
        m1_net = m1.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
        while True:
            m2_net = m2.interacting(v1.interacting(m1_net))
            grown = m1.interacting(v1.interacting(m2_net)) + m1_net
            if grown.merged().area() == m1_net.merged().area():
                break
            m1_net = grown.merged()
        nets[name] = m1_net
    return nets


def lef_pin_problems(lef_text: str, gds_dir: Path) -> list[str]:
    """Every pin rectangle off its net, every net Metal1 left out of its pin."""
    problems = []
    for name, pins in parse_lef_pins(lef_text).items():
        nets = label_nets(gds_dir / f"{name}.gds")
        for pin, rects in pins.items():
            if not rects:
                problems.append(f"{name}.{pin}: no shape")
                continue
            if pin not in nets:
                problems.append(f"{name}.{pin}: no such label in the layout")
                continue
            covered = db.Region()
            for x1, y1, x2, y2 in rects:
                r = db.Region(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
                if not (r - nets[pin]).is_empty():
                    problems.append(f"{name}.{pin}: {r} not on its net")
                covered += r
            if not (nets[pin] - covered).is_empty():
                problems.append(f"{name}.{pin}: Metal1 of the net missing from the pin")
    return problems


def cell_block(text: str, cell: str) -> str:
    m = re.search(rf"^  cell \({cell}\) \{{\n.*?^  \}}\n", text, re.S | re.M)
    if not m:
        raise ch.CharError(f"{cell}: no cell group in the Liberty text")
    return m.group(0)


def timing_tables(block: str, timing_of: str) -> dict:
    """cell_rise etc. of the timing group related to `timing_of`, with their indexes."""
    m = re.search(rf'timing \(\) \{{\n\s+related_pin : "{timing_of}";(.*?)\n      \}}', block, re.S)
    if not m:
        raise ch.CharError(f"no timing group related to {timing_of}")
    out = {}
    for name, body in re.findall(r"(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{(.*?)\}",
                                 m.group(1), re.S):
        idx = re.findall(r'index_\d \("([^"]*)"\)', body)
        rows = re.findall(r'"([-0-9.e, ]+)"', body.split("values")[1])
        out[name] = ([list(map(float, i.split(","))) for i in idx],
                     np.array([list(map(float, r.split(","))) for r in rows]))
    return out


def bilinear(xs, ys, table, x, y) -> float:
    i = min(max(np.searchsorted(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(np.searchsorted(ys, y) - 1, 0), len(ys) - 2)
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - fx) * (1 - fy) * table[i, j] + fx * (1 - fy) * table[i + 1, j]
                 + (1 - fx) * fy * table[i, j + 1] + fx * fy * table[i + 1, j + 1])


def off_grid_arc(cell: str, lib_text: str, cells_dir: Path, pex_dir: Path, run_dir: Path,
                 corner: str | None = None) -> list[tuple[str, float, float]]:
    """(table name, simulated ns, interpolated ns) of one arc at a slew and load between
    index points (inside, off every index), at the typical corner unless given."""
    corner = corner or corners.typical().name
    slews, loads, _ = ch.indexes(corner)
    slew, load = (slews[2] * slews[3]) ** 0.5, (loads[2] + loads[3]) / 2
    spec = ch.cell_spec(cells_dir, cell)
    netlist = pex_dir / f"{cell}.pex.spice"
    if spec.module.LIBERTY == "combinational":
        pin = spec.inputs[0]
        sim = ch.comb_arc(spec, pin, netlist, corner, run_dir, slews=[slew], loads=[load])["tables"]
    else:
        pin = "CLK"
        sim = ch.clk_to_q(spec, netlist, corner, run_dir, slews=[slew], loads=[load])["tables"]
    tables = timing_tables(cell_block(lib_text, cell), pin)
    out = []
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        idx, table = tables[name]
        xs, ys = idx if idx else (slews, loads)
        out.append((name, sim[name][0][0], bilinear(np.array(xs), np.array(ys), table, slew, load)))
    return out


def arc_disagreements(results: list[tuple[str, float, float]]) -> list[str]:
    return [f"{name}: simulated {got:.4f} ns, table {want:.4f} ns" for name, got, want in results
            if abs(got - want) > ARC_TOLERANCE * want]


# ---------------------------------------------------------------- Liberty regeneration --
#
# ngspice's results differ in the last digits from one machine to another: the PSP models
# call libm, whose exp/log take other code paths on other CPUs (with FMA and AVX2 turned
# off through GLIBC_TUNABLES, dff9_1's leakage moves in the 5th digit; the CI machine
# printed 58.95 where ours printed 58.948). So the regenerated Liberty must equal the
# committed one in every word and within LIB_REL_TOLERANCE in every number. Measured
# (typical corner, whole library, FMA/AVX2 off vs on): 260 of 3883 numbers moved, the
# largest delay, slew or leakage by 0.23%, a bisected hold by 1.3 ps and internal energies
# by up to 0.035 fJ (11% of a D-pin's 0.06 fJ). 1% is four times the largest, and fifty
# times below a halved delay.
LIB_REL_TOLERANCE = 0.01
# internal energies (pJ; they cross zero) may differ by this much: 0.1 fJ, 1% of a
# latch's energy per clock cycle
POWER_FLOOR_PJ = 1e-4
# a bisected limit (setup, hold, pulse width, min period) may land one step away
BISECTION_STEP_NS = ch.RESOLUTION * 1e9
_NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![\w.])")
_BISECTED = re.compile(r"constraint|min_period")


def _numbers_by_line(text: str):
    """(skeleton, [(line number, group name, values, exact)]) of a Liberty text: the
    skeleton is the text with every number replaced by '#'; values are grouped by table or
    line; group heads and table indexes are `exact` (they must not move at all)."""
    skeleton, groups, group, name = [], [], None, ""
    for k, line in enumerate(text.splitlines(), 1):
        skeleton.append(_NUMBER.sub("#", line))
        head = re.match(r"\s*(\w+) \((\w+)\) \{", line)
        if head:
            name = head.group(1)
        nums = [float(x) for x in _NUMBER.findall(line)]
        if not nums or "index_" in line or head:
            group = None
            if nums:
                groups.append((k, line.strip().split()[0], nums, True))
            continue
        in_values = line.strip().startswith('"') or "values" in line
        if in_values:
            if group is None:
                group = (k, name, [], False)
                groups.append(group)
            group[2].extend(nums)
        else:
            group = None
            groups.append((k, line.strip().split()[0], nums, False))
    return skeleton, groups


def liberty_differences(new: str, committed: str, rel: float = LIB_REL_TOLERANCE) -> list[str]:
    """Every place where `new` differs from `committed`: any word, or a number by more
    than `rel` of itself (or than one bisection step for bisected limits, or than
    POWER_FLOOR_PJ for energies, which cross zero)."""
    sk_new, g_new = _numbers_by_line(new)
    sk_old, g_old = _numbers_by_line(committed)
    for k, (a, b) in enumerate(zip(sk_new, sk_old), 1):
        if a != b:
            return [f"line {k}: '{a.strip()}' where the committed file has '{b.strip()}'"]
    if len(sk_new) != len(sk_old):
        return [f"{len(sk_new)} lines where the committed file has {len(sk_old)}"]
    problems = []
    for (line, name, xs, exact), (_, _, ys, _) in zip(g_new, g_old):
        floor = (BISECTION_STEP_NS if _BISECTED.search(name)
                 else POWER_FLOOR_PJ if name in ("rise_power", "fall_power") else 0.0)
        for x, y in zip(xs, ys):
            if (x != y) if exact else abs(x - y) > max(rel * abs(y), floor) + 1e-12:
                problems.append(f"line {line} ({name}): {x:g} where the committed file has {y:g}")
    return problems
