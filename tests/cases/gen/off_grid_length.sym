# ============================================================================
# off_grid_length.sym a gate width off the 5 nm grid
# ============================================================================

cell  = "case_off_grid_length"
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
w      = 2.003
l      = 0.5
drain  = "VSS"
gate   = "A"
source = "VSS"
