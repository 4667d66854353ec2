# ============================================================================
# rhigh_probe.sym     one rhigh of three segments between two pins
# ============================================================================

cell  = "rhigh_probe"
class = "core"
sites = 12
ports = ["A", "B", "VBN", "VDD", "VSS"]

[[row]]
name = "r"
kind = "r"
y    = 1.11

[[device]]
name    = "r_probe"
type    = "rhigh"
row     = "r"
column  = 2
w       = 0.5
l       = 2.0
fingers = 3
ends    = ["A", "B"]

[[pin]]
name      = "A"
direction = "input"
track     = 12
from      = 0
to        = 5

[[pin]]
name      = "B"
direction = "output"
track     = 14
from      = 6
to        = 11
