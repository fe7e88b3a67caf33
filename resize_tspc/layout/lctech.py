"""Write the lclayout technology file for the rtspc row from the kit's rules.

lclayout loads its technology as a Python module (``--tech FILE``). We render
that module from `resize_tspc.common.tech`: every length below is a kit rule read by
name (``rule('M1_b')``) or a row choice from ``ROW``, converted to database
units (1 nm). Router weights are lclayout tuning knobs, not process values,
and are named here.

lclayout writes its own private layer numbers (its ``layermap``); the draw
stage maps them onto kit layers afterwards, so this file never needs the
kit's GDS numbers.
"""
from __future__ import annotations

import math
from pathlib import Path

from resize_tspc.common.tech import DBU, GATE_LENGTH, ROW, rule

NM = 1e-9                     # lclayout takes its database unit in metres

# lclayout router tuning (costs, not geometry).
WEIGHT_POLY = 10              # poly wires are resistive: prefer Metal1
WEIGHT_METAL1 = 1
WEIGHT_METAL2 = 4             # keep Metal2 free for the block router
VIA_WEIGHT = 500
ORIENTATION_CHANGE_PENALTY = 1


def dbu(um: float) -> int:
    """Micrometres to integer database units."""
    return int(round(um / DBU))


def contact_pad() -> float:
    """Metal1 over a Cont with the M1.c1 end cap on every side.

    lclayout ends a wire only half its width past a node, so a Metal1 wire
    as narrow as the Cont (M1.a) would leave wire ends and corners without
    the M1.c1 end cap. We therefore route Metal1 at this width: every
    contact is enclosed on all sides, and since every contact sits on a
    Metal1 node of this width, the router's node spacing (M1.b plus the
    two half widths) also keeps contact pads of different nets M1.b apart
    (a narrower wire than the pad is what gave the M1.b errors).
    """
    return rule("Cnt_a") + 2 * rule("M1_c1")


def via1_enclosure() -> float:
    """Metal1 around a Via1 on every side: the V1.c1 end cap, or more so that
    a Via1 pad alone (a contact-to-Metal2 hop) still has the M1.d area."""
    g = rule("grid")
    need = (rule("M1_d") ** 0.5 - rule("V1_a")) / 2
    return max(rule("V1_c1"), math.ceil(need / g - 1e-9) * g)


def via1_pad() -> float:
    """Metal1 square drawn over a Via1."""
    return rule("V1_a") + 2 * via1_enclosure()


def transistor_offset() -> float:
    """Distance from the row edge to the transistor Activ.

    The tie band (ROW.band_height, centred on the edge) carries its implant:
    NMOS side: pSD over the p+ band (pSD.c1 past the Activ), then pSD.j to
    the NFET gate. PMOS side: our pSD stops pSD.d1 short of the n+ band and
    must still enclose the PFET gate by pSD.i. Both must also keep Act.b to
    the band and leave room for the GatPoly end cap (Gat.c + Gat.d).
    """
    half = ROW.band_height / 2
    return max(half + rule("pSD_c1") + rule("pSD_j"),
               half + rule("pSD_d1") + rule("pSD_i"),
               half + rule("Act_b"),
               half + rule("Gat_d") + rule("Gat_c"))


