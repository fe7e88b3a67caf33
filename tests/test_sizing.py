"""The sizing loop: the Elmore screen, its input checks, write-back, one loop run."""
import json
import shutil

import pytest

from conftest import run_cli
from resize_tspc.common import files, library, netlist, paths, provenance
from resize_tspc.sim import measure
from resize_tspc.sizing import elmore, loop as sizing


def _model(name, corner="tt"):
    cell = library.schematic(name)
    return cell, elmore.for_cell(cell, corner, measure.hookup(name))


@pytest.mark.parametrize("name", ["rtspc_dff9n_1", "rtspc_cbit_1"])
def test_screen_ranks_doubled_widths_above_the_minimum(name):
    # Measured with ngspice on the schematic (kit-recipes notes): the 9T latch with every width
    # doubled toggles faster (5.46 vs 4.23 GHz at tt); the model must order them the same way.
    cell, model = _model(name)
    now = [m.w for m in cell.devices]
    slow, fast = model.evaluate(now), model.evaluate([2 * w for w in now])
    assert slow.works and fast.works
    assert fast.fmax_hz > 1.1 * slow.fmax_hz
    screen = sizing.Screen(sizing.check_goal(sizing.Goal(name, k=2)), model, now)
    assert screen.cost(fast) < screen.cost(slow)


def test_model_covers_every_state_transition_of_the_toggle_loop():
    _, model = _model("rtspc_dff9n_1")
    pred = model.evaluate([0.3] * 9)
    names = [t.name for t in pred.transitions]
    # Fig. 2 of the second reference: both clock edges with the output low and with it high
    assert sorted(names) == sorted(["CLK rise, QN=0", "CLK fall, QN=1", "CLK rise, QN=1", "CLK fall, QN=0"])
    assert all(t.settle_s > 0 for t in pred.transitions)


def test_model_ranks_a_wider_precharge_device_faster():
    # Measured after extraction (run fastest_tt_k6, candidates c01 and c05): the same latch with the
    # precharge device MP3 at 1.10 instead of 0.50 um toggles at 6046 instead of 5006 MHz at tt.
    # Plain Elmore ranked them the other way (a wider MP3 loads Y); the 90% precharge level
    # of resize_tspc.sizing.elmore must see it.
    _, model = _model("rtspc_dff9n_1")
    narrow = model.evaluate([0.95, 0.95, 1.10, 0.50, 1.85, 1.85, 1.80, 0.90, 0.90])
    wide = model.evaluate([0.95, 0.95, 1.10, 1.10, 1.85, 1.85, 1.80, 0.90, 0.90])
    assert wide.fmax_hz > 1.05 * narrow.fmax_hz


def test_model_sees_a_cell_that_cannot_toggle():
    cell, _ = _model("rtspc_dff9n_1")
    broken = netlist.Cell(cell.name, cell.pins, [m for m in cell.devices if m.name != "MN3"])  # no evaluate foot
    model = elmore.for_cell(broken, "tt", measure.hookup("rtspc_dff9n_1"))
    pred = model.evaluate([m.w for m in broken.devices])
    assert not pred.works and pred.fmax_hz == 0


def test_screen_is_quick_and_proposes_distinct_grid_widths():
    import time
    goal = sizing.check_goal(sizing.Goal("rtspc_dff9n_1", k=4))
    cell, model = _model("rtspc_dff9n_1")
    start = time.monotonic()
    picked = sizing.Screen(goal, model, [m.w for m in cell.devices]).run()
    assert time.monotonic() - start < 60
    assert len(picked) == 4
    grid = set(sizing.grid(goal))
    for s in picked:
        assert set(s.widths) <= grid
    costs = [s.cost for s in picked]
    assert costs == sorted(costs)


