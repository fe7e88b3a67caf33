"""A cell is a folder: its spec.toml says how every stage treats it, a bad one stops with one line
naming the cell and the field, and no module of the tool (nor the block's Tcl) names a cell."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, run_cli
from resize_tspc.common import library, paths
from resize_tspc.kinds import spec as cellspec


def test_every_committed_spec_reads():
    specs = cellspec.every()
    assert [s.name for s in specs] == library.cell_names()
    assert {s.kind for s in specs} == set(cellspec.kinds())      # every kind is used by some cell


def test_no_cell_is_named_in_the_code():
    """The issue's grep: no cell name in the package or the block Tcl (the library's site, its
    prefix and its Liberty file names excepted)."""
    proc = subprocess.run("grep -rnoE 'rtspc_[a-z][a-z0-9_]*' resize_tspc/ blocks/*.tcl", shell=True,
                          cwd=ROOT, capture_output=True, text=True)
    hits = [l for l in proc.stdout.splitlines() if not l.endswith(":rtspc_site")]
    assert hits == []


def test_the_grep_would_see_a_named_cell(tmp_path):
    (tmp_path / "bad.py").write_text('CELL_BENCH = {"rtspc_dff9n_1": "dff9n_toggle"}\n')
    proc = subprocess.run(["grep", "-rnoE", "rtspc_[a-z][a-z0-9_]*", str(tmp_path)], capture_output=True, text=True)
    assert "rtspc_dff9n_1" in proc.stdout


# --- a bad spec: one line naming the cell and the field -------------------------------------------

def _copy(tmp_path: Path, cell: str, edit) -> Path:
    """A scratch cells folder holding one committed cell with its spec.toml edited."""
    cells = tmp_path / "cells"
    shutil.copytree(paths.CELLS_DIR / cell, cells / cell)
    spec = cells / cell / "spec.toml"
    spec.write_text(edit(spec.read_text()))
    return cells


def _sub(old: str, new: str):
    def edit(text: str) -> str:
        changed, n = re.subn(old, new, text, count=1, flags=re.M)
        assert n == 1, old
        return changed
    return edit


@pytest.mark.parametrize("cell, edit, field, says", [
    ("rtspc_dff9_1", _sub(r'^kind = "latch"', 'kind = "flipflop"'), "kind", "'flipflop' is not a kind"),
    ("rtspc_dff9_1", _sub(r'^CLK = "clock"', 'CLK = "input"'), "pins", "a latch needs a pin of role 'clock'"),
    ("rtspc_inv_1", _sub(r'^Y = "output"\n', ''), "pins", "are not the schematic's pins"),
    ("rtspc_dff9_1", _sub(r'^data = \{ D = "D", CLK = "CLK", Q = "Q" \}', 'data = { D = "D", CLK = "CLK", Q = "Q", QB = "QB" }'),
     "benches.data.QB", "names a pin the schematic lacks"),
    ("rtspc_cbit_1", _sub(r'output = "Q" \}', 'output = "QX" }'), "benches.chain.output", "'QX' is not a pin"),
    ("rtspc_dff9_1", _sub(r'^montecarlo = "data"', 'montecarlo = "toggle"'), "benches.montecarlo", "not a hook-up"),
    ("rtspc_div2_1", _sub(r'^toggle = .*\n', ''), "benches", "a divider needs hook-up(s) toggle"),
    ("rtspc_dff9_1", _sub(r'^Q = "output"', 'Q = "out"'), "pins.Q", "role 'out' is not one of"),
    ("rtspc_tap", _sub(r'^sites = 3', 'sites = "three"'), "layout.sites", "sites (int)"),
    ("rtspc_dff9_1", _sub(r'^worst_slew_ps = 200', 'worst_slew_ps = 0'), "rated.worst_slew_ps", "not a positive number"),
    ("rtspc_cbit_1", _sub(r'length = 4', 'length = 1'), "benches.chain.length", "not a whole number of at least 2"),
    ("rtspc_tap", _sub(r'^sites = 3', 'sites = 0'), "layout.sites", "say how many sites wide"),
    ("rtspc_inv_1", _sub(r'^name = "rtspc_inv_1"', 'name = "rtspc_inv_2"'), "name", "is not the folder's name"),
])
def test_a_bad_spec_is_one_line_naming_cell_and_field(tmp_path, cell, edit, field, says):
    cells = _copy(tmp_path, cell, edit)
    with pytest.raises(cellspec.CellSpecError) as err:
        cellspec.read(cell, cells)
    text = str(err.value)
    assert "\n" not in text and text.startswith(f"cells/{cell}/spec.toml: {field}: "), text
    assert says in text, text


def test_the_unedited_copies_read(tmp_path):
    for cell in ("rtspc_dff9_1", "rtspc_inv_1", "rtspc_cbit_1", "rtspc_div2_1", "rtspc_tap"):
        cells = _copy(tmp_path / cell, cell, lambda t: t)
        assert cellspec.read(cell, cells).name == cell


@pytest.mark.parametrize("cell, edit", [
    ("rtspc_cbit_1", _sub(r'length = 4', 'length = 2')),              # at the limits: accepted
    ("rtspc_tap", _sub(r'^sites = 3', 'sites = 1')),
    ("rtspc_dff9_1", _sub(r'^worst_slew_ps = 200', 'worst_slew_ps = 0.001')),
])
def test_a_spec_at_the_limit_reads(tmp_path, cell, edit):
    assert cellspec.read(cell, _copy(tmp_path, cell, edit)).name == cell


def test_a_bad_spec_stops_every_stage_in_one_line(scratch_project):
    spec = scratch_project / "cells" / "rtspc_dff9_1" / "spec.toml"
    spec.write_text(spec.read_text().replace('kind = "latch"', 'kind = "flipflop"'))
    proc = run_cli("cells", cwd=scratch_project)
    assert proc.returncode == 2
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1 and "cells/rtspc_dff9_1/spec.toml: kind: 'flipflop' is not a kind" in lines[0], proc.stderr
    (scratch_project / "cells" / "rtspc_dff9_1" / "spec.toml").unlink()
    proc = run_cli("cells", cwd=scratch_project)
    assert proc.returncode == 2 and "cells/rtspc_dff9_1: no spec.toml" in proc.stderr


def test_bench_names_come_from_the_specs():
    from resize_tspc.sim import function
    assert sorted(function.benches()) == sorted(
        {cellspec.get(c).bench_name(h) for c in library.cell_names() for h in
         (*cellspec.get(c).function_benches, *(cellspec.get(c).run(b) for b in ("montecarlo", "faults")
                                                if cellspec.get(c).run(b)))})
    chain = [s for s in cellspec.every() if s.chain]
    assert chain, "some cell has a ripple chain bench"
    for s in chain:
        b = function.bench(s.name, "chain")
        assert len(b.instances) == s.chain.length and b.instances[1][2][s.chain.clock] == f"{s.chain.output}0"
