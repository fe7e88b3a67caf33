"""The unmet-figures list and the release gate: every kind of row at its limit and one unit
past it on each side, missing, stale and wrongly-conditioned results, cells not built yet, the
spec's own checks (known cells, every cell's rows by its kind), and a release refused while any
row of any release is not met."""
import json
import subprocess

import pytest

from conftest import commit_all, git, run_cli
from resize_tspc.common import provenance
from resize_tspc.reports import figures


def _project(tmp_path, rows: str, results: dict | None = None):
    """A scratch project: spec/targets.toml with `rows`, build/r.json holding `results`, and the
    folder of the rows' cell c."""
    (tmp_path / "spec").mkdir(parents=True)
    (tmp_path / "spec" / "targets.toml").write_text(rows)
    (tmp_path / "cells" / "c").mkdir(parents=True)
    if results is not None:
        (tmp_path / "build").mkdir()
        (tmp_path / "build" / "r.json").write_text(json.dumps(results))
        provenance.record(tmp_path / "build" / "r.json", [], root=tmp_path)     # as a stage leaves it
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


@pytest.mark.parametrize("value, met", [
    (48.0, True), (52.0, True), (50.0, True),           # both ends of the band are inside it
    (47.99, False), (52.01, False),                     # one unit (0.01) past each end
    (-60.0, False), (1e9, False),
])
def test_a_two_sided_row_at_both_ends_and_one_unit_past(tmp_path, value, met):
    v = _verdict(tmp_path, "within", [48.0, 52.0], value)
    assert v.met is met, v
    assert (v.margin >= 0) is met
    assert v.reason == ("" if met else figures.OUTSIDE)
    assert figures.limit_text(v.row) == "within 48 .. 52 u"


def test_a_two_sided_row_on_a_signed_figure(tmp_path):
    """The arbiter's mean offset: a band around zero, |mean| <= 0.5 ps."""
    got = {x: _verdict(tmp_path / str(x), "within", [-0.5, 0.5], x).met for x in (-0.51, -0.5, 0.0, 0.5, 0.51)}
    assert got == {-0.51: False, -0.5: True, 0.0: True, 0.5: True, 0.51: False}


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
    sp = root / "cells" / "a.sp"
    sp.write_text("* the schematic\n")
    record = {"groups": {"a": {"failed": 0, "inputs": figures.file_inputs(root, [sp])}}}
    (root / "build").mkdir()
    (root / "build" / "r.json").write_text(json.dumps(record))
    provenance.record(root / "build" / "r.json", [], root=root)
    [v] = figures.evaluate(root)
    assert v.met, v
    sp.write_text("* the schematic, resized\n")
    [v] = figures.evaluate(root)
    assert not v.met and "stale: cells/a.sp changed" in v.why


_NOT_BUILT = '[not_built.n]\nkind = "comb"\nwhat = "a cell to come"\n'


def test_a_row_of_a_cell_not_built_is_never_met(tmp_path):
    """Even where its results file holds a value inside the limit: the cell has no folder."""
    rows = _NOT_BUILT + _row("<=", 1).replace('cell = "c"', 'cell = "n"')
    root = _project(tmp_path, rows, {"x": 0})
    [v] = figures.evaluate(root)
    assert not v.met and v.reason == figures.NOT_BUILT and v.measured is None
    assert v.why == "not built: no cells/n/ yet"
    assert figures.unmet_line(v).endswith("[not built]")


def test_not_built_rows_come_last_in_the_list(tmp_path):
    rows = (_NOT_BUILT + _row("<=", 1).replace('cell = "c"', 'cell = "n"').replace('id = "r"', 'id = "a"')
            + _row("<=", 1) + _row(">=", 5, "x").replace('id = "r"', 'id = "s"'))
    root = _project(tmp_path, rows, {"x": 2})
    verdicts = figures.stage_figures(root)
    assert [v.row.id for v in figures.the_list(verdicts)] == ["r", "s", "a"]
    text = (root / figures.REPORT).read_text()
    assert "0 of 3 rows met; 3 not met (1 not built, 2 outside the limit)" in text
    assert "| a | n | tt | f | <= 1 u | - (not built: no cells/n/ yet) | - | not built | 0.1.0 |" in text


