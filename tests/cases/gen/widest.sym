# ============================================================================
# widest.sym          the widest source that fits between taps
# ============================================================================

cell  = "case_widest"
class = "core"
sites = 44
ports = ["A", "Y", "VDD", "VSS", "VBN"]

[[row]]
name = "nrow"
kind = "n"
y    = 1.20

[[row]]
name = "prow"
kind = "p"
y    = 5.20

[[device]]
name   = "tail"
type   = "nmos"
row    = "nrow"
column = 0
w      = 2.0
l      = 0.5
drain  = "mid"
gate   = "VBN"
source = "VSS"

# series with the tail, sharing column 2 on net mid
[[device]]
name   = "switch"
type   = "nmos"
row    = "nrow"
column = 2
w      = 2.0
l      = 0.13
drain  = "Y"
gate   = "A"
source = "mid"

[[device]]
name    = "load"
type    = "pmos"
row     = "prow"
column  = 1
w       = 0.6
l       = 0.13
fingers = 2
drain   = "Y"
gate    = "VSS"
source  = "VDD"

[[pin]]
name      = "A"
direction = "input"
track     = 3
from      = 0
to        = 5

[[pin]]
name      = "Y"
direction = "output"
track     = 16
from      = 1
to        = 2
