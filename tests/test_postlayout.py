"""Post-layout: extraction keeps every pin and node, the extracted TSPC cells match their
Verilog models at the typical and the slow corner, and every cell with no clock holds its
function (and its rails apart) in every input state."""
import json

import pytest

from conftest import run_cli

from resize_tspc.common import corners, library, netlist, paths
from resize_tspc.reports import figures
from resize_tspc.signoff import pex
from resize_tspc.sim import function


def test_every_cell_extracted_with_its_pins(extracted):
    for name in library.cell_names():
        cell = library.schematic(name)
        if not cell.devices:
            continue
        result = pex.check_netlist(name, paths.PEX_DIR / f"{name}.pex.spice", cell.pins)
        assert result.devices == len(netlist.folded(cell).devices), name   # wide devices are fingers
    assert library.REFERENCE in extracted


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("bench", sorted(function.benches()))
def test_extracted_cell_matches_verilog(simulated, bench, corner):
    result = simulated[f"{bench}_{corner}"]
    assert result["cycles"] >= 16
    assert result["mismatched_cycles"] == [], result


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cells_with_no_clock_in_every_input_state(simulated, corner):
    rows = {r.id: r for r in figures.load_rows(figures.ROOT / figures.SPEC)}
    dc_cells = [n for n in library.cell_names() if not function.spec(n).clocked]
    assert len(dc_cells) == 11
    for name in dc_cells:
        inputs, outputs, _ = function.dc_states(name)
        result = simulated[f"dc_{name}_{corner}"]
        assert len(result["states"]) == 2 ** len(inputs), name
        assert result["mismatched_states"] == [], (name, result)
        if not outputs:               # fill and tap: the current between the rails, against its row
            row = rows[f"dc-rails-{name}-{corner}"]
            assert result["supply_na_max"] <= row.limit, (name, result)


def test_pushout_setup_hold_is_stricter_than_pass_fail(extracted, tmp_path):
    """The clk-to-output push-out criterion (+10%) asks for D earlier and longer than
    bare capture does, and its reference delay is the delay bench's own figure."""
    from resize_tspc.common import library, procs
    from resize_tspc.sim import measure
    netlist_path = paths.PEX_DIR / "rtspc_dff9n_1.pex.spice"
    with procs.process_pool(library.sim_jobs()) as pool:          # two independent bisections
        passfail = pool.submit(measure.setup_hold_ps, "rtspc_dff9n_1", netlist_path, "tt", tmp_path / "pf")
        pushout = pool.submit(measure.setup_hold_pushout_ps, "rtspc_dff9n_1", netlist_path, "tt", tmp_path / "po")
        passfail, pushout = passfail.result(), pushout.result()
    assert pushout["setup"] > passfail["setup"]
    assert pushout["hold"] > passfail["hold"]
    w = measure.simulate("rtspc_dff9n_1", netlist_path, "tt", "data", corners.get("tt").delay_mhz, tmp_path / "d")
    d = measure.delays(w)
    # QN: D rising gives a falling output
    assert abs(pushout["reference_delay_rise"] - d["fall"]) < 0.05 * d["fall"]
    assert abs(pushout["reference_delay_fall"] - d["rise"]) < 0.05 * d["rise"]


def test_metrics_of_every_cell_and_the_reference(measured):
    from resize_tspc.sim import measure
    for cell in measure.measured_cells():
        for corner in ("tt", "ss"):
            r = measured[f"{cell}_{corner}"]
            first = r["delays"][measure.HEADLINE_DELAY]
            assert r["tcq_worst_ps"] == pytest.approx(max(first["rise"], first["fall"]), abs=0.01), (cell, corner)
            assert r["energy_fj"] > 0 and r["clk_cap_ff"] > 0, (cell, corner)
            assert r["area_um2"] == measured[f"{cell}_tt"]["area_um2"] > 0
        assert r["area_um2"] == pytest.approx(library.cell_area(cell) if cell != library.REFERENCE else 52.6176, abs=1e-3)
    # the lowest holding clock at ss: the kit's static flip-flop holds at the bench's floor,
    # every dynamic TSPC cell loses its state above it
    hold = {cell: measured[f"{cell}_ss"]["min_hold_mhz"] for cell in measure.measured_cells()}
    assert hold.pop(library.REFERENCE) == measure.HOLD_FLOOR_MHZ
    assert all(measure.HOLD_FLOOR_MHZ < mhz < 1e3 for mhz in hold.values()), hold


def test_measure_of_one_cell_keeps_the_others(measured):
    """`measure --cell` measures that cell alone, gives its figures again, and keeps the other
    cells' results of the last run (as a designer who added a cell measures it)."""
    import math
    corner = corners.ci("metrics")[0]
    proc = run_cli("measure", "--corner", corner, "--no-setup-hold", "--cell", "rtspc_dff9_1")
    assert proc.returncode == 0, proc.stderr[-2000:]
    assert proc.stdout.count("[measure] ") == 1, proc.stdout
    again = json.loads((paths.BUILD / "sim" / "measure.json").read_text())
    assert again.keys() == measured.keys()
    others = [k for k in measured if k != f"rtspc_dff9_1_{corner}"]     # as text: NaN equals NaN there
    assert json.dumps({k: again[k] for k in others}, sort_keys=True) == \
        json.dumps({k: measured[k] for k in others}, sort_keys=True)

    def numbers(entry, at=""):          # every figure of an entry, by its place (run times left out)
        if isinstance(entry, dict):
            return {k: v for key, sub in entry.items() if "seconds" not in key
                    for k, v in numbers(sub, f"{at}/{key}").items()}
        return {at: entry}
    old, new = numbers(measured[f"rtspc_dff9_1_{corner}"]), numbers(again[f"rtspc_dff9_1_{corner}"])
    assert old.keys() == new.keys()
    for key, value in old.items():     # Magic's netlist comes in another order each run: its last digits
        if isinstance(value, float) and not math.isnan(value):
            assert math.isclose(new[key], value, rel_tol=1e-6), key
        else:
            assert new[key] == value or (isinstance(value, float) and math.isnan(new[key])), key


def test_the_report_of_the_post_layout_run(simulated, measured):
    """The stage a daily run ends its post-layout part with: function, DC and metric tables from
    this run's results, its run times in build/times/ (not in the committed report)."""
    from conftest import run_cli
    from resize_tspc.common import files
    proc = run_cli("postlayout")
    assert proc.returncode == 0, proc.stderr[-2000:]
    text = (files.reports_dir() / "postlayout.md").read_text()
    assert "| cbit_ripple4 | tt |" in text and "| rtspc_nand2_1 | tt |" in text      # a bench, a DC state table
    assert "seconds" not in text and "| time (s) |" not in text
    times = (files.times_dir() / "postlayout.md").read_text()
    assert "DC benches" in times and "| rtspc_nand2_1 | tt |" in times