def test_a_cell_listed_as_not_built_must_have_no_folder(tmp_path):
    rows = _NOT_BUILT + _row("<=", 1).replace('cell = "c"', 'cell = "n"')
    root = _project(tmp_path, rows, {"x": 0})
    (root / "cells" / "n").mkdir()
    with pytest.raises(figures.FiguresError, match=r"n is listed as not built but cells/n/ exists"):
        figures.evaluate(root)
    (root / "spec" / "targets.toml").write_text(rows.replace('kind = "comb"\n', ""))
    with pytest.raises(figures.FiguresError, match=r"\[not_built.n\] lacks kind"):
        figures.evaluate(root)


def test_every_row_names_a_cell_that_exists_or_is_not_built(tmp_path):
    root = _project(tmp_path, _row("<=", 1).replace('cell = "c"', 'cell = "ghost"'), {"x": 0})
    with pytest.raises(figures.FiguresError, match=r"row r: cell 'ghost' is not a folder under cells/, not listed in \[not_built\]"):
        figures.evaluate(root)
    for subject in ("library", "tool"):
        root = _project(tmp_path / subject, _row("<=", 1).replace('cell = "c"', f'cell = "{subject}"'), {"x": 0})
        assert figures.evaluate(root)[0].met
    root = _project(tmp_path / "b", _row("<=", 1).replace('cell = "c"', 'cell = "blk"'), {"x": 0})
    (root / "blocks" / "blk").mkdir(parents=True)
    assert figures.evaluate(root)[0].met


_COVERAGE = '[coverage]\nevery = ["drc"]\ncomb = ["dc"]\nlatch = ["function", "mc-ci"]\n'


def _covered(tmp_path, cells: dict, rows: str):
    root = _project(tmp_path, _COVERAGE + rows, {"x": 0})
    for name, kind in cells.items():
        (root / "cells" / name).mkdir(parents=True, exist_ok=True)
        (root / "cells" / name / "spec.toml").write_text(f'name = "{name}"\nkind = "{kind}"\n')
    return root


def _check_row(cell, check):
    return (_row("<=", 1).replace('id = "r"', f'id = "{check}-{cell}"').replace('cell = "c"', f'cell = "{cell}"')
            + f'check = "{check}"\n')


def test_a_cell_added_without_its_rows_stops_the_list(tmp_path):
    rows = _check_row("c", "drc") + _check_row("c", "dc")
    root = _covered(tmp_path, {"c": "comb"}, rows)
    assert all(v.met for v in figures.evaluate(root))
    (root / "cells" / "d").mkdir()                  # a latch added with only its DRC row
    (root / "cells" / "d" / "spec.toml").write_text('name = "d"\nkind = "latch"\n')
    (root / "spec" / "targets.toml").write_text(_COVERAGE + rows + _check_row("d", "drc"))
    with pytest.raises(figures.FiguresError, match=r"cell d \(latch\) has no row for check function, mc-ci"):
        figures.evaluate(root)
    (root / "spec" / "targets.toml").write_text(_COVERAGE + rows + "".join(_check_row("d", k) for k in ("drc", "function", "mc-ci")))
    assert len(figures.evaluate(root)) == 5
    (root / "cells" / "d" / "spec.toml").write_text('name = "d"\nkind = "puf"\n')
    with pytest.raises(figures.FiguresError, match=r"cell d: kind 'puf' has no \[coverage\] entry"):
        figures.evaluate(root)


def test_a_cell_not_built_needs_its_rows_too(tmp_path):
    rows = _check_row("c", "drc") + _check_row("c", "dc")
    root = _covered(tmp_path, {"c": "comb"}, _NOT_BUILT + rows + _check_row("n", "drc"))
    with pytest.raises(figures.FiguresError, match=r"cell n \(comb\) has no row for check dc"):
        figures.evaluate(root)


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
    for cell in ("a", "b"):
        (root / "cells" / cell).mkdir()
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


def _figure(id="own-{cell}", extra=""):
    return (f'[[figure]]\nid = "{id}"\nrelease = "0.1.0"\ncorner = "tt"\nfigure = "f"\nop = "<="\nlimit = 1\n'
            f'unit = "u"\nsource = "build/r.json"\nkey = "{{cell}}.x"\ncommand = "make x"\n{extra}')


