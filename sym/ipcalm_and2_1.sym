# ============================================================================
# ipcalm_and2_1.sym   two-level CML AND2 and NAND2, drive 1
# ============================================================================

cell  = "ipcalm_and2_1"
class = "core"
sites = 27
ports = ["A", "A_N", "B", "B_N", "Y", "Y_N", "VBN", "VDD", "VSS"]

# Every device is 2 um wide, so the whole stack stands in one NMOS row and
# one diffusion, from column 1 to column 22, with no gap: the upper pair's
# four-finger devices have UP on both ends and meet each other and the lower
# device B there; B and B_N (three fingers each) meet the tail on TAIL, and
# the dummy device's four fingers end on DN, which B_N shares. Column 0
# stays free under the loads' heads. Of 4,000 random pin placements for each
# of four device orders at 25 and at 26 sites none routed with three access
# points a pin; at 27 sites 16 of 34,000 did with this order, and the pins
# are those of the one whose extracted chain was fastest.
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

# upper pair A and A_N, the lower device B, the tail, B_N and the dummy
[[device]]
name    = "pair_a"
type    = "nmos"
row     = "n"
column  = 1
w       = 2.0
l       = 0.13
fingers = 4
drain   = "Y_N"
gate    = "A"
source  = "UP"

[[device]]
name    = "pair_a_n"
type    = "nmos"
row     = "n"
column  = 5
w       = 2.0
l       = 0.13
fingers = 4
drain   = "Y"
gate    = "A_N"
source  = "UP"

[[device]]
name    = "pair_b"
type    = "nmos"
row     = "n"
column  = 9
w       = 2.0
l       = 0.13
fingers = 3
drain   = "UP"
gate    = "B"
source  = "TAIL"

[[device]]
name    = "tail"
type    = "nmos"
row     = "n"
column  = 12
w       = 2.0
l       = 0.5
fingers = 2
drain   = "TAIL"
gate    = "VBN"
source  = "VSS"

[[device]]
name    = "pair_b_n"
type    = "nmos"
row     = "n"
column  = 16
w       = 2.0
l       = 0.13
fingers = 3
drain   = "DN"
gate    = "B_N"
source  = "TAIL"

[[device]]
name    = "dummy"
type    = "nmos"
row     = "n"
column  = 19
w       = 2.0
l       = 0.13
fingers = 4
drain   = "Y"
gate    = "VDD"
source  = "DN"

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
track     = 15
from      = 14
to        = 17

[[pin]]
name      = "A_N"
direction = "input"
track     = 10
from      = 14
to        = 19

[[pin]]
name      = "B"
direction = "input"
track     = 11
from      = 13
to        = 16

[[pin]]
name      = "B_N"
direction = "input"
track     = 14
from      = 17
to        = 22

[[pin]]
name      = "Y"
direction = "output"
track     = 16
from      = 12
to        = 16

[[pin]]
name      = "Y_N"
direction = "output"
track     = 16
from      = 4
to        = 9
