# ============================================================================
# overlap.sym         two devices on one place
# ============================================================================

cell  = "case_overlap"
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

[[device]]
name   = "switch"
type   = "nmos"
row    = "nrow"
column = 1
w      = 2.0
l      = 0.13
drain  = "Y"
gate   = "A"
source = "VSS"