def _cell(root, name, kind, figures_text=""):
    (root / "cells" / name).mkdir(parents=True, exist_ok=True)
    (root / "cells" / name / "spec.toml").write_text(f'name = "{name}"\nkind = "{kind}"\n' + figures_text)


def test_a_cells_own_figure_rows_come_from_its_spec(tmp_path):
    """cells/<name>/spec.toml's [[figure]] tables: cell is that cell, {cell} its name; corners and
    each expand them as in spec/targets.toml."""
    root = _project(tmp_path, _row("<=", 1), {"x": 0, "c": {"x": 1}, "d": {"x": 2}})
    _cell(root, "c", "comb", _figure() + '\n' + _figure("own-{n}", 'each = [{ n = "a" }, { n = "b" }]\n'))
    _cell(root, "d", "comb", _figure())
    got = {v.row.id: (v.row.cell, v.row.key, v.met) for v in figures.evaluate(root)}
    assert got == {"r": ("c", "x", True), "own-c": ("c", "c.x", True), "own-a": ("c", "c.x", True),
                   "own-b": ("c", "c.x", True), "own-d": ("d", "d.x", False)}


def test_family_rows_expand_over_the_cells_of_their_kinds(tmp_path):
    """kinds: every cell folder of those kinds and every not-built cell of them, by name;
    benches = "function": every not-built cell's benches (built cells: their spec's)."""
    rows = ('[not_built.b]\nkind = "latch"\nwhat = "to come"\nbenches = ["b_data", "b_ripple8"]\n'
            '[not_built.z]\nkind = "puf"\nwhat = "to come"\nbenches = ["z_ring"]\n'
            + _row("<=", 1, "{cell}").replace('id = "r"', 'id = "k-{cell}"').replace('cell = "c"', 'cell = "{cell}"')
            + 'kinds = ["latch", "comb"]\n'
            + _row("<=", 1, "{bench}").replace('id = "r"', 'id = "f-{bench}-{corner}"').replace('cell = "c"', 'cell = "{cell}"')
              .replace('corner = "tt"', 'corner = "{corner}"') + 'benches = "function"\ncorners = ["tt", "ss"]\n'
            + _row("<=", 1, "{bench}").replace('id = "r"', 'id = "p-{bench}"').replace('cell = "c"', 'cell = "{cell}"')
            + 'benches = "function"\nkinds = ["puf"]\n')
    root = _project(tmp_path, rows, {})
    _cell(root, "c", "comb")
    _cell(root, "a", "latch")
    _cell(root, "t", "tap")
    got = [(r.id, r.cell) for r in figures.load_spec(root).rows]
    assert got == [("k-a", "a"), ("k-b", "b"), ("k-c", "c"),
                   ("f-b_data-tt", "b"), ("f-b_data-ss", "b"), ("f-b_ripple8-tt", "b"), ("f-b_ripple8-ss", "b"),
                   ("f-z_ring-tt", "z"), ("f-z_ring-ss", "z"), ("p-z_ring", "z")]


@pytest.mark.parametrize("extra, words", [
    ('kinds = "latch"\n', "kinds must be a list of kinds, not 'latch'"),
    ('kinds = []\n', "kinds must be a list of kinds, not []"),
    ('kinds = ["lach"]\n', "kinds: 'lach' is not a kind (have: "),
    ('kinds = ["comb"]\ncells = ["c"]\n', "give it or kinds/benches, not both"),
    ('benches = "every"\n', "benches must be \"function\""),
])
def test_a_bad_family_field_is_one_line(tmp_path, extra, words):
    root = _project(tmp_path, _row("<=", 1).replace('cell = "c"', 'cell = "{cell}"') + extra, {"x": 0})
    _cell(root, "c", "comb")
    with pytest.raises(figures.FiguresError) as err:
        figures.evaluate(root)
    assert str(err.value).startswith("targets.toml row 1 (r): ") and words in str(err.value), err.value
    assert "\n" not in str(err.value)