def values(use_metal2: bool = False) -> dict:
    """All technology values lclayout reads, in database units."""
    cont, m1 = rule("Cnt_a"), rule("M1_b")
    sp = {
        ("ndiffusion", "ndiffusion"): rule("Act_b"),
        ("pdiffusion", "pdiffusion"): rule("Act_b"),
        ("ndiffusion", "pdiffusion"): rule("NW_c") + rule("NW_d"),
        ("nwell", "nwell"): rule("NW_b"),
        ("nwell", "pwell"): 0.0,
        ("poly", "poly"): rule("Gat_b"),
        ("poly", "ndiffusion"): rule("Gat_d"),
        ("poly", "pdiffusion"): rule("Gat_d"),
        ("poly_contact", "ndiffusion"): rule("Cnt_e"),
        ("poly_contact", "pdiffusion"): rule("Cnt_e"),
        ("poly", "ndiff_contact"): rule("Cnt_f"),
        ("poly", "pdiff_contact"): rule("Cnt_f"),
        ("metal1", "metal1"): m1,
    }
    for a in ("poly_contact", "ndiff_contact", "pdiff_contact"):
        sp[(a, a)] = rule("Cnt_b")
    if use_metal2:
        sp[("via1", "via1")] = rule("V1_b")
        sp[("metal2", "metal2")] = rule("Mn_b")

    enc = {
        ("ndiffusion", "ndiff_contact"): rule("Cnt_c"),
        ("pdiffusion", "pdiff_contact"): rule("Cnt_c"),
        ("nplus", "ndiff_contact"): rule("Cnt_c"),
        ("pplus", "pdiff_contact"): rule("Cnt_c"),
        ("poly", "poly_contact"): rule("Cnt_d"),
        ("nwell", "pdiffusion"): rule("NW_c"),
        ("metal1", "ndiff_contact"): rule("M1_c1"),
        ("metal1", "pdiff_contact"): rule("M1_c1"),
        ("metal1", "poly_contact"): rule("M1_c1"),
        ("metal1", "via1"): via1_enclosure(),
        # Same pad on Metal2: covers M2.c / M2.c1 (not in the JSON) and M2.d.
        ("metal2", "via1"): via1_enclosure(),
    }
    # Diffusion must be a routing layer for its contacts to become terminals;
    # with no direction it carries no wires.
    layers = {"ndiffusion": "", "pdiffusion": "", "poly": "hv", "metal1": "hv"}
    # With Metal2, Metal1 is as wide as a Via1 pad: a pad wider than its wire
    # leaves notches (M1.b) at bends; the same holds for Metal2.
    wire = {"poly": GATE_LENGTH, "metal1": via1_pad() if use_metal2 else contact_pad()}
    weight = {"poly": WEIGHT_POLY, "metal1": WEIGHT_METAL1}
    if use_metal2:
        layers["metal2"] = "hv"
        wire["metal2"] = via1_pad()
        weight["metal2"] = WEIGHT_METAL2
    tracks = round(ROW.height / ROW.track_pitch)
    return {
        "db_unit": NM,
        "unit_cell_width": dbu(ROW.site_width),
        "unit_cell_height": dbu(ROW.height),
        "routing_grid_pitch_x": dbu(ROW.site_width / 2),
        "routing_grid_pitch_y": dbu(ROW.track_pitch),
        "grid_offset_x": dbu(ROW.site_width / 2),
        "grid_offset_y": 0,
        # 0 and the row height must be tracks or sources never reach the rails.
        "grid_ys": [dbu(i * ROW.track_pitch) for i in range(tracks + 1)],
        "power_rail_width": dbu(ROW.rail_width),
        "transistor_offset_y": dbu(transistor_offset()),
        "gate_length": dbu(GATE_LENGTH),
        "gate_extension": dbu(rule("Gat_c")),
        "minimum_gate_width_nfet": dbu(rule("Act_a")),
        "minimum_gate_width_pfet": dbu(rule("Act_a")),
        "transistor_channel_width_sizing": 1,
        "minimum_pin_width": dbu(rule("M1_a")),
        "min_spacing": {k: dbu(v) for k, v in sp.items()},
        "minimum_enclosure": {k: dbu(v) for k, v in enc.items()},
        "via_size": {"poly_contact": dbu(cont), "ndiff_contact": dbu(cont),
                     "pdiff_contact": dbu(cont), "via1": dbu(rule("V1_a"))},
        "minimum_width": {"metal1": dbu(rule("M1_a")), "poly": dbu(GATE_LENGTH)},
        "minimum_notch": {"metal1": dbu(m1), "poly": dbu(rule("Gat_b"))},
        # M1.d is met on grid by resize_tspc.layout.draw; lclayout's SMT fixer
        # often finds no solution and leaves off-grid shapes.
        "min_area": {},
        "routing_layers": layers,
        "wire_width": {k: dbu(v) for k, v in wire.items()},
        "wire_width_horizontal": {k: dbu(v) for k, v in wire.items()},
        "weights_horizontal": weight,
        "weights_vertical": weight,
        "via_weights": {("metal1", "ndiffusion"): VIA_WEIGHT,
                        ("metal1", "pdiffusion"): VIA_WEIGHT,
                        ("metal1", "poly"): VIA_WEIGHT,
                        ("metal1", "metal2"): VIA_WEIGHT},
        "multi_via": {},
        "orientation_change_penalty": ORIENTATION_CHANGE_PENALTY,
    }


HEADER = '''"""lclayout technology for the rtspc row (generated by resize_tspc.layout.lctech; do not edit)."""
from lclayout.layout import layers as _layers
from lclayout.writer.gds_writer import GdsWriter as _GdsWriter

layermap = _layers.layermap
via_layers = _layers.via_layers
power_layer = ["metal1"]
pin_layer = "metal1"
connectable_layers = {"nwell"}
'''

FOOTER = '''
# Keep lclayout's own layer numbers: resize_tspc.layout.draw maps them onto kit layers.
output_writers = [_GdsWriter(db_unit=db_unit, output_map=dict(layermap))]
'''


def render(use_metal2: bool = False) -> str:
    """The technology module as text (sorted, so the same rules give the same bytes)."""
    lines = [HEADER]
    for key, value in sorted(values(use_metal2).items()):
        if isinstance(value, dict):
            value = dict(sorted(value.items()))
        lines.append(f"{key} = {value!r}")
    lines.append(FOOTER)
    return "\n".join(lines)


def write_tech_file(path: Path, use_metal2: bool = False) -> Path:
    path = Path(path)
    path.write_text(render(use_metal2))
    return path


if __name__ == "__main__":
    print(render())
