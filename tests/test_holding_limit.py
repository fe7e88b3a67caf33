"""The longest clock period a dynamic cell holds at (max_clock_period): ngspice giving up on a
very slow clock is "not shown to hold", any other simulator failure is still an error."""
import os

import pytest

from conftest import CASES
from resize_tspc.common import paths
from resize_tspc.sim import spice
from resize_tspc.views import characterise as ch


def test_ngspice_giving_up_is_told_apart(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES / 'ngspice_gives_up'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.TimestepTooSmall):
        spice.run("* deck\n.end\n", tmp_path, "gives_up")


def _holds_up_to(limit, error):
    def runs_right(spec, netlist, corner, run_dir, period, name):
        if period > limit:
            raise error("max_period_0: ngspice failed (exit 1)")
        return True
    return runs_right


def test_max_period_counts_a_given_up_run_as_not_holding(tmp_path, monkeypatch):
    spec = ch.cell_spec(paths.CELLS_DIR, "rtspc_cbit_1")
    monkeypatch.setattr(ch, "_runs_right", _holds_up_to(400e-6, spice.TimestepTooSmall))
    got = ch.max_period(spec, tmp_path / "n.spice", "tt", tmp_path)
    assert 0.96 * 400e3 <= got <= 400e3          # ns: the bisection's 4% step below the limit
    monkeypatch.setattr(ch, "_runs_right", _holds_up_to(400e-6, spice.SimError))
    with pytest.raises(spice.SimError):
        ch.max_period(spec, tmp_path / "n.spice", "tt", tmp_path)