@pytest.mark.parametrize("figure_text, words", [
    (_figure().replace('unit = "u"\n', ""), "cells/c/spec.toml figure 1 (own-{cell}): missing unit"),
    (_figure() + 'colour = "red"\n', "cells/c/spec.toml figure 1 (own-{cell}): unknown colour"),
    (_figure().replace('op = "<="', 'op = "<"'), "cells/c/spec.toml figure 1 (own-{cell}): op '<' is not one of"),
    (_figure() + '\n' + _figure("g").replace('limit = 1', 'limit = "one"'),
     "cells/c/spec.toml figure 2 (g): a '<=' limit must be a number"),
    (_figure() + 'kinds = ["comb"]\n', "cells/c/spec.toml figure 1 (own-{cell}): kinds: a cell's [[figure]] rows are its own"),
    (_figure().replace('key = "{cell}.x"', 'key = "{bench}"'), "cells/c/spec.toml figure 1 (own-{cell}): field {bench} of"),
    (_figure("r"), "row id(s) used twice: r"),
    ('figure = 1\n', "cells/c/spec.toml: figure must be [[figure]] tables"),
])
def test_a_malformed_figure_in_a_cell_spec_is_one_line(tmp_path, figure_text, words):
    root = _project(tmp_path, _row("<=", 1), {"x": 0})
    _cell(root, "c", "comb", figure_text)
    with pytest.raises(figures.FiguresError) as err:
        figures.evaluate(root)
    assert words in str(err.value) and "\n" not in str(err.value), err.value


def test_the_library_figure_rows_of_a_cell_live_in_its_spec():
    """The rows only one cell has come from its spec, not spec/targets.toml; no rows listing
    built cells by name are left there (the kinds say it)."""
    import tomllib
    data = tomllib.loads((figures.ROOT / figures.SPEC).read_text())
    listed = {t["id"] for t in data["row"]}
    assert not {"latch-{name}-vs-dfrbp", "div2-fmax-{corner}", "div2s-fmax-{corner}", "div2s-screen-rank"} & listed
    assert not [t["id"] for t in data["row"] if "cells" in t]
    rows = {r.id: r for r in figures.load_rows(figures.ROOT / figures.SPEC)}
    assert rows["div2-fmax-ss"].limit == 4900 and rows["div2-fmax-ss"].cell == "rtspc_div2_1"
    assert rows["latch-clk-to-q-vs-dfrbp"].per_key == "sg13g2_dfrbp_1_tt.tcq_worst_ps"
    assert rows["div2s-screen-rank"].command == "python -m resize_tspc size --cell rtspc_div2s_1 --k 4"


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


# The specification's cells not built yet (later work keeps these names).
BRIEF_NOT_BUILT = {"rtspc_cbits_1", "rtspc_ropuf_1", "rtspc_arb_1", "rtspc_trng_1", "rtspc_glitch_1"}


