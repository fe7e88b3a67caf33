"""A positive-edge TSPC latch: D captured on the rising clock edge, no reset."""
CLOCKED = True
ROLES = ("input", "clock", "output")
BENCHES = ("data",)                   # D driven by the bench: the output follows every edge
DRAWN = "lclayout"
LIBERTY = "sequential"                # ff group, clk-to-output arcs, setup/hold of D, pulse widths
LEF_CLASS = "CORE"