@pytest.mark.parametrize("args, words", [
    (["--cell", "rtspc_nope_1"], "unknown cell 'rtspc_nope_1'"),
    (["--cell", "rtspc_inv_1"], "not a TSPC cell"),
    (["--cell", "rtspc_dff9n_1", "--mode", "cheapest"], "--mode: invalid choice: 'cheapest'"),
    (["--cell", "rtspc_dff9n_1", "--max-width", "0.2"], "maximum width 0.2 um is below the minimum"),
    (["--cell", "rtspc_dff9n_1", "--min-width", "0.1"], "minimum width 0.1 um is below"),
    (["--cell", "rtspc_dff9n_1", "--max-width", "6"], "maximum width 6 um is above 4.8 um"),
    (["--cell", "rtspc_dff9n_1", "--mode", "smallest"], "needs --target-mhz"),
    ([], "size needs exactly one --cell"),
])
def test_bad_input_gives_one_error_line(args, words):
    before = sorted(p.name for p in (paths.BUILD / "sizing").glob("*")) if (paths.BUILD / "sizing").exists() else []
    proc = run_cli("size", *args)
    assert proc.returncode == 2, proc.stderr
    errors = [l for l in proc.stderr.splitlines() if l.strip()]
    assert len(errors) == 1 and words in errors[0], proc.stderr
    after = sorted(p.name for p in (paths.BUILD / "sizing").glob("*")) if (paths.BUILD / "sizing").exists() else []
    assert after == before        # nothing half-written


def test_write_back_keeps_comments_and_reads_back(tmp_path):
    src = paths.CELLS_DIR / "rtspc_dff9n_1" / "rtspc_dff9n_1.sp"
    path = tmp_path / src.name
    shutil.copyfile(src, path)
    widths = [0.35, 0.35, 0.4, 0.3, 0.8, 0.8, 1.0, 0.5, 0.5]
    sizing.write_widths("rtspc_dff9n_1", widths, path)
    assert [m.w for m in netlist.parse(path).devices] == widths
    old = [l for l in src.read_text().splitlines() if l.startswith("*")]
    assert [l for l in path.read_text().splitlines() if l.startswith("*")] == old
    assert not list(tmp_path.glob("*.tmp"))


def test_screen_leaves_out_confirmed_sizings():
    goal = sizing.check_goal(sizing.Goal("rtspc_dff9n_1", mode="smallest", corner="ss", target_mhz=2000, k=3))
    cell, model = _model("rtspc_dff9n_1", "ss")
    current = [m.w for m in cell.devices]
    first = sizing.Screen(goal, model, current).run()
    again = sizing.Screen(goal, model, current).run(exclude={first[0].widths})
    assert first[0].widths not in {s.widths for s in again}
    assert again[0].cost >= first[0].cost and len(again) == 3


def test_recalibration_is_the_median_of_confirmed_candidates():
    results = [{"ok": True, "fmax_mhz": {"ss": 1500.0}, "predicted_raw_mhz": 2500.0},
               {"ok": True, "fmax_mhz": {"ss": 1800.0}, "predicted_raw_mhz": 2400.0},
               {"ok": True, "fmax_mhz": {"ss": 1400.0}, "predicted_raw_mhz": 2000.0},
               {"ok": False, "failed": "draw: ...", "predicted_raw_mhz": 9000.0}]
    assert sizing.recalibrate(results, "ss") == pytest.approx(0.70)      # 0.60, 0.70, 0.75
    assert sizing.recalibrate(results[3:], "ss") is None                 # nothing confirmed


def test_rank_correlation():
    assert sizing.spearman([1, 2, 3, 4], [10, 20, 30, 40]) == pytest.approx(1.0)
    assert sizing.spearman([1, 2, 3, 4], [4, 3, 2, 1]) == pytest.approx(-1.0)
    assert sizing.spearman([1, 2], [1, 2]) is None