def test_the_library_spec_holds_the_whole_brief():
    """Every cell folder has its rows (load_spec checks [coverage]); every cell of the specification not
    built yet is listed, with its rows and its figure rows, and judged not built whatever build/
    holds."""
    spec = figures.load_spec(figures.ROOT)
    kinds = figures.cell_kinds(figures.ROOT)
    assert set(spec.not_built) == BRIEF_NOT_BUILT - set(kinds)
    assert not figures.coverage_gaps(spec, {**kinds, **{n: e["kind"] for n, e in spec.not_built.items()}})
    checks = {(r.cell, r.check) for r in spec.rows}
    for cell, kind in kinds.items():            # the rows the issue names for every cell folder
        for check in ("drc", "lvs", "array", "lef", "liberty", "block"):
            assert (cell, check) in checks, (cell, check)
        assert (cell, "function") in checks or (cell, "dc") in checks, cell
        if kind in ("latch", "divider", "counter"):
            assert (cell, "mc-ci") in checks and (cell, "mc-daily") in checks, cell
    ids = {r.id for r in spec.rows}
    for must in ("function-cbits_ripple4-ff", "function-cbits_ripple8-ss", "mc-daily-rtspc_cbits_1-ss",
                 "min-hold-ss-rtspc_cbits_1", "leakage-tt-rtspc_cbits_1", "div2s-fmax-tt", "div2s-fmax-ss",
                 "div2s-fmax-mc-worst-tt", "div2s-screen-rank", "ropuf-ring-tt", "ropuf-within-sigma",
                 "ropuf-uniqueness-ci", "ropuf-uniqueness-daily", "ropuf-uniformity", "ropuf-reliability-hot",
                 "ropuf-reliability-cold", "ropuf-masked-flips", "ropuf-mask-dropped", "ropuf-current-enable low",
                 "arb-offset-sigma", "arb-offset-mean", "arb-tau", "arb-grant-ss", "arbpuf-uniqueness",
                 "arbpuf-reliability-cold", "trng-hmin-ff", "trng-health-ss", "trng-conditioned-tt",
                 "trng-memory-ss", "trng-energy", "trng-rate", "glitch-detect-sustained-60mV-ff",
                 "glitch-detect-pulse-120mV-500ps-tt", "glitch-false-alarms-ss", "dc-rtspc_nand2_1-ff",
                 "dc-rails-rtspc_tap-tt", "array-rtspc_div2s_1", "block-uses-rtspc_tiehi", "lef-rtspc_fill_2",
                 "liberty-rtspc_dff9_1-ff"):
        assert must in ids, must
    bands = {r.id: r.limit for r in spec.rows if r.op == "within"}
    assert bands == {"ropuf-uniqueness-ci": (48.0, 52.0), "ropuf-uniqueness-daily": (48.0, 52.0),
                     "ropuf-uniformity": (45.0, 55.0), "arb-offset-mean": (-0.5, 0.5), "arbpuf-uniqueness": (47.0, 53.0)}
    for v in figures.evaluate(figures.ROOT):
        assert (v.reason == figures.NOT_BUILT) == (v.row.cell in spec.not_built), v.row.id
    releases = {r.cell: r.release for r in spec.rows if r.cell in BRIEF_NOT_BUILT}
    assert releases == {"rtspc_cbits_1": "0.1.0", "rtspc_ropuf_1": "0.2.0", "rtspc_arb_1": "0.2.0",
                        "rtspc_trng_1": "0.2.0", "rtspc_glitch_1": "0.2.0"}


def _new_cell(project, like: str, name: str):
    """A new cell folder in a scratch copy: `like`'s files under the new name."""
    new = project / "cells" / name
    new.mkdir()
    for path in (project / "cells" / like).iterdir():
        (new / path.name.replace(like, name)).write_text(path.read_text().replace(like, name))
    return new


def test_a_cell_folder_added_to_the_library_brings_its_rows(scratch_project):
    """A new latch folder: the family rows of its kind expand over it (its function benches from
    its spec), and its own [[figure]] rows come with it; nothing in spec/targets.toml changes."""
    _new_cell(scratch_project, "rtspc_dff9_1", "rtspc_dffx_1")
    before = {r.id for r in figures.load_spec(figures.ROOT).rows}
    rows = {r.id: r for r in figures.load_spec(scratch_project).rows}
    added = set(rows) - before
    want = {"drc-rtspc_dffx_1", "lvs-rtspc_dffx_1", "array-rtspc_dffx_1", "lef-rtspc_dffx_1",
            "block-uses-rtspc_dffx_1", "mc-ci-rtspc_dffx_1-tt", "mc-ci-rtspc_dffx_1-ss", "mc-daily-rtspc_dffx_1-tt",
            "mc-daily-rtspc_dffx_1-ss", "min-hold-ss-rtspc_dffx_1", "leakage-tt-rtspc_dffx_1",
            *(f"liberty-rtspc_dffx_1-{c}" for c in ("tt", "ss", "ff")),
            *(f"function-dffx_data-{c}" for c in ("tt", "ss", "ff"))}
    assert added == want, added ^ want
    assert {rows[i].cell for i in added} == {"rtspc_dffx_1"}
    assert rows["leakage-tt-rtspc_dffx_1"].key == "tasks.leak_seq"
    assert rows["function-dffx_data-ss"].key == "dffx_data_ss.mismatched_cycles"
    assert rows["liberty-rtspc_dffx_1-ff"].key == "cells.rtspc_dffx_1.arcs"
    spec = scratch_project / "cells" / "rtspc_dffx_1" / "spec.toml"      # a row of its own, in its spec
    spec.write_text(spec.read_text() + '\n[[figure]]\nid = "dffx-area"\nrelease = "0.1.0"\ncorner = "tt"\n'
                    'figure = "area"\nop = "<="\nlimit = 2.5\nunit = "um2"\nsource = "build/sim/measure.json"\n'
                    'key = "{cell}_tt.area_um2"\ncommand = "make pex measure"\n')
    row = {r.id: r for r in figures.load_spec(scratch_project).rows}["dffx-area"]
    assert (row.cell, row.key, row.limit) == ("rtspc_dffx_1", "rtspc_dffx_1_tt.area_um2", 2.5)


