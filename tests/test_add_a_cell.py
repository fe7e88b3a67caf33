"""A library designer adds a cell by adding a folder: two cell folders copied under new names (an
inverter with other widths, a variant of the nine-transistor latch) go through the whole flow in
a scratch project with no code change, and bring their own rows to the figures list."""
import json
import re
import shutil

import pytest

from conftest import ROOT, run_cli
from resize_tspc.common import corners
from resize_tspc.kinds import spec as cellspec

TYPICAL = corners.typical().name
# name -> (copied from, device widths changed: device -> W in um)
NEW = {"rtspc_invwide_1": ("rtspc_inv_1", {"MP0": 0.90, "MN0": 0.60}),
       "rtspc_lat9_1": ("rtspc_dff9_1", {"MP5": 0.90, "MN6": 0.60})}
KEEP = [cellspec.one_of_kind("tap")]       # the rows of the abutment array end in it
# measure --cell: the new latch, as a designer measures an added cell (the kit's reference is the
# library's own run's; the inverter has no metrics bench)
STAGES = [("cells",), ("drc",), ("lvs",), ("xor",), ("report",), ("pex",), ("sim", "--corner", TYPICAL),
          ("measure", "--corner", TYPICAL, "--no-setup-hold", "--cell", "rtspc_lat9_1"),
          ("mc", "--samples", "100", "--corner", TYPICAL), ("lef",), ("liberty", "--corner", TYPICAL)]


def _copy_cell(cells, new: str, old: str, widths: dict[str, float]) -> None:
    """cells/<old>/ as cells/<new>/: every file renamed and its name replaced, some widths changed;
    the copy hosts none of the original's planted faults and carries none of its own figure rows."""
    dst = cells / new
    dst.mkdir()
    for src in (cells / old).iterdir():
        text = re.sub(rf"\b{old}\b", new, src.read_text())
        if src.suffix == ".sp":
            for device, w in widths.items():
                text, n = re.subn(rf"^({device} .*\bW=)\S+", rf"\g<1>{w:.2f}", text, flags=re.M)
                assert n == 1, device
        if src.name == "spec.toml":
            text = re.sub(r"^\[faults\]\nplanted = \[[^\]]*\]\n", "", text, flags=re.M)
            text = text.split("[[figure]]")[0]
        (dst / src.name.replace(old, new)).write_text(text)


@pytest.fixture(scope="module")
def added(tmp_path_factory):
    """The scratch project: the tap cell and the two new cells, nothing else; every stage run."""
    project = tmp_path_factory.mktemp("addcell") / "proj"
    shutil.copytree(ROOT, project, ignore=shutil.ignore_patterns("build", "venvs", ".venv", ".git", "__pycache__",
                                                                 "*.egg-info"))
    (project / "venvs").symlink_to(ROOT / "venvs")
    (project / ".venv").symlink_to(ROOT / ".venv")
    cells = project / "cells"
    for new, (old, widths) in NEW.items():
        _copy_cell(cells, new, old, widths)
    for folder in cells.iterdir():
        if folder.name not in KEEP and folder.name not in NEW:
            shutil.rmtree(folder)
    for stage in STAGES:
        proc = run_cli(*stage, cwd=project)
        assert proc.returncode == 0, f"{' '.join(stage)}: {proc.stderr[-2000:]}"
    (project / "none.md").write_text("")
    proc = run_cli("figures", "--baseline", str(project / "none.md"), cwd=project)
    assert proc.returncode == 0, proc.stderr[-2000:]
    return project


def _json(project, rel):
    return json.loads((project / rel).read_text())


def test_drawn_clean_and_extracted(added):
    drc, lvs = _json(added, "build/drc/results.json"), _json(added, "build/lvs/results.json")
    for cell in NEW:
        assert drc["errors_by_cell"][cell] == 0 and drc["array_errors_by_cell"][cell] == 0
        assert lvs[cell]["status"] == "PASS"
        assert (added / "build" / "pex" / f"{cell}.pex.spice").is_file()


def test_function_metrics_and_monte_carlo(added):
    function = _json(added, "build/sim/function.json")
    assert function[f"lat9_data_{TYPICAL}"]["mismatched_cycles"] == []
    assert function[f"dc_rtspc_invwide_1_{TYPICAL}"]["mismatched_states"] == []
    metrics = _json(added, "build/sim/measure.json")[f"rtspc_lat9_1_{TYPICAL}"]
    assert 0 < metrics["tcq_worst_ps"] < 1000 and metrics["energy_fj"] > 0 and metrics["clk_cap_ff"] > 0
    group = _json(added, "build/mc/results.json")["groups"][f"rtspc_lat9_1_{TYPICAL}"]
    assert group["samples"] == 100 and group["not_passed"] == 0


def test_views(added):
    lef = (added / "lib" / "rtspc.lef").read_text()
    lib = (added / "lib" / f"{corners.typical().liberty}.lib").read_text()
    for cell in NEW:
        assert f"MACRO {cell}\n" in lef and f"cell ({cell})" in lib
    latch = lib[lib.index("cell (rtspc_lat9_1)"):]
    assert "ff (" in latch and "setup_rising" in latch


def test_their_rows_are_in_the_figures_list_and_met(added):
    record = _json(added, "build/figures.json")
    checks = {"rtspc_invwide_1": ["drc-{c}", "lvs-{c}", "array-{c}", "lef-{c}", "liberty-{c}-{t}", "dc-{c}-{t}",
                                  "leakage-{t}-{c}"],
              "rtspc_lat9_1": ["drc-{c}", "lvs-{c}", "array-{c}", "lef-{c}", "liberty-{c}-{t}",
                               "function-lat9_data-{t}", "mc-ci-{c}-{t}", "leakage-{t}-{c}"]}
    for cell, ids in checks.items():
        for rid in (i.format(c=cell, t=TYPICAL) for i in ids):
            assert rid in record, rid
            assert record[rid]["met"], (rid, record[rid])
    # rows the flow above did not measure are in the list too, not met (another corner, the block)
    assert not record["mc-daily-rtspc_lat9_1-" + TYPICAL]["met"]
    assert "block-uses-rtspc_invwide_1" in record
