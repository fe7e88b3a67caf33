"""Library views: the LEF and the Liberty files are regenerated from source
and equal to the committed ones, agree with the layout and with simulation, and are
read by OpenROAD, OpenSTA and Yosys."""
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from resize_tspc.common import corners, library, paths, tech
from resize_tspc.sim import function
from resize_tspc.views import characterise as ch, lef, liberty, stages as views_stages, viewcheck


def tool_on_path(name: str, product: str) -> str:
    """The tool's path. A missing tool fails the test that needs it, never skips it: a
    skipped check passes unnoticed."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH: install {product} (the library-view tests need it)", pytrace=False)
    return path


@pytest.fixture(scope="session")
def lef_built(built, tmp_path_factory):
    """The LEF written from this run's layouts (into a scratch folder, not over lib/)."""
    out = tmp_path_factory.mktemp("lef") / lef.LEF_NAME
    return lef.write_lef(library.cell_names(), paths.GDS_DIR, paths.CELLS_DIR, out)


def test_lef_regenerates_to_the_committed_file(lef_built):
    committed = paths.LIB_DIR / lef.LEF_NAME
    assert lef_built.read_bytes() == committed.read_bytes(), \
        "lib/rtspc.lef is stale: run 'python -m resize_tspc lef' and commit it"


def test_every_lef_pin_shape_lies_on_its_net_in_the_layout(lef_built):
    text = lef_built.read_text()
    macros = viewcheck.parse_lef_pins(text)
    assert sorted(macros) == library.cell_names()
    for name, pins in macros.items():
        assert sorted(pins) == sorted(library.schematic(name).pins), name
    assert viewcheck.lef_pin_problems(text, paths.GDS_DIR) == []


def test_lef_names_site_classes_and_uses(lef_built):
    text = lef_built.read_text()
    assert f"SITE {tech.ROW.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.54 BY 5.04 ;" in text
    block = lambda cell: re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", text, re.S | re.M).group(1)
    assert "CLASS CORE SPACER ;" in block("rtspc_fill_1")
    assert "CLASS CORE WELLTAP ;" in block("rtspc_tap")
    assert re.search(r"PIN CLK\n\s+DIRECTION INPUT ;\n\s+USE CLOCK ;", block("rtspc_dff9_1"))
    assert re.search(r"PIN VDD\n\s+DIRECTION INOUT ;\n\s+USE POWER ;", block("rtspc_inv_1"))
    assert "LAYER Metal2 ;" in block("rtspc_div2s_1").split("  OBS")[1]   # its Metal2 is obstruction