def test_one_loop_run_confirms_or_reports_every_candidate(extracted):
    """The loop as a user runs it by default: screen + K=4 candidates of the 9T latch, drawn,
    checked, extracted and simulated in build/sizing; the library's build/gds is not touched
    and nothing is written back. Its time and its top choice are rows of the figures list."""
    gds = paths.GDS_DIR / "rtspc_dff9n_1.gds"
    stamp = gds.stat().st_mtime_ns
    sp = (paths.CELLS_DIR / "rtspc_dff9n_1" / "rtspc_dff9n_1.sp").read_text()
    proc = run_cli("size", "--cell", "rtspc_dff9n_1", "--k", "4")
    print(proc.stdout[-3000:], proc.stderr[-2000:])
    assert proc.returncode == 0, proc.stderr[-2000:]
    assert gds.stat().st_mtime_ns == stamp
    assert (paths.CELLS_DIR / "rtspc_dff9n_1" / "rtspc_dff9n_1.sp").read_text() == sp
    result = json.loads((paths.BUILD / "sizing" / "rtspc_dff9n_1" / "fastest_tt_k4" / "result.json").read_text())
    assert len(result["candidates"]) == 4
    assert result["cpus"] == library.cores() and result["times_s"]["loop"] > 0
    for c in result["candidates"]:
        assert f"{c['label']} (screen rank {c['rank']})" in proc.stdout     # one progress line each
        if c["ok"]:
            assert c["drc_errors"] == 0 and c["lvs"] == "PASS" and c["fmax_mhz"]["tt"] > 200
        else:
            assert c["failed"] and c["label"] in (files.reports_dir() / "sizing.md").read_text()
    assert result["baseline"]["fmax_mhz"]["tt"] > 200
    assert result["reference"]["fmax_mhz"]["tt"] > 200


def _candidate(label, rank, ok=True, mhz=None, area=19.05, energy=10.0, clk=3.0):
    c = {"label": label, "rank": rank, "ok": ok, "sum_w": 4.0}
    if ok:
        c.update(fmax_mhz={"tt": mhz, "ss": mhz}, area_um2=area, energy_fj=energy, clk_cap_ff=clk)
    return c


def test_top_choice_is_judged_on_the_goal_s_own_figure():
    fastest = sizing.check_goal(sizing.Goal("rtspc_dff9n_1", k=3))
    three = [_candidate("c01", 1, ok=False), _candidate("c02", 2, mhz=4000), _candidate("c03", 3, mhz=5000)]
    top = sizing.top_choice(fastest, three)
    assert (top["label"], top["best"], top["failed_above"]) == ("c02", "c03", ["c01"])
    assert top["on"] == "fmax" and top["gap_pct"] == pytest.approx(20.0)

    smallest = sizing.check_goal(sizing.Goal("rtspc_dff9n_1", mode="smallest", corner="ss", target_mhz=2000, k=2))
    # the top choice misses the target while the other meets it: a miss, not a small gap
    top = sizing.top_choice(smallest, [_candidate("c01", 1, mhz=1990), _candidate("c02", 2, mhz=2500, area=21.77)])
    assert top["best"] == "c02" and top["gap_pct"] is None and top["on"] == "target"
    # both meet it: the gap is in area, whatever their clock rates
    top = sizing.top_choice(smallest, [_candidate("c01", 1, mhz=3000, area=21.77), _candidate("c02", 2, mhz=2100)])
    assert top["on"] == "area" and top["gap_pct"] == pytest.approx(14.3)
    # neither meets it: the faster one is the better
    top = sizing.top_choice(smallest, [_candidate("c01", 1, mhz=1800), _candidate("c02", 2, mhz=1500)])
    assert top["best"] == "c01" and top["gap_pct"] == 0.0
    assert sizing.top_choice(fastest, [_candidate("c01", 1, ok=False)]) is None


