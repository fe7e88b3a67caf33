"""A combinational gate (inverter, buffer, NAND, NOR): outputs a function of the inputs."""
CLOCKED = False
ROLES = ("input", "output")          # pin roles it must have, besides power and ground
BENCHES = ()                          # hook-ups its spec must give (none: the DC bench takes every input state)
DRAWN = "lclayout"
LIBERTY = "combinational"             # arcs input -> output, leakage per input state
LEF_CLASS = "CORE"
