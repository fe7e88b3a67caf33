"""The benches load one section of the kit's cornerMOSlv.lib written out (spice.models) instead of
`.lib cornerMOSlv.lib <section>`: the same bytes of output, and a kit file it cannot write out
is an error, never a bench without models."""
import re

import pytest

from resize_tspc.common import corners, tech
from resize_tspc.sim import spice

# an inverter of the kit's devices driving 2 fF, its input a pulse: every device model in use
INVERTER = """* inverter
{models}
.temp 125
VDD vdd 0 1.08
VIN in 0 PULSE(0 1.08 50p 30p 30p 300p 700p)
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN out in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMP2 out2 out vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN2 out2 out 0 0 sg13_lv_nmos w=0.3u l=0.13u
CL out2 0 2f
.control
{control}
.endc
.end
"""


def _outputs(tmp_path, tag: str, models: str, control: str) -> dict[str, bytes]:
    run_dir = tmp_path / tag
    spice.run(INVERTER.format(models=models, control=control), run_dir, "inv")
    return {p.name: p.read_bytes() for p in sorted(run_dir.glob("w*.txt"))}


@pytest.mark.parametrize("section, control", [
    ("mos_tt", "tran 1p 1.5n\nwrdata w0.txt v(out) v(out2) i(VDD)"),
    # Monte Carlo as the bench does it: per seed, mc_source re-reads the deck and draws anew
    ("mos_ss_mismatch", "setseed 7\nmc_source\ntran 1p 1.5n\nwrdata w7.txt v(out) v(out2) i(VDD)\ndestroy all\n"
                        "setseed 11\nmc_source\ntran 1p 1.5n\nwrdata w11.txt v(out) v(out2) i(VDD)"),
])
def test_written_out_section_gives_the_same_bytes_as_the_kit_lib(tmp_path, section, control):
    kit_lib = tech.kit_path(*corners.MODEL_LIB)
    by_lib = _outputs(tmp_path, "lib", f".lib {kit_lib} {section}", control)
    written = spice.models(section)
    assert written.split("\n")[-1].startswith(".include ") and section in written
    by_include = _outputs(tmp_path, "include", written, control)
    assert by_lib and by_lib.keys() == by_include.keys()
    assert by_lib == by_include
    if "mismatch" in section:            # the draws happened: two seeds, two other waves
        assert by_lib["w7.txt"] != by_lib["w11.txt"]


def test_written_out_file_holds_no_include_and_is_named_by_its_text(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "MODELS_DIR", tmp_path)
    path = re.search(r"^\.include (\S+)$", spice.models("mos_tt"), re.M).group(1)
    text = open(path).read()
    assert not re.search(r"^\s*\.(include|lib)\b", text, re.M | re.I)
    assert "subckt sg13_lv_nmos" in text.lower() and "subckt sg13_lv_pmos" in text.lower()
    assert spice.models("mos_tt") == spice.models("mos_tt") and len(list(tmp_path.iterdir())) == 1
    assert spice.models("mos_ss") != spice.models("mos_tt")


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit folder whose corner library the test writes; the written-out sections go to tmp."""
    models = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setattr(spice, "MODELS_DIR", tmp_path / "out")
    spice._section_text.cache_clear()
    yield models
    spice._section_text.cache_clear()


@pytest.mark.parametrize("lib, message", [
    (".LIB mos_tt\n.include nosuch.lib\n.ENDL mos_tt\n", "includes nosuch.lib, which is not in"),
    (".LIB mos_tt\n.lib other.lib sec\n.ENDL mos_tt\n", "holds '.lib other.lib sec'"),
    (".LIB mos_ff\n.param a = 1\n.ENDL mos_ff\n", "no section 'mos_tt'"),
    (".LIB mos_tt\n.param a = 1\n", "no section 'mos_tt'"),          # cut before its .ENDL
])
def test_a_corner_library_it_cannot_write_out_is_an_error(fake_kit, lib, message):
    (fake_kit / "cornerMOSlv.lib").write_text(lib)
    with pytest.raises(tech.KitError, match=re.escape(message)):
        spice.models("mos_tt")


def test_includes_are_written_out_in_place_and_in_order(fake_kit):
    (fake_kit / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.param a = 1\n.include one.lib\n.param d = 4\n"
                                              ".ENDL mos_tt\n")
    (fake_kit / "one.lib").write_text(".param b = 2\n.include two.lib\n")
    (fake_kit / "two.lib").write_text(".param c = 3")
    path = re.search(r"^\.include (\S+)$", spice.models("mos_tt"), re.M).group(1)
    params = re.findall(r"^\.param (\w)", open(path).read(), re.M)
    assert params == ["a", "b", "c", "d"]
