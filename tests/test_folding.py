"""Devices wider than one finger are folded, in the layout and in the LVS netlist alike."""
import shutil

import pytest

from conftest import CASES
from resize_tspc.common import netlist, tech
from resize_tspc.layout import draw
from resize_tspc.signoff import checks


@pytest.mark.parametrize("w, fingers", [(0.3, [0.3]), (1.2, [1.2]), (1.25, [0.625, 0.625]),
                                        (2.405, [0.805, 0.8, 0.8]), (4.8, [1.2] * 4)])
def test_fewest_fingers_on_the_grid_summing_to_the_width(w, fingers):
    got = netlist.finger_widths(w, 1.2)
    assert got == fingers
    assert round(sum(got), 6) == w
    assert all(abs(x / tech.GRID - round(x / tech.GRID)) < 1e-6 for x in got)


def test_too_many_fingers_is_an_error():
    with pytest.raises(netlist.NetlistError, match="needs 5 fingers"):
        netlist.finger_widths(6.0, 1.2)


def test_folded_cell_keeps_terminals_and_names_its_fingers():
    cell = netlist.parse(CASES / "rtspc_foldinv_1" / "rtspc_foldinv_1.sp")
    f = netlist.folded(cell)
    assert [(m.name, m.w) for m in f.devices] == [("MP0_f1", 1.0), ("MP0_f2", 1.0), ("MN0_f1", 0.75), ("MN0_f2", 0.75)]
    assert {(m.drain, m.gate, m.source, m.bulk) for m in f.devices if m.is_nmos} == {("Y", "A", "VSS", "VSS")}
    assert "MP0_f2 Y A VDD VDD sg13_lv_pmos W=1u" in netlist.to_cdl(cell)


def test_folded_inverter_draws_and_passes_kit_drc_and_lvs(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CASES / "rtspc_foldinv_1", cells / "rtspc_foldinv_1")
    drawn = draw.draw_shapes("rtspc_foldinv_1", cells)
    gds = draw.save_cell(drawn, tmp_path)
    drc = checks.run_drc(gds, "rtspc_foldinv_1", tmp_path / "drc")
    assert drc.errors == 0, drc.by_rule
    cdl = tmp_path / "rtspc_foldinv_1.cdl"
    cdl.write_text(netlist.to_cdl(netlist.parse(cells / "rtspc_foldinv_1" / "rtspc_foldinv_1.sp")))
    lvs = checks.run_lvs(gds, cdl, "rtspc_foldinv_1", tmp_path / "lvs")
    assert lvs.clean, lvs.status
    # the kit's LVS combines parallel fingers (its netlist simplification), so the total width
    # counts: one finger's width short is a mismatch
    cdl.write_text(".subckt rtspc_foldinv_1 A Y VDD VSS\nMP0 Y A VDD VDD sg13_lv_pmos W=1u L=0.13u\n"
                   "MN0 Y A VSS VSS sg13_lv_nmos W=1.5u L=0.13u\n.ends\n")
    assert not checks.run_lvs(gds, cdl, "rtspc_foldinv_1", tmp_path / "lvs2").clean
