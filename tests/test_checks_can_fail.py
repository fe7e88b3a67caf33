"""Each check proves it can fail on a deliberately broken input."""
import re

import klayout.db as db

from resize_tspc import checks, netlist, tech, xor
from resize_tspc.flow import GDS_DIR


def _kit_cell(tmp_path, name="sg13g2_inv_1"):
    """One kit cell written to a scratch GDS at test time (never stored in the repo)."""
    kit = db.Layout()
    kit.read(str(tech.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
    out = db.Layout()
    out.dbu = kit.dbu
    out.create_cell(name).copy_tree(kit.cell(name))
    path = tmp_path / f"{name}.gds"
    out.write(str(path))
    return path


def test_xor_finds_a_kit_cell(tmp_path):
    assert ("sg13g2_inv_1", "sg13g2_inv_1") in xor.equal_pairs(_kit_cell(tmp_path))


def test_drc_catches_metal1_spacing_cut(built, tmp_path):
    """Two Metal1 shapes 10 nm below M1.b beside a real cell of ours."""
    layout = db.Layout()
    layout.read(str(GDS_DIR / "rtspc_inv_1.gds"))
    cell = layout.top_cell()
    m1 = layout.layer(*tech.LAYERS["Metal1"])
    gap = tech.rule("M1_b") - 0.01
    w = tech.rule("M1_a")
    x = cell.dbbox().right + 1.0
    cell.shapes(m1).insert(db.DBox(x, 2.0, x + w, 3.0))
    cell.shapes(m1).insert(db.DBox(x + w + gap, 2.0, x + 2 * w + gap, 3.0))
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))
    result = checks.run_drc(broken, cell.name, tmp_path / "drc")
    assert result.by_rule.get("M1.b", 0) >= 1, result.by_rule


def test_lvs_catches_wrong_width(built, tmp_path):
    cell = netlist.parse(GDS_DIR.parent.parent / "cells" / "rtspc_nand2_1" / "rtspc_nand2_1.sp")
    cdl = tmp_path / "nand.cdl"
    cdl.write_text(netlist.to_cdl(cell).replace("W=0.74u", "W=0.64u", 1))
    result = checks.run_lvs(GDS_DIR / "rtspc_nand2_1.gds", cdl, "rtspc_nand2_1", tmp_path / "lvs")
    assert result.status == "FAIL"


def test_lvs_catches_swapped_d_and_clk(built, tmp_path):
    """D and CLK of the 9T latch are not interchangeable (NAND2 inputs would be:
    the kit deck merges a series stack, so their order cannot show)."""
    cell = netlist.parse(GDS_DIR.parent.parent / "cells" / "rtspc_dff9n_1" / "rtspc_dff9n_1.sp")
    header, body = netlist.to_cdl(cell).split("\n", 1)
    # the devices that D drives now hang on CLK and the other way round
    body = re.sub(r"\b(D|CLK)\b", lambda m: {"D": "CLK", "CLK": "D"}[m.group(1)], body)
    text = header + "\n" + body
    assert text != netlist.to_cdl(cell)
    cdl = tmp_path / "dff9n.cdl"
    cdl.write_text(text)
    result = checks.run_lvs(GDS_DIR / "rtspc_dff9n_1.gds", cdl, "rtspc_dff9n_1", tmp_path / "lvs")
    assert result.status == "FAIL"


def test_rail_check_catches_short(built, tmp_path):
    """A deviceless cell with its rails shorted by a Metal1 bar."""
    layout = db.Layout()
    layout.read(str(GDS_DIR / "rtspc_fill_2.gds"))
    cell = layout.top_cell()
    cell.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(db.DBox(0.4, 0, 0.6, tech.ROW.height))
    broken = tmp_path / "short.gds"
    layout.write(str(broken))
    result = checks.run_lvs(broken, tmp_path / "unused.cdl", cell.name, tmp_path / "lvs", pins=["VDD", "VSS"])
    assert result.status == "FAIL"
    good = checks.run_lvs(GDS_DIR / "rtspc_fill_2.gds", tmp_path / "unused.cdl", cell.name, tmp_path / "lvs2",
                          pins=["VDD", "VSS"])
    assert good.status == "PASS"
