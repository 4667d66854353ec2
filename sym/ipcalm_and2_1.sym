# ============================================================================
# ipcalm_and2_1.sym   two-level CML AND2 and NAND2, drive 1
# ============================================================================

cell  = "ipcalm_and2_1"
class = "core"
sites = 22
ports = ["A", "A_N", "B", "B_N", "Y", "Y_N", "VBN", "VDD", "VSS"]

# Every device is 2 um wide, so the whole stack stands in one NMOS row and
# one diffusion, from column 1 to column 18. The lower pair B is split into
# two single fingers on either side of the tail, whose gates and VSS tongue
# leave the Metal2 tracks over it free. The B pin runs on track 9 from one B
# gate to the other, and the A_N pin on track 10 from its gate to over the
# tail, so both are reached from below there. Column 0 stays free under the
# loads' heads. At 21 sites no placement of the pins both routed and gave
# B_N three access points, so the cell takes 22.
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

# upper pair A, then B, the tail and B again
[[device]]
name    = "pair_a"
type    = "nmos"
row     = "n"
column  = 1
w       = 2.0
l       = 0.13
fingers = 3
drain   = "Y_N"
gate    = "A"
source  = "UP"

[[device]]
name    = "pair_b_left"
type    = "nmos"
row     = "n"
column  = 4
w       = 2.0
l       = 0.13
drain   = "UP"
gate    = "B"
source  = "TAIL"

[[device]]
name    = "tail"
type    = "nmos"
row     = "n"
column  = 5
w       = 2.0
l       = 0.5
fingers = 2
drain   = "TAIL"
gate    = "VBN"
source  = "VSS"

[[device]]
name    = "pair_b_right"
type    = "nmos"
row     = "n"
column  = 9
w       = 2.0
l       = 0.13
drain   = "UP"
gate    = "B"
source  = "TAIL"

# upper pair A_N, the dummy device and the lower pair B_N
[[device]]
name    = "pair_a_n"
type    = "nmos"
row     = "n"
column  = 10
w       = 2.0
l       = 0.13
fingers = 3
drain   = "Y"
gate    = "A_N"
source  = "UP"

[[device]]
name    = "dummy"
type    = "nmos"
row     = "n"
column  = 13
w       = 2.0
l       = 0.13
fingers = 3
drain   = "Y"
gate    = "VDD"
source  = "DN"

[[device]]
name    = "pair_b_n"
type    = "nmos"
row     = "n"
column  = 16
w       = 2.0
l       = 0.13
fingers = 2
drain   = "DN"
gate    = "B_N"
source  = "TAIL"

# loads, VDD on each upper head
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
track     = 16
from      = 2
to        = 7

[[pin]]
name      = "A_N"
direction = "input"
track     = 10
from      = 6
to        = 14

[[pin]]
name      = "B"
direction = "input"
track     = 9
from      = 5
to        = 10

[[pin]]
name      = "B_N"
direction = "input"
track     = 16
from      = 15
to        = 19

[[pin]]
name      = "Y"
direction = "output"
track     = 15
from      = 12
to        = 17

[[pin]]
name      = "Y_N"
direction = "output"
track     = 14
from      = 4
to        = 8
