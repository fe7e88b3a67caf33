"""Sign-off verdicts come from this run only: a rerun after a change, a missing tool, an
unreadable layout, a kit script that stops without comparing, a report of another run: FAIL or
an error, never PASS or 0 errors."""
import re
import stat
import sys
import threading
from pathlib import Path

import pytest

from resize_tspc.common import library, netlist, paths, tech
from resize_tspc.signoff import checks
from resize_tspc.signoff import stages as signoff

CELL = "rtspc_inv_1"


def _gds() -> Path:
    return paths.GDS_DIR / f"{CELL}.gds"


def _cdl(tmp_path: Path, old: str = "", new: str = "", name: str = "inv.cdl") -> Path:
    text = netlist.to_cdl(library.schematic(CELL))
    if old:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


def _truncated(tmp_path: Path) -> Path:
    data = _gds().read_bytes()
    path = tmp_path / f"{CELL}.gds"
    path.write_bytes(data[: len(data) // 2])
    return path


def _no_klayout_path(tmp_path: Path) -> str:
    """A PATH with the test's own Python and nothing else: no klayout."""
    empty = tmp_path / "bin"
    empty.mkdir()
    return str(empty)


def _fake_kit_python(tmp_path: Path, body: str) -> str:
    """A stand-in for $PYTHON_EXE: it is handed the kit script and its options, and does `body`
    (Python, with `run_dir` the --run_dir folder and `opt` the options) instead."""
    fake = tmp_path / "fake_python"
    fake.write_text(f"#!{sys.executable}\n"
                    "import pathlib, sys\n"
                    "opt = dict(a[2:].split('=', 1) for a in sys.argv[2:] if a.startswith('--') and '=' in a)\n"
                    "run_dir = pathlib.Path(opt['run_dir'])\n" + body)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    return str(fake)


# ---------------------------------------------------------------- LVS

def test_lvs_rerun_after_a_changed_schematic_fails(built, tmp_path):
    """The issue's first reproduction: a cell that passed, then its schematic changed (MP0
    1.12 -> 1.00 um, layout not redrawn), checked again in the same folder: FAIL."""
    run_dir = tmp_path / "kit"
    assert signoff.lvs_cell(CELL, _gds(), _cdl(tmp_path), run_dir).status == "PASS"
    changed = signoff.lvs_cell(CELL, _gds(), _cdl(tmp_path, "W=1.12u", "W=1u", "changed.cdl"), run_dir)
    assert changed.status == "FAIL"
    assert any(f.kind == "device" and f.schematic == "P0" for f in changed.findings), changed.findings
    # and back: the folder holds only the last run
    assert signoff.lvs_cell(CELL, _gds(), _cdl(tmp_path), run_dir).status == "PASS"


def test_lvs_fails_on_two_ports_swapped_in_the_subckt_line(built, tmp_path):
    """The kit deck pairs pins by their nets, so a .subckt line in another order passes it alone;
    through the cell's declared interface (spec.toml [pins]) the swap is a mismatch."""
    swapped = _cdl(tmp_path, ".subckt rtspc_inv_1 A Y ", ".subckt rtspc_inv_1 Y A ", "swapped.cdl")
    plain = checks.run_lvs(_gds(), swapped, CELL, tmp_path / "plain")
    assert plain.status == "PASS"      # what the deck sees without the interface
    result = signoff.lvs_cell(CELL, _gds(), swapped, tmp_path / "iface")
    assert result.status == "FAIL"
    assert {(f.layout, f.schematic) for f in result.findings if f.kind == "port"} == {("A", "Y"), ("Y", "A")}


def test_lvs_without_klayout_is_an_error(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _no_klayout_path(tmp_path))
    with pytest.raises(checks.CheckError, match="kit LVS did not finish") as err:
        signoff.lvs_cell(CELL, _gds(), _cdl(tmp_path), tmp_path / "kit")
    assert "\n" not in str(err.value) and "not found" in str(err.value)


def test_lvs_of_a_truncated_layout_is_an_error(built, tmp_path, monkeypatch):
    with pytest.raises(checks.CheckError, match="cannot read .*Unexpected end-of-file"):
        checks.run_lvs(_truncated(tmp_path), _cdl(tmp_path), CELL, tmp_path / "kit")
    # without the project's own reading first, the kit script's exit code stops it too
    monkeypatch.setattr(checks, "_readable_layout", lambda gds, top: None)
    with pytest.raises(checks.CheckError, match="kit LVS did not finish"):
        checks.run_lvs(_truncated(tmp_path), _cdl(tmp_path), CELL, tmp_path / "kit2")


@pytest.mark.parametrize("body, cause", [
    # the kit's summary says PASS, its exit code 1, no comparison ran
    ("print('| Status           | PASS |')\nsys.exit(1)\n", "did not finish"),
    # exit 0 and a PASS summary, but no LVS database written
    ("print('| Status           | PASS |')\n", "no LVS database"),
    # an LVS database that holds no comparison
    ("(run_dir / (pathlib.Path(opt['layout']).stem + '.lvsdb')).write_text('garbled')\n",
     "cannot be read|holds no comparison"),
])
def test_kit_lvs_that_does_not_compare_is_an_error(built, tmp_path, monkeypatch, body, cause):
    monkeypatch.setenv("PYTHON_EXE", _fake_kit_python(tmp_path, body))
    with pytest.raises(checks.CheckError, match=cause):
        checks.run_lvs(_gds(), _cdl(tmp_path), CELL, tmp_path / "kit")


def test_kit_lvs_database_of_another_run_is_an_error(built, tmp_path, monkeypatch):
    """A run that left another cell's matching database and the deck's 'match' in its log: the
    database pairs no top cell of this run, and the two verdicts disagree."""
    other = tmp_path / "other"
    result = checks.run_lvs(paths.GDS_DIR / "rtspc_nand2_1.gds",
                            _cdl_of(tmp_path, "rtspc_nand2_1"), "rtspc_nand2_1", other)
    assert result.status == "PASS"
    db_file = next(other.glob("*.lvsdb"))
    body = (f"import shutil\nstem = pathlib.Path(opt['layout']).stem\n"
            f"shutil.copyfile({str(db_file)!r}, run_dir / (stem + '.lvsdb'))\n"
            f"(run_dir / (stem + '.log')).write_text('INFO : {checks.LVS_MATCH}')\n")
    monkeypatch.setenv("PYTHON_EXE", _fake_kit_python(tmp_path, body))
    with pytest.raises(checks.CheckError, match="says match but its LVS database differs"):
        checks.run_lvs(_gds(), _cdl(tmp_path), CELL, tmp_path / "kit")


def _cdl_of(tmp_path: Path, cell: str) -> Path:
    path = tmp_path / f"{cell}.cdl"
    path.write_text(netlist.to_cdl(library.schematic(cell)))
    return path


def test_kit_log_without_or_with_two_verdicts_is_an_error(tmp_path):
    log = tmp_path / "x.log"
    with pytest.raises(checks.CheckError, match="no verdict"):
        checks.lvs_kit_verdict(log)
    log.write_text(f"{checks.LVS_MATCH}\n{checks.LVS_MISMATCH}\n")
    with pytest.raises(checks.CheckError, match="more than one"):
        checks.lvs_kit_verdict(log)
    log.write_text(f"{checks.LVS_MATCH}\n{checks.LVS_MATCH}\n")      # KLayout appended a second run
    with pytest.raises(checks.CheckError, match="more than one"):
        checks.lvs_kit_verdict(log)
    log.write_text(f"ERROR : {checks.LVS_MISMATCH}\n")
    assert checks.lvs_kit_verdict(log) is False
    log.write_text(f"INFO : {checks.LVS_MATCH}\n")
    assert checks.lvs_kit_verdict(log) is True


def test_the_kit_deck_sets_no_tolerance_for_its_mos_devices():
    """LVS_MOS_RELATIVE_TOLERANCE is KLayout's default because the deck sets none for MOS: its
    only parameter tolerances are the inductor's and the diode's (custom_devices.lvs). A kit that
    sets one fails here, and the W/L faults must then move to it."""
    deck = tech.kit_path(*tech.KLAYOUT_TECH, "lvs")
    setters = []
    for path in sorted(deck.rglob("*.lvs")):
        for line in path.read_text().splitlines():
            if re.search(r"\btolerance\s*\(|equal_parameters\s*=|EqualDeviceParameters", line) \
                    and not line.strip().startswith("#"):
                setters.append((path.name, line.strip()))
    assert {name for name, _ in setters} == {"custom_devices.lvs"}, setters
    text = (deck / "rule_decks" / "custom_devices.lvs").read_text()
    for cls in re.findall(r"^class (\w+) < RBA::DeviceClass(\w+)", text, re.M):
        body = text.split(f"class {cls[0]} ")[1].split("\nend\n")[0]
        if "equal_parameters" in body:
            assert cls[1] in ("Inductor", "Diode"), cls


# ---------------------------------------------------------------- DRC

def test_drc_without_klayout_is_an_error(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _no_klayout_path(tmp_path))
    with pytest.raises(checks.CheckError, match="kit DRC did not finish") as err:
        checks.run_drc(_gds(), CELL, tmp_path / "kit")
    assert "\n" not in str(err.value)


def test_drc_of_a_truncated_layout_is_an_error(built, tmp_path, monkeypatch):
    with pytest.raises(checks.CheckError, match="cannot read .*Unexpected end-of-file"):
        checks.run_drc(_truncated(tmp_path), CELL, tmp_path / "kit")
    monkeypatch.setattr(checks, "_readable_layout", lambda gds, top: None)
    with pytest.raises(checks.CheckError, match="kit DRC did not finish"):
        checks.run_drc(_truncated(tmp_path), CELL, tmp_path / "kit2")


CLEAN_REPORT = ("<?xml version='1.0' encoding='utf-8'?>\n<report-database><top-cell>{top}</top-cell>"
                "<categories/><cells/><items/></report-database>\n")


@pytest.mark.parametrize("body, cause", [
    # the kit's closing line says passed, and there is no report
    (f"print('{checks.DRC_PASSED}')\n", "ran no table"),
    # a crash with no closing line: exit 1
    ("print('Traceback (most recent call last):')\nsys.exit(1)\n", "did not finish"),
    # a table of the --mp run failed, the rest merged and passed
    (f"print('sg13g2_maximal {checks.DRC_TABLE_FAILED}: boom')\nprint('{checks.DRC_PASSED}')\n", "table of the kit DRC failed"),
    # a clean report of another run (another layout), copied in without a table run of its own
    ("(run_dir / 'x_full.lyrdb').write_text(" + repr(CLEAN_REPORT.format(top="OTHER")) + f")\nprint('{checks.DRC_PASSED}')\n",
     "ran no table"),
])
def test_kit_drc_that_does_not_finish_or_reports_another_run_is_an_error(built, tmp_path, monkeypatch, body, cause):
    monkeypatch.setenv("PYTHON_EXE", _fake_kit_python(tmp_path, body))
    with pytest.raises(checks.CheckError, match=cause):
        checks.run_drc(_gds(), CELL, tmp_path / "kit")


def _table_log(gds: Path, top: str) -> str:
    return (f"log = run_dir / '{gds.stem}_{top}_main.log'\n"
            f"log.write_text('Starting running IHP-SG13G2 KLayout DRC runset on {gds.resolve()}\\n"
            "KLayout DRC run for tables main completed in 1 seconds\\n')\n")


@pytest.mark.parametrize("report, cause", [
    ("", "no one merged report"),                                           # the tables ran, no report
    (repr(CLEAN_REPORT.format(top="OTHER")), "of top cell 'OTHER'"),        # another cell's report
    ("'<report-database><top-cell>'", "cannot be read"),                    # a cut report
])
def test_kit_drc_report_missing_or_of_another_cell_is_an_error(built, tmp_path, monkeypatch, report, cause):
    write = f"(run_dir / '{_gds().stem}_{CELL}_full.lyrdb').write_text({report})\n" if report else ""
    body = _table_log(_gds(), CELL) + write + f"print('{checks.DRC_PASSED}')\n"
    monkeypatch.setenv("PYTHON_EXE", _fake_kit_python(tmp_path, body))
    with pytest.raises(checks.CheckError, match=cause):
        checks.run_drc(_gds(), CELL, tmp_path / "kit")


def test_kit_drc_verdict_and_report_must_agree(built, tmp_path, monkeypatch):
    """'Passed' with items in the report, or 'violations' with none: an error, either way."""
    item = ("<item><category>'M1.b'</category><cell>rtspc_inv_1</cell><values><value>edge-pair: "
            "(0,0;0,1)|(0.1,0;0.1,1)</value></values></item>")
    with_item = CLEAN_REPORT.format(top=CELL).replace("<items/>", f"<items>{item}</items>")
    for report, closing, code in ((with_item, checks.DRC_PASSED, 0), (CLEAN_REPORT.format(top=CELL), checks.DRC_FAILED, 1)):
        body = (_table_log(_gds(), CELL) + f"(run_dir / '{_gds().stem}_{CELL}_full.lyrdb').write_text({report!r})\n"
                f"print('{closing}')\nsys.exit({code})\n")
        monkeypatch.setenv("PYTHON_EXE", _fake_kit_python(tmp_path, body))
        with pytest.raises(checks.CheckError, match="report holds"):
            checks.run_drc(_gds(), CELL, tmp_path / "kit")
    # the same stand-in with agreeing verdict and report is read: one M1.b item where it was put
    body = (_table_log(_gds(), CELL) + f"(run_dir / '{_gds().stem}_{CELL}_full.lyrdb').write_text({with_item!r})\n"
            f"print('{checks.DRC_FAILED}')\nsys.exit(1)\n")
    monkeypatch.setenv("PYTHON_EXE", _fake_kit_python(tmp_path, body))
    result = checks.run_drc(_gds(), CELL, tmp_path / "kit")
    assert result.by_rule == {"M1.b": 1} and result.items[0].box().center().x == pytest.approx(0.05)


def test_a_second_run_of_a_folder_waits_and_then_sees_only_its_own_files(tmp_path):
    """Two runs sharing one run folder: the second waits for the first, then empties the folder
    before it runs, so it can never read the first one's report."""
    run_dir = tmp_path / "kit"
    first_in, release, seen = threading.Event(), threading.Event(), []

    def first():
        with checks.fresh_run_dir(run_dir):
            (run_dir / "first_full.lyrdb").write_text("the first run's report")
            first_in.set()
            release.wait()

    def second():
        with checks.fresh_run_dir(run_dir):
            seen.append(sorted(p.name for p in run_dir.iterdir()))

    t1 = threading.Thread(target=first)
    t1.start()
    first_in.wait()
    t2 = threading.Thread(target=second)
    t2.start()
    t2.join(timeout=2)
    assert t2.is_alive() and not seen          # the second waits while the first holds the folder
    release.set()
    t1.join()
    t2.join()
    assert seen == [[]]


def test_real_drc_reads_this_runs_report(built, tmp_path):
    """The real kit DRC, twice in one folder: a layout with an M1.b fault, then the clean cell.
    The second run reports 0 errors from its own report, the first its M1.b items."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(_gds()))
    top = layout.top_cell()
    m1 = layout.layer(*tech.LAYERS["Metal1"])
    # two Metal1 squares 0.1 um apart in the middle of the cell, well under M1.b (0.18 um)
    top.shapes(m1).insert(db.DBox(0.2, 2.3, 0.5, 2.6))
    top.shapes(m1).insert(db.DBox(0.6, 2.3, 0.9, 2.6))
    broken = tmp_path / "broken" / f"{CELL}.gds"
    broken.parent.mkdir()
    layout.write(str(broken))
    run_dir = tmp_path / "kit"
    bad = checks.run_drc(broken, CELL, run_dir)
    assert bad.errors > 0
    good = checks.run_drc(_gds(), CELL, run_dir)
    assert good.errors == 0, good.by_rule
