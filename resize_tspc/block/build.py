"""Stage `block`: OpenROAD places and routes a block of our cells; the merged GDS is signed off.

  blocks/<name>/<name>.v, <name>.sdc, config.toml (tap, fill and clock-tree cells), blocks/flow.tcl,
  lib/rtspc.lef, lib/rtspc_*.lib
    -> build/block/<name>/   OpenROAD DEF/ODB/netlist, logs, route DRC report
    -> build/block/<name>.gds   routed DEF + every cell's GDS, merged with KLayout
    -> build/block/<name>/drc, lvs   the kit's run_drc.py --no_density and run_lvs.py
    -> build/block/<name>/results.json, reports/block.md, reports/block.png
"""
from __future__ import annotations

import json
import os
import re
import shutil
import time
import tomllib
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from resize_tspc.common import corners, errors, files, library, netlist, paths, procs, tech
from resize_tspc.kinds import spec as cellspec
from resize_tspc.signoff import checks

BLOCKS_DIR = paths.BLOCKS_DIR
FLOW_TCL = BLOCKS_DIR / "flow.tcl"
STA_TCL = BLOCKS_DIR / "sta.tcl"
LIB_DIR = paths.LIB_DIR
LEF = LIB_DIR / "rtspc.lef"
BLOCK_BUILD = paths.BUILD / "block"
DEFAULT_BLOCK = "tspc_demo"
TECH_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")


class BlockError(RuntimeError):
    """The block flow could not run, or its result is wrong."""


@dataclass
class Settings:
    """Floorplan knobs of one block (blocks/<name>/block.json)."""
    utilization: float = 50.0     # % of the core given to cells by the floorplan
    density: float = 0.6          # global placement target density


def _settings(name: str) -> Settings:
    path = BLOCKS_DIR / name / "block.json"
    return Settings(**json.loads(path.read_text())) if path.exists() else Settings()


# --- the cells the flow places besides the block's Verilog: blocks/<name>/config.toml ----------

CONFIG = "config.toml"


@dataclass(frozen=True)
class Config:
    """What the flow instantiates besides the block's Verilog: the tap (also the row end cap), the
    fillers (widest first), the clock-tree root buffer and the buffers CTS may use."""
    tap: str
    fill: tuple[str, ...]
    cts_root: str
    cts_buffers: tuple[str, ...]

    def env(self) -> dict[str, str]:
        """The flow's inputs (blocks/flow.tcl reads them as $::env(...); lists as Tcl lists)."""
        return {"TAP_CELL": self.tap, "FILL_CELLS": " ".join(self.fill),
                "CTS_ROOT_BUF": self.cts_root, "CTS_BUF_LIST": " ".join(self.cts_buffers)}


# key -> (a list of cells?, what each cell must be)
_CONFIG_KEYS = {"tap": (False, "tap"), "fill": (True, "fill"),
                "cts_root": (False, "buffer"), "cts_buffers": (True, "buffer")}


def _is_buffer(s: cellspec.CellSpec) -> bool:
    """A combinational cell whose one output follows its one input (X = A)."""
    return (s.kind == "comb" and len(s.inputs) == 1 and len(s.outputs) == 1
            and s.function.replace(" ", "") == f"{s.outputs[0]}={s.inputs[0]}")


