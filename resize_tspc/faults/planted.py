"""Planted faults: each check proves it can fail.

Every fault is planted on a copy (build/faults/<fault>/), never on the sources,
and the named checks are run on it. A check catches a fault only by its own
finding: a DRC item of the rule at the planted place, an LVS mismatch (the
device, or the ports, planted where the fault says), an open node in the
extracted netlist, mismatched cycles of the function bench. A check that cannot
run (a tool missing, a crash, an unreadable report) stops the stage with one
line naming the fault and the check: it never reads as caught. A twin planted
just inside a check's limit must pass. The report lists every check's verdict.

No fault names its cell: each cell's spec.toml says which faults it hosts
([faults] planted) and which hook-up its Magic function bench takes ([benches] faults).

  stage faults -> build/faults/results.json, reports/faults.md
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

from resize_tspc.common import corners, errors, files, library, netlist, paths, procs, tech
from resize_tspc.kinds import spec as cellspec
from resize_tspc.signoff import checks, pex
from resize_tspc.signoff import stages as signoff
from resize_tspc.sim import function

FAULT_DIR = paths.BUILD / "faults"


@dataclass
class Verdict:
    check: str
    caught: bool
    detail: str
    twin: bool = False     # planted just inside the check's limit: it must pass


class CheckNotRun(errors.StageError):
    """A check of a fault that could not run: the faults stage stops, no fault reads caught."""


def _run_check(check: str, run: Callable, *args):
    """`run(*args)`, with any failure to run turned into one line naming the check."""
    try:
        return run(*args)
    except Exception as err:
        raise CheckNotRun(f"{check} could not run: {type(err).__name__}: "
                          f"{(str(err).splitlines() or [''])[0][:200]}") from None


def _read(cell: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(library.need(paths.GDS_DIR / f"{cell}.gds", "cells")))
    return layout, layout.top_cell()


def _write(layout: db.Layout, work: Path, cell: str) -> Path:
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{cell}.gds"
    layout.write(str(path))
    return path


def _cdl(cell: str, work: Path, text: str | None = None) -> Path:
    path = work / f"{cell}.cdl"
    path.write_text(text if text is not None else netlist.to_cdl(library.schematic(cell)))
    return path


def _pins(cell: str) -> dict[str, str]:
    """The pins a fault takes by role: the first input, clock and output of the cell's spec
    (empty where the cell has none), and the first device of its LVS netlist, so that a fault
    and its title name the same pins and device."""
    s = cellspec.get(cell)
    clocks, outputs = s.role("clock"), s.role("output")
    devices = netlist.folded(library.schematic(cell)).devices
    return {"input": s.inputs[0] if s.inputs else "", "clock": clocks[0] if clocks else "",
            "output": outputs[0] if outputs else "", "device": devices[0].name if devices else ""}


def _data_and_clock(cell: str) -> tuple[str, str]:
    pins = _pins(cell)
    if not pins["input"] or not pins["clock"]:
        raise errors.StageError(f"{cell}: the fault swaps an input and a clock pin; the cell's spec has "
                                f"input '{pins['input']}', clock '{pins['clock']}'")
    return pins["input"], pins["clock"]


LVS_CHECK = "kit LVS (run_lvs.py)"


def _lvs(gds: Path, cdl: Path, cell: str, work: Path, wanted: Callable[[checks.LvsFinding], bool] | None = None,
         check: str = LVS_CHECK, twin: bool = False) -> Verdict:
    """The cell's LVS on a copy; caught by a mismatch (one that `wanted` accepts, where given)."""
    result = _run_check(check, signoff.lvs_cell, cell, gds, cdl, work / "lvs")
    own = [f for f in result.findings if wanted is None or wanted(f)]
    caught = not result.clean and bool(own)
    detail = "; ".join(str(f) for f in own[:2]) if caught else \
        ("netlists match" if result.clean else f"other mismatch only: {result.summary(2)}")
    return Verdict(check, caught, detail, twin)