def test_a_family_row_that_misses_a_kind_stops_figures(scratch_project):
    """[coverage] still holds the family rows to every kind: min-hold with the counters left out
    is one line, exit 2."""
    path = scratch_project / "spec" / "targets.toml"
    text = path.read_text()
    at = text.index('id = "min-hold-ss-{cell}"')
    end = text.index('kinds = ["latch", "divider", "counter"]', at)
    path.write_text(text[:end] + 'kinds = ["latch", "divider"]' + text[end + len('kinds = ["latch", "divider", "counter"]'):])
    proc = run_cli("figures", cwd=scratch_project)
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert proc.returncode == 2 and len(lines) == 1, proc.stderr
    assert "cell rtspc_cbit_1 (counter) has no row for check min-hold (and 1 more cells)" in lines[0]


def test_views_are_read_by_cell(tmp_path):
    lef = "MACRO a\n  PIN X\n  END X\n  PIN VDD\n  END VDD\nEND a\nMACRO b\nEND b\n"
    assert figures._lef_macros(lef) == {"macros": {"a": {"present": 1, "pins": 2}, "b": {"present": 1, "pins": 0}}}
    lib = ('library (x) {\n  cell (inv) {\n    area : 2;\n    pin (Y) {\n      direction : "output";\n'
           '      timing () {\n      }\n    }\n  }\n  cell (tie) {\n    pin (HI) {\n      direction : "output";\n    }\n  }\n}\n')
    cells = figures._liberty_cells(lib)["cells"]
    assert (cells["inv"]["arcs"], cells["inv"]["present"], cells["tie"]["arcs"]) == (1, 1, 0)


def test_figures_stage_writes_the_report_and_prints_the_list(tmp_path):
    root = _project(tmp_path, _row("<=", 1) + _row(">=", 5, "y").replace('id = "r"', 'id = "s"'), {"x": 2, "y": 5})
    verdicts = figures.stage_figures(root)
    text = (root / figures.REPORT).read_text()
    assert "**1 of 2 rows met; 1 not met (1 outside the limit).** By release: 0.1.0: 1 of 2 met." in text and "| r | c | tt | f | <= 1 u | 2 | -1 | **no** |" in text
    assert [v.row.id for v in verdicts if not v.met] == ["r"]


def test_ci_prints_the_list_under_its_heading():
    """.ci/run ends with the figures stage, whatever the tests did."""
    text = (figures.ROOT / ".ci" / "run").read_text()
    tail = text[text.index("make test"):]
    assert "resize_tspc figures" in tail or "make figures" in tail


def _releasable(tmp_path, value, later=5, not_built=False):
    """A scratch git project: row r (0.1.0) holds `value`, row z (0.2.0) `later`, limits <= 1;
    with not_built, a row n of a cell n listed as not built."""
    rows = _row("<=", 1) + _row("<=", 1, "later").replace('id = "r"', 'id = "z"').replace('release = "0.1.0"', 'release = "0.2.0"')
    if not_built:
        rows = _NOT_BUILT + rows + _row("<=", 1).replace('id = "r"', 'id = "n"').replace('cell = "c"', 'cell = "n"')
    root = _project(tmp_path, rows, {"x": value, "later": later})
    (root / "cells" / "c" / "spec.toml").write_text('name = "c"\nkind = "comb"\ndescription = "a cell"\n')
    (root / "lib").mkdir()
    (root / "lib" / "c_typ.lib").write_text("library (c_typ) {}\n")
    (root / ".gitignore").write_text("build/\n")
    commit_all(root)
    return root


def test_release_refused_while_a_row_is_not_met(tmp_path, monkeypatch):
    root = _releasable(tmp_path, 2, later=1)
    with pytest.raises(figures.FiguresError, match=r"release 0.1.0 refused: 1 of 2 rows not met \(1 outside the limit; r\)"):
        figures.release("0.1.0", root)
    assert not (root / "CHANGELOG.md").exists()


