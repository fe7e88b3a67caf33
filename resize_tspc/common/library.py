"""The library's cells (cells/<name>/), the kit reference they are measured beside, and the
cores the stages share out."""
from __future__ import annotations

import os
from pathlib import Path

from resize_tspc.common import corners, netlist, provenance, tech
from resize_tspc.common.errors import StageError
from resize_tspc.common.paths import CELLS_DIR, GDS_DIR, PEX_DIR, SIM_DIR

REFERENCE = "sg13g2_dfrbp_1"     # the kit's flip-flop every cell is measured beside


def cores() -> int:
    """Cores this process may run on (taskset and CI limits included)."""
    return len(os.sched_getaffinity(0))


def jobs() -> int:
    """Parallel runs of the kit LVS, kpex and the planted faults: one per core. Each keeps one
    thread busy (measured on 2 free cores: kit LVS of the nine-transistor latch 9.0 CPU s in 9.8 s, kpex of
    it 12.0 in 12.4 s); six cells' kpex took 85 s one at a time and 55 s two at a time."""
    return int(os.environ.get("RTSPC_JOBS", cores()))


def drc_processes() -> int:
    """--mp of the kit DRC, half the cores: run_drc.py then runs its rule tables in that many
    processes, each reading the whole layout. Measured on the library's check layout: one
    process on 2 cores 86 s (89 CPU s), --mp=2 on the same 2 cores 144 s (261 CPU s), --mp=4
    on 4 cores 73 s (250 CPU s)."""
    return int(os.environ.get("RTSPC_JOBS", max(1, cores() // 2)))


def sim_jobs() -> int:
    """Parallel ngspice runs: one thread each (spice.run), so one per core."""
    return int(os.environ.get("RTSPC_JOBS", cores()))


def cell_folders(cells_dir: Path = CELLS_DIR) -> list[str]:
    """The cell folders (one holding <name>.sp) of a cells folder, by name."""
    return sorted(p.name for p in cells_dir.iterdir() if (p / f"{p.name}.sp").is_file())


def cell_names(selected: list[str] | None = None) -> list[str]:
    names = cell_folders()
    if not selected:
        return names
    unknown = sorted(set(selected) - set(names))
    if unknown:
        raise StageError(f"unknown cell(s): {', '.join(unknown)} (have: {', '.join(names)})")
    return [n for n in names if n in selected]


def schematic(name: str) -> netlist.Cell:
    return netlist.parse(CELLS_DIR / name / f"{name}.sp")


def cell_sources(name: str, *suffixes: str, spec: tuple[str, ...] | None = None) -> list:
    """The files of a cell's folder a result is made from: its schematic and its spec.toml
    (where it has one; only the keys `spec` when given), and the files of the other `suffixes`
    (".v": its Verilog model)."""
    folder = CELLS_DIR / name
    wanted = [folder / f"{name}.sp", folder / "spec.toml", *(folder / f"{name}{s}" for s in suffixes)]
    found = [p for p in wanted if p.is_file()]
    if spec is not None:
        found = [provenance.Part(p, spec) if p.name == "spec.toml" else p for p in found]
    return found


def bench_sources() -> list[Path]:
    """The benches (sim/) and the corner table every simulated result is made from."""
    return sorted(p for p in SIM_DIR.iterdir() if p.is_file()) + [corners.TABLE]


def need(path: Path, stage: str) -> Path:
    """A result a stage reads: there, and made from today's inputs (common/provenance.py);
    else one line naming the file, what changed and the stage that makes it."""
    if not path.exists():
        raise StageError(f"{path} is missing: run '{stage}' first")
    return provenance.check(path, stage)


def reference_sources() -> tuple[Path, Path]:
    """The kit's dfrbp_1 layout and CDL, written to the build folder (never into git)."""
    import klayout.db as db
    ref_dir = PEX_DIR / "ref"
    ref_dir.mkdir(parents=True, exist_ok=True)
    gds, cdl = ref_dir / f"{REFERENCE}.gds", ref_dir / f"{REFERENCE}.cdl"
    kit = db.Layout()
    kit.read(str(tech.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
    one = db.Layout()
    one.dbu = kit.dbu
    one.create_cell(REFERENCE).copy_tree(kit.cell(REFERENCE))
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False          # the same bytes each time: its record repeats
    one.write(str(gds), options)
    text = tech.kit_path("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl").read_text()
    start = text.index(f".SUBCKT {REFERENCE} ")
    cdl.write_text(text[start:text.index(".ENDS", start) + len(".ENDS")] + "\n")
    provenance.record(gds, [tech.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")])
    provenance.record(cdl, [tech.kit_path("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")])
    return gds, cdl


def _boundary_area(gds: Path) -> float:
    """um2 inside the one prBoundary of a cell's layout."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    boxes = [s.bbox() for s in top.shapes(layout.layer(*tech.LAYERS["prBoundary"])).each()]
    if len(boxes) != 1:
        raise StageError(f"{gds}: expected one prBoundary, found {len(boxes)}")
    return round(boxes[0].width() * layout.dbu * boxes[0].height() * layout.dbu, 4)


def reference_area() -> float:
    """um2 of the kit reference cell inside its prBoundary, from the kit's layout."""
    import klayout.db as db
    gds = PEX_DIR / "ref" / f"{REFERENCE}.gds"
    if not gds.exists():
        reference_sources()
    need(gds, "pex")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    return round(box.width() * box.height(), 4)


def cell_area(name: str) -> float:
    """um2 inside the drawn prBoundary."""
    return _boundary_area(need(GDS_DIR / f"{name}.gds", "cells"))
