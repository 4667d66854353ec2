# ============================================================================
# track_low.sym       a pin on Metal1 track 2
# ============================================================================

cell  = "case_track_low"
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
track     = 2
from      = 0
to        = 1