def _git_identity(monkeypatch):
    for k, v in {"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                 "GIT_COMMITTER_EMAIL": "t@t"}.items():
        monkeypatch.setenv(k, v)


def test_an_unmet_row_of_a_later_release_refuses_an_earlier_one(tmp_path, monkeypatch):
    """One list: the 0.1.0 row is met, the 0.2.0 row is not, and 0.1.0 is refused."""
    _git_identity(monkeypatch)
    root = _releasable(tmp_path, 1)
    verdicts = {v.row.id: v for v in figures.evaluate(root)}
    assert verdicts["r"].met and verdicts["r"].row.release == "0.1.0"
    assert not verdicts["z"].met and verdicts["z"].row.release == "0.2.0"
    with pytest.raises(figures.FiguresError, match=r"release 0.1.0 refused: 1 of 2 rows not met \(1 outside the limit; z\)"):
        figures.release("0.1.0", root)
    assert not (root / "CHANGELOG.md").exists()
    tags = subprocess.run(["git", "tag"], cwd=root, capture_output=True, text=True).stdout.split()
    assert tags == []


def test_a_release_is_cut_when_every_row_is_met(tmp_path, monkeypatch):
    _git_identity(monkeypatch)
    root = _releasable(tmp_path, 1, later=1)          # both at their limits: met
    assert figures.release("0.1.0", root) == "v0.1.0"
    log = (root / "CHANGELOG.md").read_text()
    assert "## 0.1.0" in log and "`c` (comb): a cell" in log and "`c_typ`" in log and "| r | f | <= 1 u | 1 |" in log
    assert "| z | f | <= 1 u | 1 |" in log             # the whole list, later releases' rows too
    tags = subprocess.run(["git", "tag"], cwd=root, capture_output=True, text=True).stdout.split()
    assert tags == ["v0.1.0"]
    with pytest.raises(figures.FiguresError, match="tag v0.1.0 exists"):
        figures.release("0.1.0", root)
    with pytest.raises(figures.FiguresError, match="spec/targets.toml has no row for it"):
        figures.release("0.3.0", root)


def test_a_release_after_a_daily_run_commits_the_reports_it_rewrote(tmp_path, monkeypatch):
    """The daily run rewrote a report and a view: the release commits them with its tag; a
    changed source refuses it in one line naming the file."""
    _git_identity(monkeypatch)
    root = _releasable(tmp_path, 1, later=1)
    (root / "reports").mkdir()
    (root / "reports" / "new_plot.png").write_bytes(b"png")
    (root / "lib" / "c_typ.lib").write_text("library (c_typ) { /* regenerated */ }\n")
    (root / "cells" / "c" / "spec.toml").write_text('name = "c"\nkind = "comb"\ndescription = "a changed cell"\n')
    with pytest.raises(figures.FiguresError, match=r"^release 0.1.0 refused: uncommitted changes to sources, "
                                                   r"commit or undo them first: cells/c/spec.toml$"):
        figures.release("0.1.0", root)
    git(root, "checkout", "cells/c/spec.toml")
    assert figures.release("0.1.0", root) == "v0.1.0"
    status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True).stdout
    assert status == ""
    shown = subprocess.run(["git", "diff-tree", "--no-commit-id", "--name-only", "-r", "v0.1.0^{commit}"], cwd=root,
                           capture_output=True, text=True).stdout.split()
    assert sorted(shown) == ["CHANGELOG.md", "lib/c_typ.lib", "reports/figures.md", "reports/new_plot.png"]


def test_a_release_is_refused_while_a_cell_is_not_built(tmp_path, monkeypatch):
    _git_identity(monkeypatch)
    root = _releasable(tmp_path, 1, later=1, not_built=True)
    with pytest.raises(figures.FiguresError, match=r"release 0.1.0 refused: 1 of 3 rows not met \(1 not built; n\)"):
        figures.release("0.1.0", root)


def test_release_command_refuses_with_one_line(scratch_project):
    """The project as cloned, before any run: every row is missing, so no release."""
    proc = run_cli("release", "--version", "0.1.0", cwd=scratch_project)
    assert proc.returncode == 2
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and "release 0.1.0 refused" in lines[0] and "rows not met" in lines[0], proc.stderr
    assert "not built" in lines[0], proc.stderr         # the specification's cells not built yet hold it too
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