def _extraction(gds: Path, cdl: Path, cell: str, work: Path) -> Verdict:
    """kpex on a copy; caught by the open node its netlist shows (pex.OpenNetlist), never by a
    run of kpex that failed."""
    check = "extraction open-node check (kpex)"

    def open_node() -> pex.OpenNetlist | None:
        try:
            pex.extract(cell, gds, cdl, work / "pex" / f"{cell}.pex.spice", pins=library.schematic(cell).pins)
        except pex.OpenNetlist as err:
            return err
        return None

    found = _run_check(check, open_node)
    if found is None:
        return Verdict(check, False, "netlist accepted")
    return Verdict(check, True, str(found).split(": ", 1)[-1][:120])


def _function(bench_name: str, extracted: Path, cell: str, work: Path, how: str) -> Verdict:
    """The bench at the typical corner on a faulted netlist, against the Verilog model: caught by
    mismatched cycles only (a bench that cannot run stops the stage)."""
    bench = function.benches()[bench_name]
    typ = corners.typical().name
    freq = function.rated_mhz(cell, typ)
    label = f"function bench {bench_name} {typ} ({how})"
    _, _, mismatches, _ = _run_check(label, function.compare, bench, typ, {cell: extracted}, work / "function", freq)
    return Verdict(label, bool(mismatches), f"{len(mismatches)} of {bench.cycles} cycles differ")


def faults_bench(cell: str) -> str:
    """The name of the cell's Magic function bench: its spec's [benches] faults hook-up."""
    s = cellspec.get(cell)
    hookup = s.run("faults")
    if hookup is None:
        raise errors.StageError(f"cells/{cell}/spec.toml: benches.faults: the cell hosts a fault checked "
                                f"by a Magic function bench; name the hook-up it runs in")
    return s.bench_name(hookup)


def _magic_function(gds: Path, cell: str, work: Path, how: str) -> Verdict:
    extracted = _run_check(f"Magic RC extraction ({how})", pex.extract_magic, cell, gds,
                           work / "magic" / f"{cell}.spice")
    return _function(faults_bench(cell), extracted, cell, work, how)


def _swap_labels(cell: str, a: str, b: str, work: Path) -> Path:
    layout, top = _read(cell)
    for name in ("Metal1.text",):
        layer = layout.layer(*tech.LAYERS[name])
        for shape in top.shapes(layer).each():
            if shape.text_string in (a, b):
                shape.text_string = b if shape.text_string == a else a
    return _write(layout, work, cell)


# ---------------------------------------------------------------- the faults

def metal1_spacing(cell: str, work: Path) -> list[Verdict]:
    """The closest pair of side-by-side Metal1 shapes of the cell moved to 10 nm below M1.b."""
    layout, top = _read(cell)
    m1 = layout.layer(*tech.LAYERS["Metal1"])
    polys = list(db.Region(top.shapes(m1)).merged().each())
    target = tech.rule("M1_b") - 0.01
    best = None
    reach = round(1.0 / layout.dbu)
    for a in polys:
        for b in polys:
            ba, bb = a.bbox(), b.bbox()
            if ba.right <= bb.left and min(ba.top, bb.top) - max(ba.bottom, bb.bottom) > 0:
                # the facing distance of the shapes themselves (bounding boxes of L-shaped
                # wires can be 10 nm apart where the metal is not): moving b left closes it
                facing = db.Region(a).separation_check(db.Region(b), reach, False, db.Metrics.Projection)
                if facing.is_empty():
                    continue
                gap = min(ep.distance() for ep in facing.each()) * layout.dbu
                if gap > target and (best is None or gap < best[0]):
                    best = (gap, b)
    if best is None:
        raise errors.StageError(f"{cell}: no side-by-side Metal1 pair to move")
    gap, moved = best
    shift = round((gap - target) / layout.dbu)
    region = db.Region(top.shapes(m1))
    top.shapes(m1).clear()
    top.shapes(m1).insert((region - db.Region(moved)) + db.Region(moved.moved(-shift, 0)))
    # the planted place: where the moved shape now faces the rest of the Metal1 under M1.b
    planted = (db.Region(top.shapes(m1)) - db.Region(moved.moved(-shift, 0))).separation_check(
        db.Region(moved.moved(-shift, 0)), round(tech.rule("M1_b") / layout.dbu), False, db.Metrics.Projection)
    if planted.is_empty():
        raise errors.StageError(f"{cell}: the moved Metal1 shape faces no other under M1.b")
    place = planted.bbox().to_dtype(layout.dbu).enlarged(0.005, 0.005)
    gds = _write(layout, work, cell)
    check = "kit DRC (run_drc.py) M1.b"
    result = _run_check(check, checks.run_drc, gds, cell, work / "drc")
    rule = [i for i in result.items if i.rule == "M1.b"]
    here = [i for i in rule if i.box().overlaps(place) or place.contains(i.box().center())]
    return [Verdict(check, bool(here), f"M1.b items at the planted gap: {len(here)} of {len(rule)} "
                                       f"(gap {gap:.3f} -> {target:.3f} um at {place.center()})")]