def test_openroad_reads_kit_tech_lef_and_ours(lef_built, tmp_path):
    openroad = tool_on_path("openroad", "OpenROAD")
    tech_lef = tech.kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {tech_lef}\nread_lef {lef_built}\n"
                      "foreach lib [[ord::get_db] getLibs] { puts \"MASTERS [llength [$lib getMasters]]\" }\n")
    proc = subprocess.run([openroad, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log
    assert not re.search(r"\[(WARNING|ERROR)", log), log
    assert f"MASTERS {len(library.cell_names())}" in log, log


def test_lef_of_a_layout_without_a_pin_label_is_a_clear_error(built, tmp_path):
    ly = db.Layout()
    ly.read(str(paths.GDS_DIR / "rtspc_inv_1.gds"))
    top = ly.top_cell()
    texts = top.shapes(ly.layer(*tech.LAYERS["Metal1.text"]))
    for s in list(texts.each()):
        if s.text.string == "Y":
            texts.erase(s)
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir()
    ly.write(str(gds_dir / "rtspc_inv_1.gds"))
    out = tmp_path / "lib" / "rtspc.lef"
    with pytest.raises(lef.LefError, match="rtspc_inv_1: pin Y"):
        lef.write_lef(["rtspc_inv_1"], gds_dir, paths.CELLS_DIR, out)
    assert not out.exists() and list(out.parent.glob("*.tmp")) == []


# ---------------------------------------------------------------- Liberty -------------


from conftest import CASES

import liberty_fma_off

CORNERS = corners.names()
TYPICAL = corners.typical().name
TIMED = [n for n in library.cell_names()
         if ch.cell_spec(paths.CELLS_DIR, n).module.LIBERTY in ("combinational", "sequential") and not liberty.broken(n, TYPICAL)]


@pytest.fixture(scope="session")
def libraries_regenerated(extracted, tmp_path_factory):
    """The whole library characterised at the corners the table has CI do so (ci "liberty"),
    into a scratch folder."""
    out = tmp_path_factory.mktemp("lib")
    return views_stages.stage_liberty(corners.ci("liberty"), out_dir=out)


def test_whole_library_liberty_regenerates_to_the_committed_file(libraries_regenerated):
    assert libraries_regenerated, "the corner table has CI characterise the whole library nowhere"
    for regenerated in libraries_regenerated:
        committed = paths.LIB_DIR / regenerated.name
        diffs = viewcheck.liberty_differences(regenerated.read_text(), committed.read_text())
        assert diffs == [], (f"{committed.name} is stale: run 'python -m resize_tspc liberty' and commit it\n"
                             + "\n".join(diffs[:20]))


LIBERTY_FMA_OFF_CASE = CASES / "liberty_fma_off" / "rtspc_inv_1.lib"


def test_liberty_tolerance_is_needed_and_catches_real_changes(extracted, tmp_path):
    """rtspc_inv_1 characterised with libm's FMA/AVX code paths off (as on a CPU without
    them; the case file) has other bytes than the committed block, made on a CPU with FMA,
    yet no difference beyond the tolerance; a halved delay, a 3% slower table entry and a
    changed word are all differences. Both sides are files, so this holds on any CPU; the
    case is characterised again here, to show it is today's cell."""
    cell = "rtspc_inv_1"
    committed = viewcheck.cell_block((paths.LIB_DIR / f"{liberty.file_name(TYPICAL)}.lib").read_text(), cell)
    fma_off = LIBERTY_FMA_OFF_CASE.read_text()
    assert viewcheck.cell_block(fma_off, cell) == fma_off, f"{LIBERTY_FMA_OFF_CASE} is not one {cell} block"

    assert fma_off != committed, (f"{LIBERTY_FMA_OFF_CASE.name} has the committed bytes: "
                                  "it shows no machine difference (see its README)")
    beyond_tolerance = viewcheck.liberty_differences(fma_off, committed)
    assert beyond_tolerance == [], "\n".join(beyond_tolerance)

    again = liberty_fma_off.characterise(cell, tmp_path, paths.ROOT)
    stale = viewcheck.liberty_differences(again, fma_off)
    assert stale == [], f"{LIBERTY_FMA_OFF_CASE} is stale: remake it as its README says\n" + "\n".join(stale)

    # the planted change goes into the first cell_rise value itself, not the first equal text
    first = re.search(r'cell_rise \(\w+\) \{\n\s+values \( \\\n\s+"([0-9.]+)', committed)
    with_first_delay = lambda value: committed[:first.start(1)] + value + committed[first.end(1):]
    delay = float(first.group(1))
    for changed in (with_first_delay(f"{delay / 2:.5g}"), with_first_delay(f"{delay * 1.03:.5g}"),
                    committed.replace("timing_sense : negative_unate", "timing_sense : positive_unate", 1)):
        assert changed != committed
        assert viewcheck.liberty_differences(changed, committed), changed


@pytest.mark.parametrize("corner", corners.ci("liberty-subset"))
def test_other_corners_regenerate_for_a_subset(extracted, corner):
    """A combinational and a clocked cell re-characterised: their blocks equal the committed ones."""
    cells = ["rtspc_inv_1", "rtspc_cbit_1"]
    results = liberty.characterise(cells, corner, paths.CELLS_DIR, paths.PEX_DIR, paths.BUILD, library.sim_jobs())
    committed = (paths.LIB_DIR / f"{liberty.file_name(corner)}.lib").read_text()
    for cell in cells:
        spec = ch.cell_spec(paths.CELLS_DIR, cell)
        block = "\n".join(liberty.cell_text(spec, library.cell_area(cell), results[cell], corner)) + "\n"
        assert viewcheck.liberty_differences(block, viewcheck.cell_block(committed, cell)) == [], \
            f"{cell} at {corner} differs from the committed Liberty"


@pytest.mark.parametrize("cell", TIMED)
def test_one_arc_off_the_grid_within_ten_percent(extracted, cell, tmp_path):
    """ngspice at a slew and load between index points agrees with the table interpolation."""
    committed = (paths.LIB_DIR / f"{liberty.file_name(TYPICAL)}.lib").read_text()
    results = viewcheck.off_grid_arc(cell, committed, paths.CELLS_DIR, paths.PEX_DIR, tmp_path)
    assert len(results) == 4
    assert viewcheck.arc_disagreements(results) == []


def _every_lib():
    return [paths.LIB_DIR / f"{liberty.file_name(c)}.lib" for c in CORNERS]


@pytest.mark.parametrize("corner", CORNERS)
def test_openroad_sta_reads_liberty_with_lef_and_times_every_cell(lef_built, corner, tmp_path):
    openroad = tool_on_path("openroad", "OpenROAD")
    lib = paths.LIB_DIR / f"{liberty.file_name(corner)}.lib"
    tech_lef = tech.kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    script = tmp_path / "sta.tcl"
    script.write_text(f"""read_lef {tech_lef}
read_lef {paths.LIB_DIR / lef.LEF_NAME}
read_liberty {lib}
read_verilog {CASES / 'every_cell.v'}
link_design every_cell
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports {{a b}}]
set_output_delay 0.1 -clock clk [get_ports {{q qn cnt}}]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
foreach inst [get_cells *] {{ puts "CELL [get_property $inst ref_name]" }}
report_checks -path_delay min_max -group_path_count 20
report_power
""")
    proc = subprocess.run([openroad, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log[-3000:]
    assert not re.search(r"\[(WARNING|ERROR)|^Warning|^Error", log, re.M), log[-3000:]
    used = set(re.findall(r"^CELL (\S+)", log, re.M))
    assert used == set(library.cell_names()), set(library.cell_names()) - used
    assert "slack (MET)" in log, log[-3000:]
    for cell in ("rtspc_dff9_1", "rtspc_dff9n_1", "rtspc_nand2_1", "rtspc_buf_1"):
        assert f"({cell})" in log, f"{cell} on no reported path"


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_liberty_without_warnings(corner):
    yosys = tool_on_path("yosys", "Yosys")
    lib = paths.LIB_DIR / f"{liberty.file_name(corner)}.lib"
    proc = subprocess.run([yosys, "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    assert "warning" not in (proc.stdout + proc.stderr).lower(), proc.stdout[-3000:]
    assert f"Imported {len(library.cell_names())} cell types" in proc.stdout


@pytest.mark.parametrize("corner", CORNERS)
def test_dynamic_cells_state_their_clock_limits(corner):
    text = (paths.LIB_DIR / f"{liberty.file_name(corner)}.lib").read_text()
    assert "define (max_clock_period, pin, float);" in text
    for cell in TIMED:
        if ch.cell_spec(paths.CELLS_DIR, cell).kind == "comb" or liberty.broken(cell, corner):
            continue
        block = viewcheck.cell_block(text, cell)
        pin = re.search(r"pin \(CLK\) \{(.*?)\n    \}", block, re.S).group(1)
        lo = float(re.search(r"min_period : (\S+);", pin).group(1))
        hi = float(re.search(r"max_clock_period : (\S+);", pin).group(1))
        rated = function.spec(cell).rated
        period = 1e3 / rated[corner]                     # ns: the Liberty allows the rated clock
        holds = rated.get("holds_ns", 1e3)               # and a period it holds state for (1 us unless stated)
        assert 0 < lo <= period < holds <= hi, (cell, lo, period, holds, hi)
        assert "timing_type : min_pulse_width;" in pin
    for cell in TIMED:
        assert ("dont_use : true;" in viewcheck.cell_block(text, cell)) == bool(liberty.broken(cell, corner)), cell
