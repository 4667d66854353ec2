# ============================================================================
# no_driver.sym       a gate net that nothing drives
# ============================================================================

cell  = "case_no_driver"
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
column = 4
w      = 2.0
l      = 0.13
drain  = "VSS"
gate   = "bias"
source = "mid"
