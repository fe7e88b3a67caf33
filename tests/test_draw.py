"""The draw stage is deterministic (the same sources give the same bytes), and its
fixes of lclayout's output do what they say."""
import shutil
import tempfile
import time
from pathlib import Path

import klayout.db as db
import pytest

from resize_tspc.common import paths, tech
from resize_tspc.layout import draw

SAMPLE = ["rtspc_dff9n_1", "rtspc_nand2_1", "rtspc_tap"]   # lclayout, lclayout, generator


def test_same_bytes_twice(tmp_path):
    for run in ("a", "b"):
        draw.draw_library(SAMPLE, paths.CELLS_DIR, tmp_path / run, log=lambda *_: None, jobs=3)
    for name in SAMPLE + ["rtspc"]:
        first = (tmp_path / "a" / f"{name}.gds").read_bytes()
        assert first == (tmp_path / "b" / f"{name}.gds").read_bytes(), name


# --- the fixes that make lclayout's narrowest placement (smt) kit-clean ------------------

def _um(v):
    return draw.um(v)


def test_width_step_moves_off_the_narrow_gate():
    """Two devices share a diffusion; the wider one's Activ steps 0.055 um beside the narrower
    gate (as lclayout's smt placement of rtspc_dff9n_1 drew it, kit DRC Gat.d). After the fix
    no Activ is within Gat.d of GatPoly except the channels' own source/drain."""
    sh = draw.Shapes()
    sh.box("GatPoly", 0.475, 3.0, 0.605, 4.3)              # narrow gate: channel y 3.79-4.3
    sh.box("Activ", 0.12, 3.79, 1.5, 4.3)
    sh.box("Activ", 0.66, 3.39, 1.5, 3.79)                 # wider neighbour, step at x 0.66
    d = _um(tech.rule("Gat_d"))
    poly = sh.get("GatPoly").merged()

    def too_close():     # Activ near the gate, beside the channel's own y-span excepted
        return (sh.get("Activ").merged() - poly) & (poly.sized(d) - poly) - \
            db.Region(db.Box(_um(0.475) - d, _um(3.79), _um(0.605) + d, _um(4.3)))
    assert not too_close().is_empty()
    draw.step_activ_off_gates(sh)
    assert too_close().is_empty()
    # the channel and the wide device's own diffusion are kept
    assert (sh.get("Activ") & db.Region(db.Box(_um(0.475), _um(3.79), _um(0.605), _um(4.3)))).area() == \
        _um(0.13) * _um(0.51)
    assert not (sh.get("Activ") & db.Region(db.Box(_um(0.7), _um(3.39), _um(1.5), _um(3.79)))).is_empty()


def test_metal2_on_a_rail_track_is_rejected():
    """Rows abut flipped about their rails: Metal2 on a rail track meets the next row's (M2.b)."""
    sh = draw.Shapes()
    sh.box("Metal2", 1.2, -0.15, 3.66, 0.15)
    with pytest.raises(draw.PinOffGrid, match="Metal2 within Mn.b/2 of the cell boundary"):
        draw.screen_spacing(sh, 3.78)
    sh = draw.Shapes()
    sh.box("Metal2", 1.2, 0.9, 3.66, 1.2)
    draw.screen_spacing(sh, 3.78)


def test_spec_naming_an_unknown_placer_is_an_error(tmp_path):
    (tmp_path / "rtspc_x").mkdir()
    inv = (paths.CELLS_DIR / "rtspc_inv_1" / "spec.toml").read_text().replace('"rtspc_inv_1"', '"rtspc_x"')
    (tmp_path / "rtspc_x" / "spec.toml").write_text(inv.replace("[layout]\n", '[layout]\nplacer = "annealing"\n'))
    with pytest.raises(draw.DrawError, match="rtspc_x: spec.toml names placer 'annealing'"):
        draw.first_placer("rtspc_x", tmp_path)
    assert draw.first_placer("rtspc_dff9n_1", paths.CELLS_DIR) == "smt"



def test_same_bytes_alone_or_beside_other_cells(tmp_path, monkeypatch):
    """rtspc_dff9_1 drawn alone (`cells --cell`) and within the library, whatever the caller's
    environment: before lclayout ran in a fixed environment with relative paths, the two gave
    two different layouts on this machine, and the committed LEF depended on which ran last."""
    draw.draw_library(["rtspc_dff9_1"], paths.CELLS_DIR, tmp_path / "a", log=lambda *_: None)
    monkeypatch.setenv("RTSPC_PADDING", "x" * 5000)
    draw.draw_library(["rtspc_dff9_1", "rtspc_cbit_1", "rtspc_inv_1"], paths.CELLS_DIR, tmp_path / "b",
                      log=lambda *_: None, jobs=3)
    assert (tmp_path / "a" / "rtspc_dff9_1.gds").read_bytes() == (tmp_path / "b" / "rtspc_dff9_1.gds").read_bytes()