def only_contact_removed(cell: str, work: Path) -> list[Verdict]:
    """The cell with the contacts of its NMOS source on the VSS rail removed: the source hangs
    open (in the inverter that is its only NMOS source)."""
    layout, top = _read(cell)
    m1 = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["Metal1"]))).merged()
    rail = m1.interacting(db.Region(db.Box(0, -10, 10, 10)))     # the VSS rail at y = 0
    cont = layout.layer(*tech.LAYERS["Cont"])
    band = tech.ROW.band_height
    removed = 0
    for shape in list(top.shapes(cont).each()):
        box = shape.dbbox()
        if band < box.center().y < tech.ROW.height / 2 and \
                not rail.interacting(db.Region(shape.bbox())).is_empty():
            top.shapes(cont).erase(shape)
            removed += 1
    if not removed:
        raise errors.StageError(f"{cell}: found no NMOS source contact to remove")
    gds = _write(layout, work, cell)
    cdl = _cdl(cell, work)
    return [_lvs(gds, cdl, cell, work), _extraction(gds, cdl, cell, work)]


def inputs_swapped(cell: str, work: Path) -> list[Verdict]:
    """The data input and clock pin labels of the cell swapped in its layout (not
    interchangeable inputs)."""
    gds = _swap_labels(cell, *_data_and_clock(cell), work)
    return [_lvs(gds, _cdl(cell, work), cell, work),
            _magic_function(gds, cell, work, "Magic RC of the faulted layout")]


def inner_node_cut(cell: str, work: Path) -> list[Verdict]:
    """The widest inner Metal1 node of the cell (no pin, no rail) cut in two by a slit."""
    layout, top = _read(cell)
    m1 = layout.layer(*tech.LAYERS["Metal1"])
    pins = db.Region(top.shapes(layout.layer(*tech.LAYERS["Metal1.pin"])))
    inner = [p for p in db.Region(top.shapes(m1)).merged().each()
             if pins.interacting(db.Region(p)).is_empty()]
    if not inner:
        raise errors.StageError(f"{cell}: no inner Metal1 node")
    node = max(inner, key=lambda p: p.bbox().height())
    box = node.bbox()
    slit = db.Box(box.left - 10, box.center().y - 100, box.right + 10, box.center().y + 100)
    region = db.Region(top.shapes(m1)) - db.Region(slit)
    top.shapes(m1).clear()
    top.shapes(m1).insert(region)
    gds = _write(layout, work, cell)
    cdl = _cdl(cell, work)
    return [_lvs(gds, cdl, cell, work), _extraction(gds, cdl, cell, work),
            _magic_function(gds, cell, work, "Magic RC of the faulted layout")]


def d_clk_swapped(cell: str, work: Path) -> list[Verdict]:
    """The data input and clock of the latch swapped: in the layout labels, and separately in
    the schematic."""
    data, clock = _data_and_clock(cell)
    gds = _swap_labels(cell, data, clock, work / "layout")
    verdicts = [_lvs(gds, _cdl(cell, work / "layout"), cell, work / "layout"),
                _magic_function(gds, cell, work / "layout", "Magic RC of the faulted layout")]
    verdicts = [Verdict(f"layout labels: {v.check}", v.caught, v.detail) for v in verdicts]
    header, body = netlist.to_cdl(library.schematic(cell)).split("\n", 1)
    swap = {data: clock, clock: data}
    body = re.sub(rf"\b({re.escape(data)}|{re.escape(clock)})\b", lambda m: swap[m.group(1)], body)
    (work / "schematic").mkdir(parents=True, exist_ok=True)
    cdl = _cdl(cell, work / "schematic", header + "\n" + body)
    lvs = _lvs(paths.GDS_DIR / f"{cell}.gds", cdl, cell, work / "schematic")
    return verdicts + [Verdict(f"schematic: {lvs.check}", lvs.caught, lvs.detail)]


