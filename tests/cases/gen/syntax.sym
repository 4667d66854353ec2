# ============================================================================
# syntax.sym          a string left open
# ============================================================================

cell  = "case_syntax"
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
gate   = "A
source = "VSS"
