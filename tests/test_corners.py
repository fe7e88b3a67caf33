"""A corner is a row of spec/corners.toml: one module reads it, a wrong row stops with one line
naming the row, and a new row is run at with no change to the code."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, run_cli
from resize_tspc.common import corners, paths, provenance

PACKAGE = ROOT / "resize_tspc"
READER = PACKAGE / "common" / "corners.py"


def test_only_the_reader_spells_a_corner_or_opens_the_table():
    quoted = re.compile(r"[\"'](?:%s)[\"']" % "|".join(map(re.escape, corners.names())))
    for path in sorted(PACKAGE.rglob("*")):
        if path.is_dir() or path == READER or "__pycache__" in path.parts:
            continue
        text = path.read_text()
        hits = [f"{path.relative_to(ROOT)}:{n}" for n, line in enumerate(text.splitlines(), 1) if quoted.search(line)]
        assert hits == [], f"a corner's name spelt outside {READER.name}: {hits}"
        assert not re.search(r"[\"'](?:spec/)?corners\.toml[\"']", text), \
            f"{path.relative_to(ROOT)} names the corner table's file: only {READER.name} opens it"


def test_the_grep_of_the_issue_would_see_a_spelt_corner(tmp_path):
    """The check above on a module that keys a table by a corner's name."""
    quoted = re.compile(r"[\"'](?:%s)[\"']" % "|".join(map(re.escape, corners.names())))
    assert quoted.search(f'SETTLE = {{"{corners.names()[0]}": 5e-9}}')
    assert not quoted.search("settle = corners.get(name).settle_ns")


# --- a wrong row: one line naming it ------------------------------------------------------------

TABLE = paths.SPEC_DIR / "corners.toml"


def _rows() -> list[str]:
    """The committed table split into its text before the first row and one text per row."""
    text = TABLE.read_text()
    parts = text.split("[[corner]]\n")
    return parts


def _with(row: int, key: str, value: str) -> str:
    """The committed table with one field of one row (0-based) replaced by a TOML value."""
    parts = _rows()
    body, n = re.subn(rf"^{key} = .*$", f"{key} = {value}", parts[row + 1], count=1, flags=re.M)
    assert n == 1, key
    parts[row + 1] = body
    return "[[corner]]\n".join(parts)


def _load(tmp_path: Path, text: str):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    return corners.read(path)


def test_the_committed_table_reads(tmp_path):
    table, rc = _load(tmp_path, TABLE.read_text())
    assert list(table) == corners.names() and rc


@pytest.mark.parametrize("key, value, says", [
    ("models", '"mos_tx"', "models section 'mos_tx' is not in the kit's cornerMOSlv.lib"),
    ("mismatch", '"mos_ss_mismatchx"', "mismatch section 'mos_ss_mismatchx'"),
    ("statistical", '"mos_ss_stat"', "statistical section 'mos_ss_stat'"),   # the kit has none for ss
    ("kit_liberty", '"sg13g2_stdcell_slow_1p08V_125C.libx"', "kit_liberty"),
    ("wire_rc", '"metal9"', "wire_rc 'metal9' is no [wire_rc.<name>]"),
    ("ci", '["liberty", "everything"]', "ci ['everything']"),
    ("vdd", '"1.08"', "vdd = '1.08' is not a float"),
    ("vdd", "0.495", "vdd = 0.495 V"),        # one step past each end of the supply range
    ("vdd", "2.005", "vdd = 2.005 V"),
    ("temp", "-55.5", "temp = -55.5 C"),
    ("temp", "175.5", "temp = 175.5 C"),
    ("settle_ns", "0.0", "settle_ns must be above 0"),
    ("delay_mhz", "-1.0", "delay_mhz must be above 0"),
    ("holding", '"yes"', "holding = 'yes' is not a bool"),
    ("name", '"tt"', "corner 'tt' is already row 1"),
    ("name", '"Slow corner"', "is not a lower-case word"),
])
def test_a_wrong_row_stops_with_one_line_naming_it(tmp_path, key, value, says):
    with pytest.raises(corners.CornerError) as err:
        _load(tmp_path, _with(1, key, value))
    message = str(err.value)
    assert "row 2" in message and says in message and "\n" not in message, message


def test_the_ends_of_the_ranges_read(tmp_path):
    """Just inside each limit the row is taken (the cases above are one step outside)."""
    for key, value in (("vdd", "0.5"), ("vdd", "2.0"), ("temp", "-55.0"), ("temp", "175.0")):
        table, _ = _load(tmp_path, _with(1, key, value))
        assert getattr(table[corners.names()[1]], key) == float(value)


def test_a_missing_or_unknown_field_names_the_row(tmp_path):
    parts = _rows()
    dropped = parts[:2] + [re.sub(r"^settle_ns = .*\n", "", parts[2], flags=re.M)] + parts[3:]
    with pytest.raises(corners.CornerError, match=r"row 2 \(ss\): missing settle_ns"):
        _load(tmp_path, "[[corner]]\n".join(dropped))
    with pytest.raises(corners.CornerError, match=r"row 1 \(tt\): unknown colour"):
        _load(tmp_path, _with(0, "holding", 'false\ncolour = "blue"'))


