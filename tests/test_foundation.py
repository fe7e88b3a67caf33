"""The foundation flow on every cell: drawn from source, kit DRC and LVS clean, no kit copy."""
import json

import klayout.db as db

from resize_tspc.common import library, paths, tech

CELLS = library.cell_names()


def test_flow_passes(built):
    assert built.returncode == 0, built.stderr[-3000:]


def test_every_cell_drawn_on_the_row(built):
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(paths.GDS_DIR / f"{name}.gds"))
        boundary = layout.top_cell().dbbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
        assert boundary.bottom == 0 and abs(boundary.top - tech.ROW.height) < 1e-9, name
        sites = boundary.width() / tech.ROW.site_width
        assert abs(sites - round(sites)) < 1e-6, (name, boundary.width())


def test_every_cell_drawn_by_the_attempt_its_spec_names(built):
    """A spec's attempt is a record of what draws the cell: when another attempt drew it (the
    named one no longer does), the spec is out of date and the draw searched again."""
    from resize_tspc.layout import draw
    methods = {n: c["generator"] for n, c in json.loads((paths.GDS_DIR / "draw.json").read_text())["cells"].items()}
    for name in CELLS:
        known = draw.spec_attempt(name, paths.CELLS_DIR)
        if methods[name] == "generator":
            assert known is None, name
            continue
        assert known is not None, f"{name}: drawn by {methods[name]}, its spec names no attempt"
        metal2, placer, seed = known
        assert methods[name] == f"lclayout/{placer}/seed{seed}" + ("/metal2" if metal2 else ""), name


def test_kit_drc_zero_everywhere(built):
    drc = json.loads((paths.BUILD / "drc" / "results.json").read_text())
    assert drc["errors"] == 0, drc["by_rule"]
    labels = drc["by_structure"]
    for name in CELLS:   # every cell was really in the checked layout, alone, between taps, in the array
        assert f"{name} alone" in labels and f"{name} between taps" in labels and f"{name} in abutment array" in labels
    assert drc["array_errors_by_cell"] == {name: 0 for name in CELLS}


def test_kit_lvs_every_cell(built):
    lvs = json.loads((paths.BUILD / "lvs" / "results.json").read_text())
    assert sorted(lvs) == CELLS
    assert {n: r["status"] for n, r in lvs.items()} == {n: "PASS" for n in CELLS}


def test_no_cell_equals_a_kit_cell(built):
    assert json.loads((paths.BUILD / "xor" / "results.json").read_text())["equal_pairs"] == []


def test_pins_on_the_routing_grid(built):
    """Every signal pin's label sits on a vertical track x = site/2 + k*site and a
    horizontal track, inside its Metal1 pin shape with room for a Via1 pad."""
    a = tech.rule("V1_a") / 2 + tech.rule("V1_c")
    b = tech.rule("V1_a") / 2 + tech.rule("V1_c1")
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(paths.GDS_DIR / f"{name}.gds"))
        top = layout.top_cell()
        pins = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["Metal1.pin"])))
        texts = {s.text.string: s.text for s in top.shapes(layout.layer(*tech.LAYERS["Metal1.text"])).each()
                 if s.is_text()}
        assert {"VDD", "VSS"} <= set(texts), name
        for pin in library.schematic(name).signal_pins:
            assert pin in texts, (name, pin)
            x, y = texts[pin].x * layout.dbu, texts[pin].y * layout.dbu
            track = (x - tech.ROW.site_width / 2) / tech.ROW.site_width
            assert abs(track - round(track)) < 1e-6, (name, pin, x)
            row_track = y / tech.ROW.track_pitch
            assert abs(row_track - round(row_track)) < 1e-6, (name, pin, y)
            pads = [db.DBox(x - a, y - b, x + a, y + b), db.DBox(x - b, y - a, x + b, y + a)]
            assert any((db.Region(p.to_itype(layout.dbu)) - pins).is_empty() for p in pads), (name, pin)


def test_an_array_error_is_charged_to_the_cell_of_its_row(tmp_path):
    """The abutment array is one structure per row (cell A beside every B): a DRC marker counts
    against the cell of the row it lies in, and one outside every structure is 'outside'."""
    from resize_tspc.layout import arrays
    from resize_tspc.signoff import checks
    rows = [arrays.Structure(f"{a} {arrays.ARRAY_ROW}", db.DBox(0, y, 20, y + 5)) for a, y in (("a", 0), ("b", 5))]
    items = "".join(f"<item><category>'{rule}'</category><cell>TOP</cell><values><value>edge-pair: ({x},{y};{x},{y + 0.1})"
                    f"|({x + 0.1},{y};{x + 0.1},{y + 0.1})</value></values></item>"
                    for rule, x, y in (("M1.b", 2, 7), ("M1.b", 3, 8), ("Gat.d", 2, 1), ("M1.b", 50, 50)))
    report = tmp_path / "r.lyrdb"
    report.write_text(f"<report-database><top-cell>TOP</top-cell><items>{items}</items></report-database>")
    charged = arrays.charge_errors(checks.read_lyrdb(report, "TOP"), rows, "TOP")
    assert charged == {"a in abutment array": {"Gat.d": 1}, "b in abutment array": {"M1.b": 2}, "outside": {"M1.b": 1}}
