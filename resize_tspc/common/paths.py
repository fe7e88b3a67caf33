"""Where the project's files are: sources beside the package, results under build/."""
from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS_DIR = ROOT / "cells"          # one folder a cell: schematic, Verilog model, spec
SIM_DIR = ROOT / "sim"              # SPICE bench templates
SPEC_DIR = ROOT / "spec"            # targets and corners
BLOCKS_DIR = ROOT / "blocks"        # blocks for place and route, and their Tcl
LIB_DIR = ROOT / "lib"              # the library views (LEF, Liberty), committed
BUILD = ROOT / "build"              # every stage's results, never committed
GDS_DIR = BUILD / "gds"
LIBRARY_GDS = GDS_DIR / "rtspc.gds"
PEX_DIR = BUILD / "pex"