def test_a_misspelt_section_stops_the_command_line_in_one_line(scratch_project):
    (scratch_project / "spec" / "corners.toml").write_text(_with(1, "models", '"mos_sss"'))
    proc = run_cli("measure", "--corner", "ss", cwd=scratch_project)
    assert proc.returncode == 2, proc.stderr
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("resize-tspc: error: ") and "row 2 (ss)" in lines[0] \
        and "mos_sss" in lines[0], proc.stderr
    assert not (scratch_project / "build" / "sim").exists()      # nothing ran


# --- a new row: run at with no change to the code -----------------------------------------------

NEW = "tn126"
NEW_ROW = f"""
[[corner]]
name = "{NEW}"
models = "mos_tt"
mismatch = "mos_tt_mismatch"
statistical = ""
vdd = 1.26
temp = 25.0
liberty = "rtspc_typ_1p26V_25C"
kit_liberty = "sg13g2_stdcell_typ_1p20V_25C.lib"
wire_rc = ""
settle_ns = 5.0
delay_mhz = 500.0
energy_mhz = 1000.0
montecarlo = false
holding = false
magic = false
sizing = false
ci = []
"""
CELL = "rtspc_cbit_1"        # a clocked cell with a function bench of its own (the ripple counter)

CHARACTERISE = """
import json, sys
from resize_tspc.common import library, paths
from resize_tspc.views import characterise as ch, liberty
cell, corner, out = sys.argv[1:]
results = liberty.characterise([cell], corner, paths.CELLS_DIR, paths.PEX_DIR, paths.BUILD, library.sim_jobs())
spec = ch.cell_spec(paths.CELLS_DIR, cell)
text = "\\n".join(liberty.header(corner) + liberty.cell_text(spec, library.cell_area(cell), results[cell], corner))
open(out, "w").write(text + "\\n}\\n")
"""


def _first_values(block: str, table: str) -> list[float]:
    m = re.search(table + r' \(\w+\) \{\n(?:\s+index_\d[^\n]*\n)*\s+values \( \\\n\s+"([^"]+)"', block)
    assert m, table
    return [float(v) for v in m.group(1).split(",")]


def test_a_new_corner_row_is_characterised_and_its_function_bench_runs(extracted, scratch_project, tmp_path):
    """A made-up typical at 1.26 V, 25 C added to a scratch copy of the table (and the cell's
    clock rating there, which is the cell's data): the cell is characterised at it and its
    function bench runs at it, and no file of the package changes."""
    from resize_tspc.views import viewcheck
    package_before = {p: p.read_bytes() for p in (scratch_project / "resize_tspc").rglob("*.py")}
    table = scratch_project / "spec" / "corners.toml"
    table.write_text(table.read_text() + NEW_ROW)
    spec = scratch_project / "cells" / CELL / "spec.toml"
    rated = re.search(rf"^{corners.typical().name} = (\d+)$", spec.read_text(), re.M)
    spec.write_text(spec.read_text().replace(rated.group(0), f"{rated.group(0)}\n{NEW} = {rated.group(1)}", 1))
    for folder, name in ((paths.PEX_DIR, f"{CELL}.pex.spice"), (paths.GDS_DIR, f"{CELL}.gds")):
        target = scratch_project / folder.relative_to(ROOT) / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(folder / name, target)
        shutil.copy(provenance.sidecar(folder / name), provenance.sidecar(target))     # and its record

    proc = run_cli("sim", "--corner", NEW, "--cell", CELL, cwd=scratch_project)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    function = json.loads((scratch_project / "build" / "sim" / "function.json").read_text())
    ran = [r for r in function.values() if r["corner"] == NEW]
    assert ran and all(r["mismatched_cycles"] == [] and r["cycles"] >= 16 for r in ran), ran
    deck = next((scratch_project / "build" / "sim" / "function").glob(f"*_{NEW}/*.sp")).read_text()
    assert ".lib" in deck.lower() and "mos_tt" in deck and "1.26" in deck

    lib = tmp_path / f"{NEW}.lib"
    proc = subprocess.run([sys.executable, "-c", CHARACTERISE, CELL, NEW, str(lib)], cwd=scratch_project,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr[-3000:]
    text = lib.read_text()
    assert "library (rtspc_typ_1p26V_25C)" in text and "nom_voltage : 1.26;" in text and "nom_temperature : 25;" in text
    # the same cell at 1.26 V switches faster than at the typical 1.20 V of the committed file
    typ = corners.typical()
    committed = viewcheck.cell_block((paths.LIB_DIR / f"{typ.liberty}.lib").read_text(), CELL)
    new = viewcheck.cell_block(text, CELL)
    for table_name in ("cell_rise", "cell_fall"):
        faster, now = _first_values(new, table_name), _first_values(committed, table_name)
        assert all(0.8 * b < a < b for a, b in zip(faster, now)), (table_name, faster, now)
    assert package_before == {p: p.read_bytes() for p in (scratch_project / "resize_tspc").rglob("*.py")}