def _confirm_with_drc(tmp_path, monkeypatch, run_drc):
    """One candidate (the cell's own widths) through confirm, drawn as the library drew it
    (build/gds), with the DRC replaced by `run_drc`."""
    from types import SimpleNamespace
    from resize_tspc.layout import draw
    from resize_tspc.signoff import checks
    cell = "rtspc_dff9n_1"
    monkeypatch.setattr(draw, "ATTEMPTS", draw.ATTEMPTS)        # confirm narrows them for its process
    monkeypatch.setattr(draw, "FIRST_SEEDS", draw.FIRST_SEEDS)
    monkeypatch.setattr(draw, "draw_shapes", lambda name, cells_dir, **_: SimpleNamespace(width=1.0, method="library"))
    def save(drawn, work):
        path = work / f"{cell}.gds"
        shutil.copyfile(paths.GDS_DIR / f"{cell}.gds", path)
        return path
    monkeypatch.setattr(draw, "save_cell", save)
    monkeypatch.setattr(checks, "run_drc", run_drc)
    widths = [m.w for m in library.schematic(cell).devices]
    return sizing.confirm(("c0", cell, widths, str(tmp_path / "c0")))


def test_a_candidate_whose_check_cannot_run_stops_the_loop(built, tmp_path, monkeypatch):
    """A sign-off check that cannot run (here the kit DRC) judges no candidate: confirm raises
    and the loop stops, where it used to report the candidate as failed and go on."""
    from resize_tspc.signoff import checks
    def cannot_run(*args, **kwargs):
        raise checks.CheckError("rtspc_dff9n_1: kit DRC did not finish (exit 1): KLayout is not found")
    with pytest.raises(checks.CheckError, match="KLayout is not found"):
        _confirm_with_drc(tmp_path, monkeypatch, cannot_run)


def test_a_candidate_with_drc_errors_is_a_failed_candidate(built, tmp_path, monkeypatch):
    from resize_tspc.signoff import checks
    found = checks.DrcResult("rtspc_dff9n_1", tmp_path / "r.lyrdb",
                             [checks.DrcItem("M1.b", "rtspc_dff9n_1", ((0.0, 0.0),))])
    result = _confirm_with_drc(tmp_path, monkeypatch, lambda *a, **k: found)
    assert not result["ok"] and result["failed"].startswith("drc: StageError: kit DRC: 1 errors"), result


def test_figures_taken_from_the_measure_stage_are_the_loops_own(measured, tmp_path, monkeypatch):
    """The loop takes the unsized cell's and the reference's first-corner figures from the
    measure stage's same benches: simulated again by the loop's own benches, they are equal.
    A changed, unrecorded or missing measure.json, or a latch without a toggle bench, gives none."""
    cell, corner = "rtspc_dff9n_1", sizing.corners.where("sizing")[0]
    pex_netlist = paths.PEX_DIR / f"{cell}.pex.spice"
    known = sizing.measure_stage_figures(cell, corner)
    assert known is not None and known["fmax_mhz"] == measured[f"{cell}_{corner}"]["fmax_mhz"]
    own = sizing.measure_netlist(cell, pex_netlist, tmp_path / "own", names=[corner])
    taken = sizing.measure_netlist(cell, pex_netlist, tmp_path / "taken", names=[corner], known=known)
    assert taken.pop("from_measure_stage") == corner
    assert json.dumps(taken, sort_keys=True) == json.dumps(own, sort_keys=True)
    assert sizing.measure_stage_figures("rtspc_dff9_1", corner) is None        # data bench only

    build = tmp_path / "build"
    (build / "sim").mkdir(parents=True)
    source = paths.BUILD / "sim" / "measure.json"
    monkeypatch.setattr(sizing.paths, "BUILD", build)
    assert sizing.measure_stage_figures(cell, corner) is None                   # missing
    shutil.copy(source, build / "sim" / "measure.json")
    assert sizing.measure_stage_figures(cell, corner) is None                   # no record
    shutil.copy(provenance.sidecar(source), provenance.sidecar(build / "sim" / "measure.json"))
    assert sizing.measure_stage_figures(cell, corner) == known
    data = json.loads(source.read_text())
    data[f"{cell}_{corner}"]["fmax_mhz"] *= 2
    (build / "sim" / "measure.json").write_text(json.dumps(data))
    assert sizing.measure_stage_figures(cell, corner) is None                   # changed after it was made