def test_same_layout_from_a_clone_at_another_path(built, tmp_path, monkeypatch):
    """lclayout's layout followed the length of its venv's path: a clone with a 28-character
    venv path drew another rtspc_cbit_1 than the 25-character one the library was drawn from,
    and failed the LEF and Liberty tests. Reached from a 28-character path, the venv must give the library's bytes."""
    other = Path(tempfile.mkdtemp(prefix="", dir="/tmp"))   # the root temp folder, 8 random letters, venvs/lclayout: 28 characters
    try:
        (other / "venvs").mkdir()
        (other / "venvs" / "lclayout").symlink_to(draw.lclayout_venv())
        monkeypatch.setattr(draw, "lclayout_venv", lambda: other / "venvs" / "lclayout")
        assert len(str(draw.lclayout_venv())) == 28
        draw.draw_library(["rtspc_cbit_1"], paths.CELLS_DIR, tmp_path, log=lambda *_: None)
    finally:
        draw.lclayout_link().unlink(missing_ok=True)      # this path's own link: leave nothing behind
        shutil.rmtree(other)
    assert (tmp_path / "rtspc_cbit_1.gds").read_bytes() == (paths.GDS_DIR / "rtspc_cbit_1.gds").read_bytes()


# --- lclayout is bounded by counts; the time guard only catches a hang, and loudly ---------

HANGING_LCLAYOUT = Path(__file__).parent / "cases" / "lclayout_hang" / "lclayout_sleeps.sh"


def _alive(pid):
    """True while the process runs (a zombie waiting for its reaper counts as ended)."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return False
    return stat.rsplit(")", 1)[1].split()[0] != "Z"


def test_a_hung_lclayout_fails_the_draw_with_no_further_attempt(tmp_path, monkeypatch):
    """Past the hang guard the draw stops with one error naming the cell and the attempt, and
    the next attempt is not tried: on a slow machine a time limit must never pick the layout.
    The hung process is killed with its children."""
    calls = tmp_path / "calls.txt"
    monkeypatch.setattr(draw, "lclayout_command", lambda: ["/bin/sh", str(HANGING_LCLAYOUT), str(calls)])
    monkeypatch.setattr(draw, "LCLAYOUT_HANG_GUARD", 2)
    start = time.monotonic()
    with pytest.raises(draw.DrawError, match=r"^rtspc_inv_1: lclayout attempt hierarchical/seed0 hung "
                                             r"past the 2 s hang guard .*no further attempt was tried"):
        draw.draw_library(["rtspc_inv_1"], paths.CELLS_DIR, tmp_path / "gds", log=lambda *_: None)
    assert time.monotonic() - start < 20
    attempts = calls.read_text().splitlines()
    assert len(attempts) == 1, attempts
    sleep_pid, args = attempts[0].split(" ", 1)
    # the attempt's bounds are counts, given explicitly
    assert f"--route-max-iter {draw.ROUTE_MAX_ITER} --place-max-candidates {draw.PLACE_MAX_CANDIDATES}" in args
    deadline = time.monotonic() + 5
    while _alive(int(sleep_pid)) and time.monotonic() < deadline:
        time.sleep(0.05)
    assert not _alive(int(sleep_pid)), "the hung attempt's child still runs"
    assert not list((tmp_path / "gds").glob("*.gds"))


# --- the spec's attempt: tried first, once; the search goes on when it stops drawing the cell ------

FAILING_LCLAYOUT = Path(__file__).parent / "cases" / "lclayout_fails" / "lclayout_fails.sh"


def test_spec_attempt_first_then_the_search_in_order(tmp_path, monkeypatch):
    calls = tmp_path / "calls.txt"
    monkeypatch.setattr(draw, "lclayout_command", lambda: ["/bin/sh", str(FAILING_LCLAYOUT), str(calls)])
    with pytest.raises(draw.DrawError, match="rtspc_div2s_1: lclayout failed"):
        draw.draw_library(["rtspc_div2s_1"], paths.CELLS_DIR, tmp_path / "gds", log=lambda *_: None)

    def attempt(line):               # (Metal2 allowed, placer, seed) of one call
        seed, args = line.split(" ", 1)
        return "lctech_m2" in args, args.split("--placer ")[1].split()[0], int(seed)
    tried = [attempt(l) for l in calls.read_text().splitlines()]
    assert draw.spec_attempt("rtspc_div2s_1", paths.CELLS_DIR) == (True, "hierarchical", 6)
    # the spec's attempt, then every Metal2 attempt of the usual order without it (metal2 = true)
    assert tried == [(True, "hierarchical", 6)] + [a for a in draw.ATTEMPTS if a[0] and a != (True, "hierarchical", 6)]


@pytest.mark.parametrize("named, message", [
    ("hierarchical/6", "names attempt 'hierarchical/6' (the form"),
    ("annealing/seed0", "names attempt 'annealing/seed0' (the form"),
    ("smt/seed1/metal3", "names attempt 'smt/seed1/metal3' (the form"),
    ("hierarchical/seed2", "names attempt 'hierarchical/seed2' without Metal2, and metal2 = true"),
])
def test_spec_naming_a_malformed_attempt_is_an_error(tmp_path, named, message):
    (tmp_path / "rtspc_x").mkdir()
    spec = (paths.CELLS_DIR / "rtspc_div2s_1" / "spec.toml").read_text().replace('"rtspc_div2s_1"', '"rtspc_x"')
    spec = spec.replace('attempt = "hierarchical/seed6/metal2"', f'attempt = "{named}"')
    (tmp_path / "rtspc_x" / "spec.toml").write_text(spec)
    with pytest.raises(draw.DrawError, match="rtspc_x: spec.toml " + message.replace("(", r"\(")):
        draw.spec_attempt("rtspc_x", tmp_path)
