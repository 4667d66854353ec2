# ============================================================================
# ipcalm_buf_1.sym    CML buffer and inverter, drive 1
# ============================================================================

cell  = "ipcalm_buf_1"
class = "core"
sites = 11
ports = ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"]

# The NMOS row puts the pair gates' contacts on track 9. The two rppd loads
# fill the room from 4.61 to 7.15 um, the lowest leg 0.01 um below the NWell
# band, each folded once with 3.55 um legs, which with their strap lane and
# SalBlock take the whole 11 sites.
[[row]]
name = "n"
kind = "n"
y    = 1.38

[[row]]
name = "lower"
kind = "r"
y    = 4.61

[[row]]
name = "upper"
kind = "r"
y    = 5.97

# pair and tail in one Activ, the tail in the middle on two fingers
[[device]]
name   = "pair_a"
type   = "nmos"
row    = "n"
column = 0
w      = 2.0
l      = 0.13
drain  = "Y_N"
gate   = "A"
source = "TAIL"

[[device]]
name    = "tail"
type    = "nmos"
row     = "n"
column  = 1
w       = 2.0
l       = 0.5
fingers = 2
drain   = "TAIL"
gate    = "VBN"
source  = "VSS"

[[device]]
name   = "pair_a_n"
type   = "nmos"
row    = "n"
column = 5
w      = 2.0
l      = 0.13
drain  = "Y"
gate   = "A_N"
source = "TAIL"

# loads, VDD on each upper head; Y_N drops straight from the lower load's
# head at the left, Y leads over the lower load's body
[[device]]
name   = "load_y_n"
type   = "rppd"
row    = "lower"
column = 0
w      = 0.5
l      = 3.55
ends   = ["Y_N", "VDD"]

[[device]]
name   = "load_y"
type   = "rppd"
row    = "upper"
column = 0
w      = 0.5
l      = 3.55
ends   = ["Y", "VDD"]

[[pin]]
name      = "A"
direction = "input"
track     = 9
from      = 1
to        = 3

[[pin]]
name      = "A_N"
direction = "input"
track     = 9
from      = 4
to        = 6

[[pin]]
name      = "Y_N"
direction = "output"
track     = 10
from      = 0
to        = 3

[[pin]]
name      = "Y"
direction = "output"
track     = 15
from      = 1
to        = 5
