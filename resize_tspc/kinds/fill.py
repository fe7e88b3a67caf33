"""A filler: the row (rails, guard bands, wells) and nothing else, drawn by the generator."""
CLOCKED = False
ROLES = ()
BENCHES = ()
DRAWN = "generator"                   # [layout] sites = N: the row N sites wide
LIBERTY = "physical"                  # area only, dont_use
LEF_CLASS = "CORE SPACER"
TAP_BARS = False