# The W and L faults sit this many times the LVS tolerance off the drawn value, and their twins
# inside it (checks.LVS_MOS_RELATIVE_TOLERANCE: relative, of the mean of the two values).
PAST_TOLERANCE = 1.25
INSIDE_TOLERANCE = 0.75


def _parameter_changed(cell: str, parameter: str, factor: float, work: Path) -> tuple[Path, str]:
    """The cell's CDL with one parameter (W or L) of its first device times `factor`, written
    with enough digits to carry a change of a millionth."""
    text = netlist.to_cdl(library.schematic(cell))
    device = _pins(cell)["device"]
    line = re.compile(rf"^({re.escape(device)} .*\b{parameter}=)(\S+?)u\b", re.M)
    found = line.search(text)
    if not found:
        raise errors.StageError(f"{cell}: no {parameter} of {device} in its CDL")
    value = float(found.group(2)) * factor
    work.mkdir(parents=True, exist_ok=True)
    return _cdl(cell, work, line.sub(lambda m: f"{m.group(1)}{value:.10g}u", text, count=1)), f"{value:.10g}"


def _device_differs(cell: str) -> Callable[[checks.LvsFinding], bool]:
    """A finding on the planted device (KLayout reads the schematic's MP0 as P0)."""
    device = _pins(cell)["device"].upper()
    return lambda f: f.kind == "device" and f.schematic.upper() in (device, device[1:])


def _parameter_past_tolerance(cell: str, work: Path, parameter: str) -> list[Verdict]:
    gds = paths.GDS_DIR / f"{cell}.gds"
    tol = checks.LVS_MOS_RELATIVE_TOLERANCE
    verdicts = []
    for label, margin, twin in (("past", PAST_TOLERANCE, False), ("inside", INSIDE_TOLERANCE, True)):
        cdl, value = _parameter_changed(cell, parameter, 1 + margin * tol, work / label)
        v = _lvs(gds, cdl, cell, work / label, _device_differs(cell),
                 f"{LVS_CHECK}, {parameter} {value} um, {margin:g}x the tolerance {label}", twin)
        verdicts.append(v)
    return verdicts


def lvs_width_past_tolerance(cell: str, work: Path) -> list[Verdict]:
    """W of the cell's first device just past the LVS tolerance in its schematic; its twin
    just inside must pass."""
    return _parameter_past_tolerance(cell, work, "W")


def lvs_length_past_tolerance(cell: str, work: Path) -> list[Verdict]:
    """L of the cell's first device just past the LVS tolerance in its schematic; its twin
    just inside must pass."""
    return _parameter_past_tolerance(cell, work, "L")


def ports_swapped_in_subckt(cell: str, work: Path) -> list[Verdict]:
    """The first input and the first output swapped in the .subckt line of the cell's schematic
    (the body unchanged): the cell's ports in another order. The unbroken schematic is its twin."""
    pins = _pins(cell)
    a, b = pins["input"], pins["output"]
    if not a or not b:
        raise errors.StageError(f"{cell}: the fault swaps an input and an output port; the cell's spec has "
                                f"input '{a}', output '{b}'")
    header, body = netlist.to_cdl(library.schematic(cell)).split("\n", 1)
    words = header.split()
    i, j = words.index(a), words.index(b)
    words[i], words[j] = words[j], words[i]
    (work / "swapped").mkdir(parents=True, exist_ok=True)
    cdl = _cdl(cell, work / "swapped", " ".join(words) + "\n" + body)
    gds = paths.GDS_DIR / f"{cell}.gds"
    ports = lambda f: f.kind == "port" and {f.layout.upper(), f.schematic.upper()} == {a.upper(), b.upper()}
    (work / "unbroken").mkdir(parents=True, exist_ok=True)
    return [_lvs(gds, cdl, cell, work / "swapped", ports, f"{LVS_CHECK}, .subckt {' '.join(words[2:])}"),
            _lvs(gds, _cdl(cell, work / "unbroken"), cell, work / "unbroken", None,
                 f"{LVS_CHECK}, .subckt {header.split(' ', 2)[2]} (twin: the schematic as drawn)", True)]


