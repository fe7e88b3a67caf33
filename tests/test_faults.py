"""Planted faults: each one is caught by the check named for it."""
import json
import shutil

import pytest

from conftest import run_cli
from resize_tspc.common import errors, paths
from resize_tspc.faults import planted as faults

# fault -> checks that must each catch it (substrings of the check names in the report)
MUST_CATCH = {
    "1_metal1_spacing": ["kit DRC"],
    "2_only_contact_removed": ["kit LVS", "extraction open-node"],
    "3_inputs_swapped": ["kit LVS", "function bench"],
    "4_inner_node_cut": ["kit LVS", "function bench"],
    "5_d_clk_swapped": ["layout labels: kit LVS", "schematic: kit LVS"],
    "6_lef_pin_moved": ["LEF-vs-layout"],
    "7_liberty_delay_halved": ["off-grid arc"],
}

# the faults, their hosting cells and their report titles as they stood before the specs said them
HOSTED = [
    ("1_metal1_spacing", "rtspc_dff9n_1", "Metal1 spacing cut 10 nm below M1.b (rtspc_dff9n_1)"),
    ("2_only_contact_removed", "rtspc_inv_1", "only contacts of the NMOS source removed (rtspc_inv_1)"),
    ("3_inputs_swapped", "rtspc_dff9_1", "D and CLK labels swapped in the layout (rtspc_dff9_1)"),
    ("4_inner_node_cut", "rtspc_dff9n_1", "inner node cut in Metal1 (rtspc_dff9n_1)"),
    ("5_d_clk_swapped", "rtspc_dff9n_1", "D and CLK swapped, layout labels and schematic (rtspc_dff9n_1)"),
    ("6_lef_pin_moved", "rtspc_inv_1", "LEF pin A moved 1 um off its shape (rtspc_inv_1)"),
    ("7_liberty_delay_halved", "rtspc_inv_1", "Liberty cell_rise halved (rtspc_inv_1, typical)"),
]


@pytest.fixture(scope="session")
def planted(extracted):
    proc = run_cli("faults")
    print(proc.stdout[-3000:], proc.stderr[-2000:])
    assert proc.returncode == 0, proc.stderr[-2000:]
    return json.loads((faults.FAULT_DIR / "results.json").read_text())


@pytest.mark.parametrize("fault", sorted(MUST_CATCH))
def test_fault_caught_by_named_check(planted, fault):
    checks = planted[fault]["checks"]
    for name in MUST_CATCH[fault]:
        hits = [c for c in checks if name in c["check"]]
        assert hits, (fault, name, checks)
        assert all(c["caught"] for c in hits), (fault, name, checks)


def test_every_fault_reported(planted):
    text = faults.report_path().read_text()
    for key, cell in faults.planted():
        assert faults.FAULTS[key].title(cell) in text
    assert set(planted) == set(faults.FAULTS)


def test_specs_plant_todays_faults():
    """The committed specs host the same faults in the same cells, in the same order and
    under the same titles as when the code named the cells."""
    pairs = faults.planted()
    assert [(k, c, faults.FAULTS[k].title(c)) for k, c in pairs] == HOSTED
    assert [faults.faults_bench(c) for c in ("rtspc_dff9_1", "rtspc_dff9n_1")] == ["dff9_data", "dff9n_data"]


def _cells_with(tmp_path, cell, old, new):
    """A scratch copy of cells/ with one line of a cell's spec.toml changed."""
    cells = tmp_path / "cells"
    shutil.copytree(paths.CELLS_DIR, cells)
    spec = cells / cell / "spec.toml"
    text = spec.read_text()
    assert old in text
    spec.write_text(text.replace(old, new))
    return cells


def test_unknown_fault_stops_in_one_line_before_any_run(tmp_path, monkeypatch):
    cells = _cells_with(tmp_path, "rtspc_inv_1", '"lef_pin_moved"', '"lef_pin_moved", "pin_shorted"')
    monkeypatch.setattr(paths, "CELLS_DIR", cells)
    monkeypatch.setattr(faults, "control", lambda *a: pytest.fail("a run started"))
    with pytest.raises(errors.StageError) as err:
        faults.stage_faults()
    msg = str(err.value)
    assert "\n" not in msg
    for part in ("rtspc_inv_1", "faults.planted", "pin_shorted", "metal1_spacing", "liberty_delay_halved"):
        assert part in msg, msg


def test_fault_hosted_by_no_cell_is_an_error(tmp_path):
    cells = _cells_with(tmp_path, "rtspc_dff9_1", 'planted = ["inputs_swapped"]', "planted = []")
    with pytest.raises(errors.StageError, match=r"^planted fault 'inputs_swapped' is hosted by no cell") as err:
        faults.planted(cells)
    assert "\n" not in str(err.value)
