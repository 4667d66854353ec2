# ============================================================================
# from_after_to.sym   a pin whose span runs backwards
# ============================================================================

cell  = "case_from_after_to"
class = "core"
sites = 4
ports = ["A", "VDD", "VSS", "VBN"]

[[row]]
name = "nrow"
kind = "n"
y    = 1.20

[[device]]
name   = "tail"
type   = "nmos"
row    = "nrow"
column = 0
w      = 2.0
l      = 0.5
drain  = "VSS"
gate   = "A"
source = "VSS"

[[pin]]
name      = "A"
direction = "input"
track     = 5
from      = 3
to        = 2
