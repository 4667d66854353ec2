# ============================================================================
# to_past_sites.sym   a pin span past the last Metal2 track
# ============================================================================

cell  = "case_to_past_sites"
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
from      = 0
to        = 4
