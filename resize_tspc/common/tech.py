"""The kit's rule values and layer numbers, in one place.

Rule values are read at run time from the kit's own DRC deck data
(sg13g2_tech_default.json), by the kit rule's name, so that no rule value is
retyped here. The few row choices of this library (height, site, rails, bands)
are derived from those rules below, each with the rule that forces it.
"""
from __future__ import annotations

import functools
import json
import os
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    """The process kit is missing or incomplete."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder holding ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")
    return kit


KIT = "ihp-sg13g2"     # the only kit this project uses, whatever PDK the caller's shell carries


def kit_env() -> dict[str, str]:
    """The environment for every kit tool: PDK set to our kit (the kit's .spiceinit and
    set-up scripts build their paths from it), never the caller's."""
    return dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root().parent))


def kit_path(*parts: str) -> Path:
    path = pdk_root().joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


KLAYOUT_TECH = ("libs.tech", "klayout", "tech")


@functools.lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    """Kit DRC rule values in um, keyed by rule name with '_' (e.g. 'M1_b')."""
    data = json.loads(kit_path(*KLAYOUT_TECH, "drc", "rule_decks",
                               "sg13g2_tech_default.json").read_text())
    return data["drc_rules"]


def rule(name: str) -> float:
    """One kit rule value by its name in the kit's rule documents ('M1.b' or 'M1_b')."""
    key = name.replace(".", "_")
    table = rules()
    if key not in table:
        raise KitError(f"kit rule {name} not found in sg13g2_tech_default.json")
    return float(table[key])


# GDS layer/datatype pairs, named as in the kit's layers_def.drc and sg13g2.lyp.
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# Device names of the kit's 1.2 V core devices (models, LVS deck, CDL).
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICES = (NMOS, PMOS)
GATE_LENGTH = 0.13          # um, Gat.a (minimum GatPoly width = channel length)

GRID = 0.005                # um, manufacturing grid ('grid' in the kit data)
DBU = 0.001                 # um per database unit, as the kit's GDS


LIBRARY = "rtspc"     # the library's name: its GDS, LEF and Liberty, and the prefix of its cells


@dataclass(frozen=True)
class Row:
    """The rtspc row (see docs/row.md for the reasons)."""
    height: float = 5.04        # 12 Metal1 tracks of 0.42 um
    track_pitch: float = 0.42   # horizontal Metal1 tracks
    site_width: float = 0.54    # one contacted gate pitch, see contacted_gate_pitch()
    rail_width: float = 0.64    # Metal1 rail over two contact rows, >= kit rail 0.44
    band_height: float = 0.64   # Activ tie band height: two Cont rows, see band_height_min()
    # widest finger: lclayout still routes the gate channel between the halves beside it
    # (measured: 1.2 um routes; 1.5 to 1.85 um cut CLK off); wider devices are folded
    finger_w_max: float = 1.2
    site_name: str = f"{LIBRARY}_site"


ROW = Row()


def contacted_gate_pitch() -> float:
    """Gate-to-gate pitch with one contact between: L + 2*Cnt.f + Cnt.a."""
    return GATE_LENGTH + 2 * rule("Cnt_f") + rule("Cnt_a")


def band_height_min(contact_rows: int = 2) -> float:
    """Activ height that holds `contact_rows` rows of contacts with Cnt.c enclosure."""
    n = contact_rows
    return n * rule("Cnt_a") + (n - 1) * rule("Cnt_b") + 2 * rule("Cnt_c")


def contacted_width() -> float:
    """Narrowest device whose drain and source hold a contact: Cnt.a + 2 Cnt.c (Act.a alone is
    narrower, but lclayout draws every diffusion with its contacts)."""
    return snap(band_height_min(1))


def device_rule_problems(w: float, l: float) -> list[str]:
    """Why a device of W x L um breaks a kit rule or cannot be drawn (empty when it is fine):
    each reason names the value and the rule, in the kit's own rule names."""
    problems = []
    if l < rule("Gat_a") - 1e-9:
        problems.append(f"L={l:g} um is below the kit's minimum gate length (Gat.a = {rule('Gat_a'):g} um)")
    elif abs(l - GATE_LENGTH) > 1e-9:
        problems.append(f"L={l:g} um: lclayout draws every gate at {GATE_LENGTH:g} um (Gat.a)")
    if w < rule("Act_a") - 1e-9:
        problems.append(f"W={w:g} um is below the kit's minimum Activ width (Act.a = {rule('Act_a'):g} um)")
    elif w < contacted_width() - 1e-9:
        problems.append(f"W={w:g} um is narrower than a contacted diffusion (Cnt.a + 2 Cnt.c = "
                        f"{contacted_width():g} um), which lclayout cannot draw")
    return problems


def snap(value: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def check_row() -> list[str]:
    """Return the reasons why ROW breaks a kit rule (empty when it fits)."""
    problems = []
    if ROW.site_width + 1e-9 < contacted_gate_pitch():
        problems.append(f"site {ROW.site_width} < contacted gate pitch {contacted_gate_pitch():.3f}")
    if ROW.band_height + 1e-9 < band_height_min(2):
        problems.append(f"band {ROW.band_height} < two contact rows {band_height_min(2):.3f}")
    if ROW.rail_width + 1e-9 < band_height_min(2) - 2 * rule("Cnt_c") + 2 * rule("M1_c1"):
        problems.append("rail does not cover two contact rows with M1.c1 enclosure")
    if abs(ROW.height / ROW.track_pitch - round(ROW.height / ROW.track_pitch)) > 1e-6:
        problems.append("row height is not a whole number of tracks")
    return problems