def lef_pin_moved(cell: str, work: Path) -> list[Verdict]:
    """The rectangle(s) of the cell's first input pin in a copy of the library LEF moved 1 um
    to the right."""
    from resize_tspc.views import lef, viewcheck
    pin = _pins(cell)["input"]
    if not pin:
        raise errors.StageError(f"{cell}: the fault moves an input pin; the cell's spec has none")
    text = (paths.LIB_DIR / lef.LEF_NAME).read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}$", text, re.S | re.M)
    found = macro and re.search(rf"^  PIN {re.escape(pin)}\n.*?^  END {re.escape(pin)}$", macro.group(0), re.S | re.M)
    if not found:
        raise errors.StageError(f"{cell}: no pin {pin} in lib/{lef.LEF_NAME} to move")
    moved = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;",
                   lambda m: f"RECT {float(m.group(1)) + 1:.3f} {m.group(2)} {float(m.group(3)) + 1:.3f} {m.group(4)} ;",
                   found.group(0))
    broken = text.replace(macro.group(0), macro.group(0).replace(found.group(0), moved))
    if broken == text:
        raise errors.StageError(f"{cell}: no pin {pin} rectangle in lib/{lef.LEF_NAME} to move")
    work.mkdir(parents=True, exist_ok=True)
    (work / lef.LEF_NAME).write_text(broken)
    check = "LEF-vs-layout pin check"
    problems = _run_check(check, viewcheck.lef_pin_problems, broken, paths.GDS_DIR)
    own = [p for p in problems if p.startswith(f"{cell}.{pin}:")]
    return [Verdict(check, bool(own), "; ".join(own or problems)[:120] or "no problem found")]


def liberty_delay_halved(cell: str, work: Path) -> list[Verdict]:
    """Every cell_rise value of the cell in a copy of the typical Liberty halved."""
    from resize_tspc.views import liberty, viewcheck
    text = (paths.LIB_DIR / f"{liberty.file_name(corners.typical().name)}.lib").read_text()
    block = viewcheck.cell_block(text, cell)
    def halve(m):
        rows = re.sub(r"[-0-9.e]+", lambda v: f"{float(v.group(0)) / 2:.6g}", m.group(2))
        return m.group(1) + rows
    halved = re.sub(r"(cell_rise \(\w+\) \{.*?values \()(.*?\))", halve, block, flags=re.S)
    if halved == block:
        raise errors.StageError(f"{cell}: no cell_rise table to halve")
    broken = text.replace(block, halved)
    work.mkdir(parents=True, exist_ok=True)
    (work / "halved.lib").write_text(broken)
    check = "off-grid arc re-simulation (10%)"
    results = _run_check(check, viewcheck.off_grid_arc, cell, broken, paths.CELLS_DIR, paths.PEX_DIR, work / "arc")
    bad = _run_check(check, viewcheck.arc_disagreements, results)
    own = [b for b in bad if b.startswith("cell_rise")]
    return [Verdict(check, bool(own), "; ".join(own or bad)[:120] or "all within 10%")]


# ---------------------------------------------------------------- the registry

@dataclass(frozen=True)
class Fault:
    key: str              # numbered: the order of the report, results.json, build/faults/<key>/, test ids
    description: str      # {input}, {clock}: the hosting cell's pins of those roles
    plant: Callable[[str, Path], list[Verdict]]
    magic_bench: bool = False   # a check is the cell's Magic function bench: the control runs it unbroken
    where: str = ""             # said after the cell in the title

    @property
    def name(self) -> str:
        """The name a cell's spec.toml plants it by (faults.planted)."""
        return self.key.split("_", 1)[1]

    def title(self, cell: str) -> str:
        """The report's line: what is broken, and in which cell."""
        return f"{self.description.format(**_pins(cell))} ({', '.join(filter(None, (cell, self.where)))})"


