"""The unmet-figures list and the release gate: every kind of row at its limit and one unit
past it on each side, missing, stale and wrongly-conditioned results, the spec's own checks,
and a release refused while a row is not met."""
import json
import subprocess

import pytest

from conftest import run_cli
from resize_tspc import figures


def _project(tmp_path, rows: str, results: dict | None = None):
    """A scratch project: spec/targets.toml with `rows`, build/r.json holding `results`."""
    (tmp_path / "spec").mkdir(parents=True)
    (tmp_path / "spec" / "targets.toml").write_text(rows)
    if results is not None:
        (tmp_path / "build").mkdir()
        (tmp_path / "build" / "r.json").write_text(json.dumps(results))
    return tmp_path


def _row(op, limit, key="x", extra=""):
    limit = f'"{limit}"' if isinstance(limit, str) else limit
    return (f'[[row]]\nid = "r"\nrelease = "0.1.0"\ncell = "c"\ncorner = "tt"\nfigure = "f"\nop = "{op}"\n'
            f'limit = {limit}\nunit = "u"\nsource = "build/r.json"\nkey = "{key}"\ncommand = "make x"\n{extra}')


def _verdict(tmp_path, op, limit, value, extra="", results=None):
    root = _project(tmp_path, _row(op, limit, extra=extra), results if results is not None else {"x": value})
    [v] = figures.evaluate(root)
    return v


@pytest.mark.parametrize("op, limit, value, met", [
    ("<=", 300, 300, True), ("<=", 300, 301, False), ("<=", 300, 299, True),        # one unit past: fails
    (">=", 7800, 7800, True), (">=", 7800, 7799, False), (">=", 7800, 7801, True),
    ("<=", 0.40, 0.40, True), ("<=", 0.40, 0.41, False),                             # a ratio row
    (">=", 0, 0.0, True), (">=", 0, -0.001, False),                                  # slack
    ("==", 0, 0, True), ("==", 0, 1, False), ("==", 0, -1, False),                   # counts, both sides
    ("==", "PASS", "PASS", True), ("==", "PASS", "FAIL", False),                     # a verdict word
])
def test_a_row_at_its_limit_and_one_unit_past(tmp_path, op, limit, value, met):
    v = _verdict(tmp_path, op, limit, value)
    assert v.met is met, v
    assert v.measured == value
    if op != "==":
        assert (v.margin >= 0) is met


def test_a_missing_result_is_never_met(tmp_path):
    root = _project(tmp_path, _row("<=", 1))
    [v] = figures.evaluate(root)
    assert not v.met and v.measured is None and "build/r.json missing" in v.why
    v = _verdict(tmp_path / "k", "<=", 1, None, results={"y": 0})
    assert not v.met and "no 'x'" in v.why
    for empty in (None, float("nan")):      # a key that holds nothing measured
        v = _verdict(tmp_path / f"e{empty}", "<=", 1, empty)
        assert not v.met and v.measured is None


def test_a_result_under_other_conditions_is_not_met(tmp_path):
    cond = 'when = { samples = ">= 1000" }\n'
    assert _verdict(tmp_path / "a", "==", 0, None, cond, {"x": 0, "samples": 1000}).met
    v = _verdict(tmp_path / "b", "==", 0, None, cond, {"x": 0, "samples": 999})
    assert not v.met and "samples = 999.0, needs >= 1000" in v.why
    assert not _verdict(tmp_path / "c", "==", 0, None, cond, {"x": 0}).met


def test_a_stale_record_is_not_met(tmp_path):
    root = _project(tmp_path, _row("==", 0, key="groups.a.failed"))
    (root / "cells").mkdir()
    sp = root / "cells" / "a.sp"
    sp.write_text("* the schematic\n")
    record = {"groups": {"a": {"failed": 0, "inputs": figures.file_inputs(root, [sp])}}}
    (root / "build").mkdir()
    (root / "build" / "r.json").write_text(json.dumps(record))
    [v] = figures.evaluate(root)
    assert v.met, v
    sp.write_text("* the schematic, resized\n")
    [v] = figures.evaluate(root)
    assert not v.met and "stale: cells/a.sp changed" in v.why