def read_config(name: str, blocks_dir: Path | None = None, cells_dir: Path | None = None) -> Config:
    """blocks/<name>/config.toml, checked against the library's cell specs; BlockError (one line
    naming the file and the key) when a key is missing or unknown or a cell does not fit."""
    path = (blocks_dir or BLOCKS_DIR) / name / CONFIG
    where = f"blocks/{name}/{CONFIG}"
    if not path.is_file():
        raise BlockError(f"{where} is missing: it names the tap, fill and clock-tree cells of the block")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise BlockError(f"{where}: {err}") from None
    unknown = sorted(set(data) - set(_CONFIG_KEYS))
    if unknown:
        raise BlockError(f"{where}: {unknown[0]}: unknown key (have: {', '.join(_CONFIG_KEYS)})")
    missing = [k for k in _CONFIG_KEYS if k not in data]
    if missing:
        raise BlockError(f"{where}: {missing[0]}: missing (keys: {', '.join(_CONFIG_KEYS)})")
    library_cells = cellspec.names(cells_dir)
    values: dict[str, str | tuple[str, ...]] = {}
    for key, (many, what) in _CONFIG_KEYS.items():
        value = data[key]
        cells = value if many else [value]
        if not isinstance(cells, list) or not all(isinstance(c, str) for c in cells) or not cells:
            form = "a list of cell names" if many else "a cell name"
            raise BlockError(f"{where}: {key}: {value!r} is not {form}")
        if len(set(cells)) != len(cells):
            raise BlockError(f"{where}: {key}: names a cell twice")
        for cell in cells:
            if cell not in library_cells:
                raise BlockError(f"{where}: {key}: '{cell}' is not a cell of the library")
            spec = cellspec.get(cell, cells_dir)
            if not (_is_buffer(spec) if what == "buffer" else spec.kind == what):
                raise BlockError(f"{where}: {key}: '{cell}' is not a {what} cell (its kind is {spec.kind})")
        if key == "fill":
            sites = [cellspec.get(c, cells_dir).layout.get("sites", 0) for c in cells]
            if sites != sorted(sites, reverse=True):
                raise BlockError(f"{where}: fill: put the widest filler first (sites {sites})")
        values[key] = tuple(cells) if many else cells[0]
    return Config(**values)


def _sources(name: str) -> tuple[Path, Path]:
    verilog, sdc = BLOCKS_DIR / name / f"{name}.v", BLOCKS_DIR / name / f"{name}.sdc"
    for path in (verilog, sdc):
        if not path.exists():
            raise BlockError(f"block {name}: {path} is missing")
    return verilog, sdc


def liberty_files() -> dict[str, Path]:
    """Our Liberty of every corner the block is timed at (a wire-RC set in spec/corners.toml)."""
    return {name: LIB_DIR / f"{c.liberty}.lib" for name, c in corners.timed_in_block().items()}


def _wire_env(corner: str) -> dict[str, str]:
    """The wire-RC set of a corner for OpenROAD's set_wire_rc: SIGNAL_LAYER, CLOCK_LAYER."""
    rc = corners.wire_rc(corners.get(corner).wire_rc)
    return {"SIGNAL_LAYER": rc["signal_layer"], "CLOCK_LAYER": rc["clock_layer"]}


def _need_views(lef: Path, libs: dict[str, Path]) -> None:
    for path in (lef, *libs.values()):
        if not path.exists():
            raise BlockError(f"{path} is missing: the library views (LEF, Liberty) are made by the views stage")


def _openroad(script: Path, env: dict[str, str], log: Path) -> str:
    """One OpenROAD run in batch mode; its log is kept and returned."""
    exe = shutil.which("openroad")
    if not exe:
        raise BlockError("openroad is not on PATH")
    proc = procs.run([exe, "-no_init", "-no_splash", "-exit", str(script)], env={**tech.kit_env(), **env})
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0 or re.search(r"^\[ERROR ", text, re.M):
        last = [ln for ln in text.splitlines() if "ERROR" in ln or ln.startswith("Error")][-1:] or ["no message"]
        raise BlockError(f"openroad {script.name} failed (exit {proc.returncode}): {last[0]}; see {log}")
    return text


# --- place and route -----------------------------------------------------------------------

_STEP = re.compile(r"^@@step (\S+) ([\d.]+)$", re.M)