FAULTS: dict[str, Fault] = {f.key: f for f in (
    Fault("1_metal1_spacing", "Metal1 spacing cut 10 nm below M1.b", metal1_spacing),
    Fault("2_only_contact_removed", "only contacts of the NMOS source removed", only_contact_removed),
    Fault("3_inputs_swapped", "{input} and {clock} labels swapped in the layout", inputs_swapped, magic_bench=True),
    Fault("4_inner_node_cut", "inner node cut in Metal1", inner_node_cut, magic_bench=True),
    Fault("5_d_clk_swapped", "{input} and {clock} swapped, layout labels and schematic", d_clk_swapped,
          magic_bench=True),
    Fault("6_lef_pin_moved", "LEF pin {input} moved 1 um off its shape", lef_pin_moved),
    Fault("7_liberty_delay_halved", "Liberty cell_rise halved", liberty_delay_halved, where="typical"),
    Fault("8_lvs_width_past_tolerance", f"W of {{device}} {PAST_TOLERANCE:g}x the LVS tolerance off, twin "
          f"{INSIDE_TOLERANCE:g}x", lvs_width_past_tolerance, where="schematic"),
    Fault("9_lvs_length_past_tolerance", f"L of {{device}} {PAST_TOLERANCE:g}x the LVS tolerance off, twin "
          f"{INSIDE_TOLERANCE:g}x", lvs_length_past_tolerance, where="schematic"),
    Fault("10_ports_swapped_in_subckt", "{input} and {output} swapped in the .subckt line", ports_swapped_in_subckt,
          where="schematic"),
)}


def planted(cells_dir: Path | None = None) -> list[tuple[str, str]]:
    """(fault key, hosting cell) of every fault, in the registry's order, from the cells' specs.
    One line and no run when a spec names an unknown fault or a fault has not exactly one host
    (results and build folders are per fault)."""
    by_name = {f.name: f.key for f in FAULTS.values()}
    hosts: dict[str, list[str]] = {key: [] for key in FAULTS}
    for s in cellspec.every(cells_dir):
        for name in s.faults:
            if name not in by_name:
                raise errors.StageError(f"cells/{s.name}/spec.toml: faults.planted: '{name}' is not a planted "
                                        f"fault (have: {', '.join(by_name)})")
            hosts[by_name[name]].append(s.name)
    for key, cells in hosts.items():
        if len(cells) != 1:
            where = f"by {', '.join(cells)}" if cells else "by no cell"
            raise errors.StageError(f"planted fault '{FAULTS[key].name}' is hosted {where}: name it in "
                                    f"faults.planted of exactly one cell's spec.toml")
    pairs = [(key, cells[0]) for key, cells in hosts.items()]
    for key, cell in pairs:
        if FAULTS[key].magic_bench:
            faults_bench(cell)       # a missing [benches] faults stops here, before any run
    return pairs


def control(pairs: list[tuple[str, str]], work: Path) -> list[Verdict]:
    """No fault: the unbroken layouts of every cell hosting a fault checked by a Magic function
    bench must pass that bench, or a 'caught' verdict could come from the bench rather than the fault."""
    verdicts = []
    for cell in sorted({cell for key, cell in pairs if FAULTS[key].magic_bench}):
        v = _magic_function(paths.GDS_DIR / f"{cell}.gds", cell, work / cell, "Magic RC, unbroken layout")
        verdicts.append(Verdict(v.check, v.caught, v.detail))
    return verdicts


def _run_one(pair: tuple[str, str]) -> dict:
    key, cell = pair
    fault = FAULTS[key]
    start = time.monotonic()
    try:
        verdicts = fault.plant(cell, FAULT_DIR / key)
    except CheckNotRun as err:
        raise errors.StageError(f"fault {key} ({fault.title(cell)}): {err}") from None
    return {"fault": key, "title": fault.title(cell), "seconds": round(time.monotonic() - start, 1),
            "caught": any(v.caught for v in verdicts if not v.twin),
            "twins_pass": all(not v.caught for v in verdicts if v.twin),
            "checks": [v.__dict__ for v in verdicts]}