def test_reduce_and_ratio(tmp_path):
    data = {"leak": [["CLK&Q", 4500.0], ["!CLK&Q", 90.0]], "cycles": [3, 9], "rules": {"M1.b": 2, "Gat.d": 1},
            "ref": {"cap": 4.0}}
    root = _project(tmp_path, "\n".join([
        _row("<=", 1000, "leak", 'reduce = "max"\n').replace('id = "r"', 'id = "max"'),
        _row("==", 0, "cycles", 'reduce = "count"\n').replace('id = "r"', 'id = "count"'),
        _row("==", 0, "rules", 'reduce = "sum"\n').replace('id = "r"', 'id = "sum"'),
        _row("<=", 0.5, "ref.cap", 'per_source = "build/r.json"\nper_key = "ref.cap"\n').replace('id = "r"', 'id = "ratio"'),
    ]), data)
    got = {v.row.id: (v.measured, v.met) for v in figures.evaluate(root)}
    assert got == {"max": (4500.0, False), "count": (2, False), "sum": (3.0, False), "ratio": (1.0, False)}


def test_families_expand_with_typed_fields(tmp_path):
    rows = ('[[row]]\nid = "{name}-{cell}-{corner}"\nrelease = "0.1.0"\ncell = "{cell}"\ncorner = "{corner}"\n'
            'figure = "f"\nop = "<="\nlimit = "{limit}"\nunit = "x"\nsource = "build/r.json"\n'
            'key = "{cell}_{corner}.{name}"\ncommand = "c"\ncells = ["a", "b"]\ncorners = ["tt", "ss"]\n'
            'each = [{ name = "area", limit = 0.4 }]\n')
    root = _project(tmp_path, rows, {"a_tt": {"area": 0.4}, "b_ss": {"area": 0.41}})
    got = {v.row.id: v.met for v in figures.evaluate(root)}
    assert got == {"area-a-tt": True, "area-a-ss": False, "area-b-tt": False, "area-b-ss": False}
    assert all(v.row.limit == 0.4 for v in figures.evaluate(root))


@pytest.mark.parametrize("change, words", [
    (lambda r: r.replace('op = "<="', 'op = "<"'), "op '<' is not one of"),
    (lambda r: r.replace('unit = "u"\n', ""), "missing unit"),
    (lambda r: r + 'colour = "red"\n', "unknown colour"),
    (lambda r: r.replace("limit = 1", 'limit = "one"'), "limit must be a number"),
    (lambda r: r.replace('release = "0.1.0"', 'release = "next"'), "release 'next' is not X.Y.Z"),
    (lambda r: r + 'reduce = "mean"\n', "reduce 'mean'"),
    (lambda r: r + 'when = { n = "about 5" }\n', "is not '<op> <number>'"),
    (lambda r: r + "\n" + r, "row id(s) used twice: r"),
    (lambda r: r.replace('key = "x"', 'key = "{cell}"'), "field {cell} of '{cell}' is not set"),
])
def test_a_malformed_spec_is_one_clear_error(tmp_path, change, words):
    root = _project(tmp_path, change(_row("<=", 1)), {"x": 0})
    with pytest.raises(figures.FiguresError, match=words.replace("(", r"\(").replace(")", r"\)")):
        figures.evaluate(root)


def test_the_library_spec_reads_and_names_every_figure_of_the_release():
    rows = figures.load_rows(figures.ROOT / figures.SPEC)
    ids = {r.id for r in rows}
    for must in ("drc-rtspc_dff9n_1", "lvs-rtspc_div2s_1", "function-div2s_toggle-ff", "mc-ci-rtspc_cbit_1-ss",
                 "mc-daily-rtspc_div2_1-tt", "div2-fmax-tt", "div2-fmax-ss", "latch-area-vs-dfrbp",
                 "latch-clk-to-q-vs-dfrbp", "latch-energy-vs-dfrbp", "latch-clk-pin-vs-dfrbp", "div2s-clk-pin-vs-9t",
                 "min-hold-ss-rtspc_div2s_1", "leakage-tt-rtspc_cbit_1", "sizing-top-choice", "sizing-loop-time",
                 "ci-time", "block-drc", "block-lvs", "block-route-violations", "block-wns-tt", "block-wns-ss",
                 "dont-use-ff"):
        assert must in ids, must


def test_figures_stage_writes_the_report_and_prints_the_list(tmp_path):
    root = _project(tmp_path, _row("<=", 1) + _row(">=", 5, "y").replace('id = "r"', 'id = "s"'), {"x": 2, "y": 5})
    verdicts = figures.stage_figures(root)
    text = (root / figures.REPORT).read_text()
    assert "**1 of 2 rows met; 1 not met.**" in text and "| r | c | tt | f | <= 1 u | 2 | -1 | **no** |" in text
    assert [v.row.id for v in verdicts if not v.met] == ["r"]