def place_and_route(name: str, out: Path, lef: Path, libs: dict[str, Path]) -> dict:
    verilog, sdc = _sources(name)
    s = _settings(name)
    config = read_config(name)
    out.mkdir(parents=True, exist_ok=True)
    env = {"BLOCK": name, "OUT": str(out.resolve()), "VERILOG": str(verilog), "SDC": str(sdc),
           "TECH_LEF": str(tech.kit_path(*TECH_LEF)), "LEF": str(lef.resolve()),
           # every timed corner's Liberty; CTS and repair see them all, wires as at the first
           "CORNERS": " ".join(libs), "LIBS": " ".join(str(p.resolve()) for p in libs.values()),
           **_wire_env(next(iter(libs))),
           "UTILIZATION": str(s.utilization), "DENSITY": str(s.density),
           **config.env()}
    text = _openroad(FLOW_TCL, env, out / "openroad.log")
    steps = {m.group(1): float(m.group(2)) for m in _STEP.finditer(text)}
    area = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", text)
    wire = re.findall(r"^Total wire length = ([\d.]+) um", text, re.M)
    drvs = re.findall(r"Number of violations = (\d+)", text)
    core = re.search(r"@@core ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", text)
    die = re.search(r"@@die ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", text)
    if not (area and wire and drvs and core and die):
        raise BlockError(f"openroad log lacks area, wire length or violation count; see {out / 'openroad.log'}")
    return {"steps_s": steps, "cell_area_um2": float(area[-1][0]), "utilization_pct": float(area[-1][1]),
            "wire_length_um": float(wire[-1]), "route_violations": int(drvs[-1]),
            "core_um": [float(v) for v in core.groups()], "die_um": [float(v) for v in die.groups()],
            "cells": _cell_counts(out / f"{name}.def"), "cts_cells": _cts_cells(out / f"{name}.def"),
            "hold_buffers": len(re.findall(r"^\s*-\s+(?!clkbuf_|clkload)\S+\s+\S+\s+\+ SOURCE TIMING", (out / f"{name}.def").read_text(), re.M))}


def _cts_cells(def_path: Path) -> int:
    """Buffers and dummy loads that TritonCTS added (its instance names)."""
    return len(re.findall(r"^\s*-\s+(?:clkbuf_|clkload)\S*\s", def_path.read_text(), re.M))


def _cell_counts(def_path: Path) -> dict[str, int]:
    """Instances per master, from the routed DEF's COMPONENTS section."""
    text = def_path.read_text()
    section = text[text.index("COMPONENTS"):text.index("END COMPONENTS")]
    counts: dict[str, int] = {}
    for master in re.findall(r"^\s*-\s+\S+\s+(\S+)", section, re.M):
        counts[master] = counts.get(master, 0) + 1
    return dict(sorted(counts.items()))


# --- merge: routed DEF + every cell's layout ---------------------------------------------------

def merge_gds(name: str, def_path: Path, lefs: list[Path], cells_gds: Path, out: Path) -> Path:
    """Read the DEF through the kit's LEF/DEF set-up (sg13g2.lyt, sg13g2.map), then replace each
    library cell's LEF abstract by its drawn layout from the cell GDS."""
    import klayout.db as db
    lyt = tech.kit_path(*tech.KLAYOUT_TECH, "sg13g2.lyt")
    kit = db.Technology()
    kit.load(str(lyt))
    options = kit.load_layout_options
    config = options.lefdef_config
    config.map_file = str(tech.kit_path(*tech.KLAYOUT_TECH, "sg13g2.map"))
    config.lef_files = [str(p.resolve()) for p in lefs]
    config.read_lef_with_def = False
    layout = db.Layout()
    layout.read(str(def_path), options)
    cells = db.Layout()
    cells.read(str(cells_gds))
    names = {c.name for c in cells.each_cell()}
    for cell in layout.each_cell():
        if cell.name in names:
            cell.clear()                      # drop the LEF abstract, keep its instances
    layout.read(str(cells_gds))               # same-named cells are filled from the cell GDS
    top = layout.cell(name)
    if top is None:
        raise BlockError(f"{def_path} holds no top cell {name}")
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.delete()                     # library cells the block does not use
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    layout.write(str(tmp))
    tmp.replace(out)
    return out


# --- LVS schematic: the OpenROAD netlist with our cells' schematics as subcircuits ------------

_INST = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", re.M | re.S)
_CONN = re.compile(r"\.(\w+)\s*\(\s*(.*?)\s*\)")


def _pin_kinds(cell: str) -> dict[str, str]:
    return cellspec.get(cell).pins


def _net(text: str) -> str:
    return text.strip().lstrip("\\").strip()


