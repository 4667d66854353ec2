# ============================================================================
# missing_key.sym     a device without its gate length
# ============================================================================

cell  = "case_missing_key"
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
drain  = "VSS"
gate   = "A"
source = "VSS"
