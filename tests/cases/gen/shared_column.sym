# ============================================================================
# shared_column.sym   an end column shared without a common net
# ============================================================================

cell  = "case_shared_column"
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
drain  = "mid"
gate   = "A"
source = "VSS"

[[device]]
name   = "switch"
type   = "nmos"
row    = "nrow"
column = 2
w      = 2.0
l      = 0.13
drain  = "Y"
gate   = "mid"
source = "other"
