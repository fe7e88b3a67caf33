"""A tie cell: one output held at a rail, for constant inputs of other cells."""
CLOCKED = False
ROLES = ("output",)
BENCHES = ()
DRAWN = "lclayout"
LIBERTY = "tie"                       # function and leakage, no arcs
LEF_CLASS = {"1": "CORE TIEHIGH", "0": "CORE TIELOW"}    # by the level its function gives the output