def verilog_to_cdl(verilog: Path, top: str, out: Path) -> dict[str, int]:
    """CDL of the routed netlist (write_verilog -include_pwr_gnd). Cells without devices (tap,
    fill) are left out: they hold no device to compare, and their rails are part of VDD/VSS."""
    text = verilog.read_text()
    m = re.search(rf"module\s+{re.escape(top)}\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not m:
        raise BlockError(f"{verilog}: no module {top}")
    body = m.group(2)
    ports: list[str] = []
    for kind, rng, names in re.findall(r"^\s*(input|output|inout)\s*(\[\d+:\d+\])?\s*([^;]+);", body, re.M):
        for port in (p.strip() for p in names.split(",")):
            if rng:
                hi, lo = map(int, rng[1:-1].split(":"))
                ports += [f"{port}[{i}]" for i in range(min(hi, lo), max(hi, lo) + 1)]
            else:
                ports.append(port)
    ours = set(library.cell_names())
    used: dict[str, int] = {}
    lines = []
    for master, inst, conns in _INST.findall(body):
        if master not in ours:
            if master in ("input", "output", "inout", "wire", "assign"):
                continue
            raise BlockError(f"{verilog}: instance {inst} of {master}, which is not an rtspc cell")
        cell = library.schematic(master)
        if not cell.devices:
            continue
        pinmap = {p: _net(n) for p, n in _CONN.findall(conns) if _net(n)}
        spec = _pin_kinds(master)
        floating = [p for p in cell.pins if p not in pinmap and spec.get(p) != "output"]
        if floating:
            raise BlockError(f"{verilog}: {inst} ({master}) leaves {floating} unconnected")
        for p in cell.pins:          # an open output (a CTS dummy load) is a net of its own
            pinmap.setdefault(p, f"{_net(inst)}.{p}.open")
        lines.append(f"X{_net(inst)} {' '.join(pinmap[p] for p in cell.pins)} {master}")
        used[master] = used.get(master, 0) + 1
    subckts = "".join(netlist.to_cdl(library.schematic(c)) for c in sorted(used))
    cdl = f"* {top}: routed netlist from OpenROAD, our cells' schematics as subcircuits\n{subckts}" \
          f".subckt {top} {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends\n"
    files.write_text(out, cdl)
    return used


# --- timing -----------------------------------------------------------------------------------

def timing(name: str, out: Path, lef: Path, corner: str, lib: Path, sdc: Path | None = None) -> dict:
    sdc = sdc or _sources(name)[1]
    env = {"BLOCK": name, "ODB": str((out / f"{name}.odb").resolve()), "LIB": str(lib.resolve()),
           "SDC": str(sdc), "CORNER": corner, **_wire_env(corner)}
    text = _openroad(STA_TCL, env, out / f"sta_{corner}{'' if sdc == _sources(name)[1] else '_' + sdc.stem}.log")
    wns = re.search(r"^@@wns (\S+)", text, re.M)
    tns = re.search(r"^@@tns (\S+)", text, re.M)
    unconstrained = re.findall(r"There (?:is|are) (\d+) unconstrained endpoints?", text)
    unclocked = re.findall(r"There (?:is|are) (\d+) unclocked register", text)
    no_clock = re.findall(r"There (?:is|are) (\d+) (?:register/latch pins with no clock|.*no clock)", text)
    crit = re.search(r"^@@critical\n(.*?)^@@end", text, re.M | re.S)
    if not (wns and tns):
        raise BlockError(f"STA at {corner}: no slack in {out / f'sta_{corner}.log'}")
    whs = re.search(r"^@@whs (\S+)", text, re.M)
    return {"liberty": lib.name, "wns_ns": float(wns.group(1)), "tns_ns": float(tns.group(1)),
            "whs_ns": float(whs.group(1)) if whs else None,
            "unconstrained_endpoints": sum(map(int, unconstrained)),
            "unclocked_registers": sum(map(int, unclocked)) + sum(map(int, no_clock)),
            "critical_path": crit.group(1).strip() if crit else "",
            "warnings": sorted({f"{c} {m}" for c, m in re.findall(r"^\[WARNING (STA-\d+)\] (.*)$", text, re.M)})}


# --- the stage --------------------------------------------------------------------------------

def stage_block(name: str = DEFAULT_BLOCK, lef: Path = LEF, libs: dict[str, Path] | None = None,
                report: Callable[[str, dict, Path], Path] | None = None) -> dict:
    libs = libs or liberty_files()
    _need_views(lef, libs)
    read_config(name)                         # a bad config stops before any tool runs
    cells_gds = library.need(paths.LIBRARY_GDS, "cells")
    out = BLOCK_BUILD / name
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    # The abstracts must describe the layouts that get merged: the LEF is written again, by the
    # views stage's own generator, from the cells in build/gds. It is compared with lib/rtspc.lef
    # and a difference is reported (the drawing changed since lib/ was last regenerated).
    from resize_tspc.views import lef as lefgen
    names = library.cell_names()
    sources = sorted(p for p in (*paths.BLOCKS_DIR.glob("*.tcl"), *(paths.BLOCKS_DIR / name).iterdir()) if p.is_file())
    made_from = [lef, *libs.values(), cells_gds, *sources]
    lef_used = lefgen.write_lef(names, paths.GDS_DIR, paths.CELLS_DIR, out / lefgen.LEF_NAME)
    lef_same = lef_used.read_text() == lef.read_text()
    if not lef_same:
        print(f"[block] warning: the drawn cells differ from {lef.relative_to(paths.ROOT) if lef.is_relative_to(paths.ROOT) else lef}; "
              f"the block uses {lef_used} (run 'make views' to bring lib/ up to date)", flush=True)
    lef = lef_used
    times: dict[str, float] = {}

    def clock(label: str, start: float) -> None:
        times[label] = round(time.monotonic() - start, 1)
        print(f"[block] {label} done in {times[label]} s", flush=True)

    start = time.monotonic()
    print(f"[block] {name}: OpenROAD floorplan, taps, power, placement, CTS, fill, route", flush=True)
    pnr = place_and_route(name, out, lef, libs)
    clock("openroad", start)
    print(f"[block] {sum(pnr['cells'].values())} cells, {pnr['wire_length_um']:.0f} um of wire, "
          f"{pnr['route_violations']} route violations", flush=True)

    start = time.monotonic()
    gds = merge_gds(name, out / f"{name}.def", [tech.kit_path(*TECH_LEF), lef], cells_gds, BLOCK_BUILD / f"{name}.gds")
    clock("merge", start)

    start = time.monotonic()
    sta = {corner: timing(name, out, lef, corner, lib) for corner, lib in libs.items()}
    clock("sta", start)
    for corner, r in sta.items():
        print(f"[block] timing {corner}: WNS {r['wns_ns']:.3f} ns, {r['unconstrained_endpoints']} unconstrained", flush=True)

    start = time.monotonic()
    print(f"[block] kit DRC on {gds.name}", flush=True)
    drc = checks.run_drc(gds, name, out / "drc", jobs=library.drc_processes())
    clock("drc", start)
    print(f"[block] DRC: {drc.errors} errors {drc.by_rule or ''}", flush=True)

    start = time.monotonic()
    cdl = out / f"{name}.cdl"
    verilog_to_cdl(out / f"{name}.v", name, cdl)
    lvs = checks.run_lvs(gds, cdl, name, out / "lvs", deep=True)
    clock("lvs", start)
    print(f"[block] LVS: {lvs.status}", flush=True)

    result = {**pnr, "lef_matches_lib": lef_same, "timing": sta, "drc_errors": drc.errors, "drc_by_rule": drc.by_rule,
              "lvs": lvs.status, "step_s": times, "gds": str(gds.relative_to(paths.ROOT))}
    files.write_json(out / "results.json", result, made_from=made_from)
    if report:
        print(report(name, result, gds))
    faults = []
    if pnr["route_violations"]:
        faults.append(f"{pnr['route_violations']} route violations")
    if drc.errors:
        faults.append(f"kit DRC {drc.errors} errors {drc.by_rule}")
    if not lvs.clean:
        faults.append(f"kit LVS {lvs.status}")
    for corner, r in sta.items():
        if r["unconstrained_endpoints"] or r["unclocked_registers"]:
            faults.append(f"{corner}: {r['unconstrained_endpoints']} unconstrained endpoints, "
                          f"{r['unclocked_registers']} unclocked registers")
    if faults:
        raise errors.Finding(f"block {name}: " + "; ".join(faults))
    return result
