"""A block of our cells, placed and routed by OpenROAD, signed off with the kit's decks."""
import json
import re

import pytest

from resize_tspc.block import build as block
from resize_tspc.common import corners, library
from resize_tspc.signoff import checks

from conftest import run_cli

NAME = block.DEFAULT_BLOCK
OUT = block.BLOCK_BUILD / NAME


@pytest.fixture(scope="session")
def block_built(built):
    """The block stage on the freshly drawn cells: OpenROAD, merge, STA, kit DRC, kit LVS."""
    proc = run_cli("block")
    print(proc.stdout[-4000:], proc.stderr[-4000:])
    return proc


def _results():
    return json.loads((OUT / "results.json").read_text())


def test_block_flow_is_clean(block_built):
    assert block_built.returncode == 0, block_built.stderr[-2000:]
    r = _results()
    assert r["route_violations"] == 0
    assert r["drc_errors"] == 0, r["drc_by_rule"]
    assert r["lvs"] == "PASS"
    for corner, t in r["timing"].items():
        assert t["unconstrained_endpoints"] == 0 and t["unclocked_registers"] == 0, (corner, t)


def test_block_uses_every_cell_of_the_library(block_built):
    """Every rtspc cell is placed, the logic ones from the Verilog, tap and fill by the flow."""
    assert set(_results()["cells"]) == set(library.cell_names())


def test_block_lvs_fails_on_a_swapped_connection(block_built, tmp_path):
    """The same merged layout against a netlist with two outputs swapped must not match."""
    cdl = (OUT / f"{NAME}.cdl").read_text()
    swapped = re.sub(r"^(Xcbuf0 \S+) count\[0\]", r"\1 TMP", cdl, flags=re.M)
    swapped = re.sub(r"^(Xcbuf1 \S+) count\[1\]", r"\1 count[0]", swapped, flags=re.M)
    swapped = swapped.replace(" TMP ", " count[1] ")
    assert swapped != cdl
    bad = tmp_path / "swapped.cdl"
    bad.write_text(swapped)
    result = checks.run_lvs(block.BLOCK_BUILD / f"{NAME}.gds", bad, NAME, tmp_path / "lvs", deep=True)
    assert result.status != "PASS"


def test_block_cdl_refuses_a_foreign_cell(tmp_path):
    """A netlist naming a cell that is not ours is a clear error, not a silent skip."""
    v = tmp_path / "t.v"
    v.write_text("module t (a, y);\n input a;\n output y;\n sg13g2_inv_1 u0 (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(block.BlockError, match="not an rtspc cell"):
        block.verilog_to_cdl(v, "t", tmp_path / "t.cdl")


def test_block_without_views_is_a_clear_error(tmp_path):
    with pytest.raises(block.BlockError, match="views stage"):
        block.stage_block(NAME, lef=tmp_path / "missing.lef")


def test_block_timing_counts_an_unconstrained_output(block_built, tmp_path):
    """The same routed block with one output delay left out: STA must report it."""
    sdc = (block.BLOCKS_DIR / NAME / f"{NAME}.sdc").read_text()
    cut = tmp_path / "cut.sdc"
    cut.write_text("\n".join(ln for ln in sdc.splitlines() if "div16" not in ln) + "\n")
    typ = corners.typical().name
    r = block.timing(NAME, OUT, block.LEF, typ, block.liberty_files()[typ], sdc=cut)
    assert r["unconstrained_endpoints"] == 1


# --- the block's config: the cells the flow places besides the Verilog (no OpenROAD run) ----------

def _config_dir(tmp_path, text):
    (tmp_path / NAME).mkdir()
    (tmp_path / NAME / block.CONFIG).write_text(text)
    return tmp_path


def test_block_config_is_read_and_fed_to_the_flow():
    """blocks/<name>/config.toml names cells of the right kinds, and flow.tcl reads every value
    from the environment instead of spelling a cell (issue 24: only the site is named)."""
    from resize_tspc.kinds import spec as cellspec
    config = block.read_config(NAME)
    assert cellspec.get(config.tap).kind == "tap"
    assert [cellspec.get(c).kind for c in config.fill] == ["fill"] * len(config.fill)
    assert config.cts_root and config.cts_buffers
    tcl = block.FLOW_TCL.read_text()
    for var in config.env():
        assert f"$::env({var})" in tcl, var
    named = set(re.findall(r"rtspc_[a-z][a-z0-9_]*", tcl))
    assert named <= {"rtspc_site"}, named


def test_block_config_refuses_an_unknown_cell(tmp_path):
    """A cell that is not in the library is a one-line error naming the file and the key."""
    good = (block.BLOCKS_DIR / NAME / block.CONFIG).read_text()
    bad = re.sub(r'^cts_root = "[^"]*"', 'cts_root = "no_such_buf_9"', good, flags=re.M)
    assert bad != good
    with pytest.raises(block.BlockError, match=r"config\.toml: cts_root: 'no_such_buf_9' is not a cell of the library") as err:
        block.read_config(NAME, blocks_dir=_config_dir(tmp_path, bad))
    assert "\n" not in str(err.value)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t + 'extra = "x"\n', "extra: unknown key"),
    (lambda t: re.sub(r"^tap = .*\n", "", t, flags=re.M), "tap: missing"),
    (lambda t: re.sub(r'^fill = \["(\w+)", "(\w+)"\]', r'fill = ["\2", "\1"]', t, flags=re.M), "widest filler first"),
    (lambda t: re.sub(r'^tap = "[^"]*"', 'tap = "' + block.read_config(NAME).fill[0] + '"', t, flags=re.M), "is not a tap cell"),
])
def test_block_config_refuses_a_bad_key(tmp_path, edit, message):
    good = (block.BLOCKS_DIR / NAME / block.CONFIG).read_text()
    bad = edit(good)
    assert bad != good
    with pytest.raises(block.BlockError, match=message) as err:
        block.read_config(NAME, blocks_dir=_config_dir(tmp_path, bad))
    assert "\n" not in str(err.value)
