# ============================================================================
# rppd_probe.sym      two rppd loads stacked in the NWell band
# ============================================================================

cell  = "rppd_probe"
class = "core"
sites = 11
ports = ["A", "B", "VBN", "VDD", "VSS"]

# The four legs fill the band from 4.82 to 7.36 um. The upper load's lower
# head leads over the lower load's body, and the lower load's upper head
# reaches VDD by the strap left of the heads.
[[row]]
name = "lower"
kind = "r"
y    = 4.82

[[row]]
name = "upper"
kind = "r"
y    = 6.18

[[device]]
name   = "load_a"
type   = "rppd"
row    = "lower"
column = 0
w      = 0.5
l      = 3.55
ends   = ["A", "VDD"]

[[device]]
name   = "load_b"
type   = "rppd"
row    = "upper"
column = 0
w      = 0.5
l      = 3.55
ends   = ["B", "VDD"]

[[pin]]
name      = "A"
direction = "output"
track     = 10
from      = 0
to        = 3

[[pin]]
name      = "B"
direction = "output"
track     = 15
from      = 1
to        = 4
