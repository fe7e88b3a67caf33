"""The DC bench of the cells with no clock fails just past each of its limits: an output one step
outside the rail tolerance, a wrong function, a current between the rails over the fill and tap
cells' row, and a real Metal1 bridge across a fill cell's rails as klayout-pex extracts it. Its
supply current agrees with an independent calculation (V / R)."""
import json

import klayout.db as db
import pytest

from conftest import CASES
from resize_tspc.common import library, netlist, paths, provenance, tech
from resize_tspc.reports import figures
from resize_tspc.signoff import pex
from resize_tspc.sim import function

BENCH = CASES / "dc_bench"


def _judge(tmp_path, row_id: str, result: dict) -> figures.Verdict:
    """The library's own row judged on one DC result (as the sim stage writes it)."""
    [row] = [r for r in figures.load_rows(figures.ROOT / figures.SPEC) if r.id == row_id]
    cell, corner = row.cell, row.corner
    (tmp_path / "build" / "sim").mkdir(parents=True)
    (tmp_path / "build" / "sim" / "function.json").write_text(json.dumps({f"dc_{cell}_{corner}": result}))
    provenance.record(tmp_path / "build" / "sim" / "function.json", [], root=tmp_path)
    return figures.judge(row, tmp_path)


@pytest.mark.parametrize("case, level, met", [("tiehi_at_0p91", 0.91, True), ("tiehi_at_0p89", 0.89, False)])
def test_an_output_one_step_off_its_rail_tolerance(tmp_path, case, level, met):
    result = function.compare_dc("rtspc_tiehi", "tt", BENCH / f"{case}.spice", tmp_path / "run")
    assert result["levels"][0]["HI"] == pytest.approx(level * 1.2, rel=1e-3)
    assert result["model"] == [{"HI": 1}]
    assert (result["mismatched_states"] == []) is met
    assert _judge(tmp_path, "dc-rtspc_tiehi-tt", result).met is met


def test_a_wrong_function_is_wrong_in_every_state(tmp_path):
    result = function.compare_dc("rtspc_inv_1", "ss", BENCH / "inv_is_a_buffer.spice", tmp_path / "run")
    assert result["states"] == ["A=0", "A=1"] and result["model"] == [{"Y": 1}, {"Y": 0}]
    assert result["mismatched_states"] == [0, 1]
    v = _judge(tmp_path, "dc-rtspc_inv_1-ss", result)
    assert not v.met and v.measured == 2


@pytest.mark.parametrize("case, nanoamps, met", [("fill_0p9nA", 0.9, True), ("fill_1p1nA", 1.1, False)])
def test_a_current_between_the_rails_either_side_of_its_row(tmp_path, case, nanoamps, met):
    result = function.compare_dc("rtspc_fill_1", "tt", BENCH / f"{case}.spice", tmp_path / "run")
    assert result["supply_na_max"] == pytest.approx(nanoamps, rel=1e-3)     # V / R, computed apart
    assert result["mismatched_states"] == []       # no output: the current is the whole test
    assert _judge(tmp_path, "dc-rails-rtspc_fill_1-tt", result).met is met


def test_a_metal1_bridge_across_a_fill_cell_fails_its_rails_row(built, tmp_path):
    layout = db.Layout()
    layout.read(str(paths.GDS_DIR / "rtspc_fill_2.gds"))
    cell = layout.top_cell()
    cell.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(db.DBox(0.4, 0, 0.6, tech.ROW.height))
    broken = tmp_path / "rtspc_fill_2.gds"
    layout.write(str(broken))
    cdl = tmp_path / "rtspc_fill_2.cdl"
    cdl.write_text(netlist.to_cdl(library.schematic("rtspc_fill_2")))
    extracted = pex.extract("rtspc_fill_2", broken, cdl, tmp_path / "rtspc_fill_2.pex.spice", pins=["VDD", "VSS"])
    result = function.compare_dc("rtspc_fill_2", "tt", extracted.path, tmp_path / "run")
    assert result["supply_na_max"] > 1e6           # ohms of Metal1 between the rails
    assert not _judge(tmp_path, "dc-rails-rtspc_fill_2-tt", result).met
