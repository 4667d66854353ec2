# ============================================================================
# unknown_key.sym     a device key the reader does not know
# ============================================================================

cell  = "case_unknown_key"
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
colour = "red"
drain  = "VSS"
gate   = "A"
source = "VSS"
