"""A divide-by-two: its state toggles on every rising clock edge, no data input."""
CLOCKED = True
ROLES = ("clock", "output")
BENCHES = ("toggle",)                 # the output divides the clock by two
DRAWN = "lclayout"
LIBERTY = "sequential"                # ff group, clk-to-output arcs, pulse widths, min period
LEF_CLASS = "CORE"
