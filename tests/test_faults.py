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
    "8_lvs_width_past_tolerance": ["kit LVS (run_lvs.py), W"],
    "9_lvs_length_past_tolerance": ["kit LVS (run_lvs.py), L"],
    "10_ports_swapped_in_subckt": ["kit LVS (run_lvs.py), .subckt Y A"],
}
# fault -> its twins planted just inside the limit, which must pass
MUST_PASS = {
    "8_lvs_width_past_tolerance": ["0.75x the tolerance inside"],
    "9_lvs_length_past_tolerance": ["0.75x the tolerance inside"],
    "10_ports_swapped_in_subckt": ["twin: the schematic as drawn"],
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
    ("8_lvs_width_past_tolerance", "rtspc_inv_1",
     "W of MP0 1.25x the LVS tolerance off, twin 0.75x (rtspc_inv_1, schematic)"),
    ("9_lvs_length_past_tolerance", "rtspc_inv_1",
     "L of MP0 1.25x the LVS tolerance off, twin 0.75x (rtspc_inv_1, schematic)"),
    ("10_ports_swapped_in_subckt", "rtspc_inv_1", "A and Y swapped in the .subckt line (rtspc_inv_1, schematic)"),
]


@pytest.fixture(scope="session")
def planted(extracted):
    proc = run_cli("faults")
    print(proc.stdout[-3000:], proc.stderr[-2000:])
    assert proc.returncode == 0, proc.stderr[-2000:]
    return json.loads((faults.FAULT_DIR / "results.json").read_text())


@pytest.mark.parametrize("fault", sorted(MUST_CATCH))
def test_fault_caught_by_named_check(planted, fault):
    checks = [c for c in planted[fault]["checks"] if not c["twin"]]
    for name in MUST_CATCH[fault]:
        hits = [c for c in checks if name in c["check"]]
        assert hits, (fault, name, checks)
        assert all(c["caught"] for c in hits), (fault, name, checks)


@pytest.mark.parametrize("fault", sorted(MUST_PASS))
def test_twins_inside_the_limit_pass(planted, fault):
    checks = planted[fault]["checks"]
    for name in MUST_PASS[fault]:
        hits = [c for c in checks if name in c["check"]]
        assert hits and all(c["twin"] and not c["caught"] for c in hits), (fault, name, checks)
    assert planted[fault]["twins_pass"]


def test_lvs_faults_are_caught_by_their_own_finding(planted):
    """The W and L copies by a parameter difference on the planted device, the swapped ports
    by the two top-level pins paired with each other's names."""
    for key, param in (("8_lvs_width_past_tolerance", "W"), ("9_lvs_length_past_tolerance", "L")):
        past = next(c for c in planted[key]["checks"] if not c["twin"])
        assert "device P0" in past["detail"] and "parameters differ" in past["detail"], past
    swap = next(c for c in planted["10_ports_swapped_in_subckt"]["checks"] if not c["twin"])
    assert "layout pin A is schematic pin Y" in swap["detail"], swap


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


def test_faults_stage_without_the_extractor_fails_and_reads_no_fault_caught(built, tmp_path, monkeypatch):
    """kpex missing: the fault whose check extracts stops the stage with one line naming the
    fault and the check; no results are written, so no fault reads caught."""
    from resize_tspc.signoff import pex
    monkeypatch.setattr(pex, "KPEX", tmp_path / "no-kpex")
    monkeypatch.setattr(faults, "FAULT_DIR", tmp_path / "faults")
    monkeypatch.setattr(faults, "planted", lambda: [("2_only_contact_removed", "rtspc_inv_1")])
    with pytest.raises(errors.StageError) as err:
        faults.stage_faults()
    msg = str(err.value)
    assert "\n" not in msg
    for part in ("2_only_contact_removed", "extraction open-node check", "could not run", "not found"):
        assert part in msg, msg
    assert not (tmp_path / "faults" / "results.json").exists()


def test_a_function_bench_that_crashes_is_no_caught_fault(tmp_path, monkeypatch):
    """A bench that raises (here: ngspice gives up) stops the stage naming the check, where it
    used to count as caught."""
    from resize_tspc.sim import function, spice
    def crash(*args, **kwargs):
        raise spice.SimError("ngspice: timestep too small")
    monkeypatch.setattr(function, "compare", crash)
    with pytest.raises(faults.CheckNotRun, match="function bench dff9_data .* could not run: SimError: ngspice"):
        faults._function("dff9_data", tmp_path / "x.spice", "rtspc_dff9_1", tmp_path, "Magic RC")


def test_a_drc_that_cannot_run_is_no_caught_fault(built, tmp_path, monkeypatch):
    """The Metal1 spacing fault with the kit's Python missing: the stage stops naming the fault
    and the check, where a report of another run could have counted."""
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no-python"))
    monkeypatch.setattr(faults, "FAULT_DIR", tmp_path / "faults")
    with pytest.raises(errors.StageError, match=r"^fault 1_metal1_spacing \(.*\): kit DRC \(run_drc.py\) M1.b "
                                                r"could not run: CheckError"):
        faults._run_one(("1_metal1_spacing", "rtspc_dff9n_1"))


def test_a_drc_item_away_from_the_planted_gap_does_not_catch_it(built, tmp_path, monkeypatch):
    """The Metal1 spacing fault is caught by an M1.b item at the gap it planted, not by an M1.b
    item elsewhere in the cell (a stand-in report with one item at the origin)."""
    from resize_tspc.signoff import checks
    elsewhere = checks.DrcResult("rtspc_dff9n_1", tmp_path / "r.lyrdb",
                                 [checks.DrcItem("M1.b", "rtspc_dff9n_1", ((0.0, 0.0), (0.0, 0.1)))])
    monkeypatch.setattr(checks, "run_drc", lambda *a, **k: elsewhere)
    [verdict] = faults.metal1_spacing("rtspc_dff9n_1", tmp_path / "work")
    assert not verdict.caught and "0 of 1" in verdict.detail, verdict