def test_ci_prints_the_list_under_its_heading():
    """.ci/run ends with the figures stage, whatever the tests did."""
    text = (figures.ROOT / ".ci" / "run").read_text()
    tail = text[text.index("make test"):]
    assert "resize_tspc figures" in tail or "make figures" in tail


def _git(root, *args):
    subprocess.run(["git", *args], cwd=root, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                        "GIT_COMMITTER_EMAIL": "t@t", "HOME": str(root), "PATH": "/usr/bin:/bin"})


def _releasable(tmp_path, value):
    root = _project(tmp_path, _row("<=", 1) + _row("<=", 1, "later").replace('id = "r"', 'id = "z"')
                    .replace('release = "0.1.0"', 'release = "0.2.0"'), {"x": value, "later": 5})
    (root / "cells" / "c").mkdir(parents=True)
    (root / "cells" / "c" / "spec.toml").write_text('name = "c"\nkind = "comb"\ndescription = "a cell"\n')
    (root / "lib").mkdir()
    (root / "lib" / "c_typ.lib").write_text("library (c_typ) {}\n")
    (root / ".gitignore").write_text("build/\n")
    _git(root, "init", "-q")
    _git(root, "add", "-A")
    _git(root, "commit", "-q", "-m", "start")
    return root


def test_release_refused_while_a_row_is_not_met(tmp_path, monkeypatch):
    root = _releasable(tmp_path, 2)
    with pytest.raises(figures.FiguresError, match=r"release 0.1.0 refused: 1 of 1 figures not met \(r\)"):
        figures.release("0.1.0", root)
    assert not (root / "CHANGELOG.md").exists()


def test_release_is_cut_when_its_rows_are_met(tmp_path, monkeypatch):
    for k, v in {"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                 "GIT_COMMITTER_EMAIL": "t@t"}.items():
        monkeypatch.setenv(k, v)
    root = _releasable(tmp_path, 1)                  # at the limit: met; the 0.2.0 row does not hold 0.1.0
    assert figures.release("0.1.0", root) == "v0.1.0"
    log = (root / "CHANGELOG.md").read_text()
    assert "## 0.1.0" in log and "`c` (comb): a cell" in log and "`c_typ`" in log and "| r | f | <= 1 u | 1 |" in log
    tags = subprocess.run(["git", "tag"], cwd=root, capture_output=True, text=True).stdout.split()
    assert tags == ["v0.1.0"]
    with pytest.raises(figures.FiguresError, match="tag v0.1.0 exists"):
        figures.release("0.1.0", root)
    with pytest.raises(figures.FiguresError, match=r"release 0.2.0 refused: 1 of 2 figures not met \(z\)"):
        figures.release("0.2.0", root)


def test_release_command_refuses_with_one_line(scratch_project):
    """The project as cloned, before any run: every row is missing, so no release."""
    proc = run_cli("release", "--version", "0.1.0", cwd=scratch_project)
    assert proc.returncode == 2
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and "release 0.1.0 refused" in lines[0] and "figures not met" in lines[0], proc.stderr
    assert not (scratch_project / "CHANGELOG.md").exists()
    proc = run_cli("release", "--version", "one", cwd=scratch_project)
    assert proc.returncode == 2 and "is not X.Y.Z" in proc.stderr


def test_liberty_rows_count_logic_cells_only(tmp_path):
    """Fill and tap cells are dont_use by nature; a logic cell marked dont_use is a figure not met."""
    lib = ('library (x) {\n  cell (fill) {\n    area : 1;\n    dont_use : true;\n  }\n'
           '  cell (inv) {\n    area : 2;\n    pin (Y) {\n      direction : "output";\n    }\n  }\n}\n')
    root = _project(tmp_path, _row("==", 0, "dont_use_logic").replace("build/r.json", "lib/x.lib"))
    (root / "lib").mkdir()
    (root / "lib" / "x.lib").write_text(lib)
    [v] = figures.evaluate(root)
    assert v.met and v.measured == 0
    (root / "lib" / "x.lib").write_text(lib.replace("area : 2;", "area : 2;\n    dont_use : true;"))
    [v] = figures.evaluate(root)
    assert not v.met and v.measured == 1