def fault_inputs() -> list[Path]:
    """What the faults' verdicts are made from: the drawn and extracted cells, their sources,
    the committed views the view checks read, and the benches."""
    names = library.cell_names()
    return [paths.LIBRARY_GDS, *(paths.PEX_DIR / f"{n}.pex.spice" for n in names),
            *(p for n in names for p in library.cell_sources(n, ".v")),
            *sorted(p for p in paths.LIB_DIR.iterdir() if p.suffix in (".lef", ".lib")), *library.bench_sources()]


def stage_faults() -> dict:
    pairs = planted()
    library.need(paths.LIBRARY_GDS, "cells")          # the layouts and netlists of today's sources
    for name in library.cell_names():
        library.need(paths.PEX_DIR / f"{name}.pex.spice", "pex")
    try:
        clean = control(pairs, FAULT_DIR / "0_control")
    except CheckNotRun as err:
        raise errors.StageError(f"control (no fault): {err}") from None
    false_alarms = [v.check for v in clean if v.caught]
    if false_alarms:
        raise errors.StageError(f"function bench fails on unbroken layouts: {false_alarms}")
    print(f"[faults] control: unbroken layouts pass {len(clean)} Magic-extracted function benches", flush=True)
    results = {}
    with procs.process_pool(library.jobs()) as pool:
        futures = [pool.submit(_run_one, pair) for pair in pairs]
        try:
            for future in futures:
                res = future.result()
                caught = [c["check"] for c in res["checks"] if c["caught"] and not c["twin"]]
                print(f"[faults] {res['fault']}: {'caught by ' + '; '.join(caught) if caught else 'SLIPPED THROUGH'}"
                      f"{'' if res['twins_pass'] else '; a twin inside the limit was flagged'} ({res['seconds']} s)",
                      flush=True)
                results[res["fault"]] = res
        finally:                 # a fault that stopped the stage: the ones not started never start
            for future in futures:
                future.cancel()
    files.write_json(FAULT_DIR / "results.json", results, made_from=fault_inputs())
    _write_report(results)
    slipped = [k for k, r in results.items() if not r["caught"]]
    if slipped:
        raise errors.StageError(f"planted fault(s) not caught: {', '.join(slipped)}")
    flagged = [k for k, r in results.items() if not r["twins_pass"]]
    if flagged:
        raise errors.StageError(f"twin(s) planted inside the limit flagged: {', '.join(flagged)}")
    return results


def _verdict_word(check: dict) -> str:
    if check["twin"]:
        return "twin FLAGGED" if check["caught"] else "twin passed"
    return "caught" if check["caught"] else "passed"


def _write_report(results: dict) -> None:
    lines = ["# Planted faults", "",
             "Each fault is planted on a copy (build/faults/) and the named checks run on it "
             "(`python -m resize_tspc faults`). A check catches a fault only by its own finding (the "
             "detail names it); a twin (just inside a check's limit, or the copy unbroken) must pass. The W and L "
             f"faults sit {PAST_TOLERANCE:g}x KLayout's default device tolerance (relative "
             f"{checks.LVS_MOS_RELATIVE_TOLERANCE:g} of the mean; the kit's LVS deck sets none for MOS "
             f"devices) off the drawn value, their twins {INSIDE_TOLERANCE:g}x. "
             "Regenerated by the flow; figures from its last run.", "",
             "| fault | check | verdict | detail |", "|---|---|---|---|"]
    for key, res in results.items():
        for k, c in enumerate(res["checks"]):
            lines.append(f"| {res['title'] if k == 0 else ''} | {c['check']} | "
                         f"{_verdict_word(c)} | {c['detail'].replace('|', '/')} |")
    files.write_text(report_path(), "\n".join(lines) + "\n")


def report_path() -> Path:
    return files.reports_dir() / "faults.md"
