# ============================================================================
# rhigh_band_probe.sym  rhigh in the NWell band, PMOS load and tail
# ============================================================================

cell  = "rhigh_band_probe"
class = "core"
sites = 12
ports = ["A", "B", "VBN", "VDD", "VSS"]

# The bodies start on the NWell's bottom edge and the upper heads' Metal1
# ends 0.22 um below the VDD rail. The load's Activ stands 0.49 um and the
# tail's gate 0.30 um from the implants.
[[row]]
name = "r"
kind = "r"
y    = 4.19

[[row]]
name = "p"
kind = "p"
y    = 5.44

[[row]]
name = "n"
kind = "n"
y    = 2.71

[[device]]
name    = "r_band"
type    = "rhigh"
row     = "r"
column  = 1
w       = 0.61
l       = 1.86
fingers = 3
ends    = ["A", "B"]

[[device]]
name   = "load"
type   = "pmos"
row    = "p"
column = 7
w      = 1.0
l      = 0.13
drain  = "A"
gate   = "B"
source = "VDD"

[[device]]
name   = "tail"
type   = "nmos"
row    = "n"
column = 2
w      = 1.0
l      = 0.5
drain  = "B"
gate   = "VBN"
source = "VSS"

[[pin]]
name      = "A"
direction = "output"
track     = 5
from      = 7
to        = 10

[[pin]]
name      = "B"
direction = "output"
track     = 7
from      = 7
to        = 10
