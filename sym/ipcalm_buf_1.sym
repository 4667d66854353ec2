# ============================================================================
# ipcalm_buf_1.sym    CML buffer and inverter, drive 1
# ============================================================================

cell  = "ipcalm_buf_1"
class = "core"
sites = 9
ports = ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"]

# The NMOS row puts the pair gates' contacts on track 9 and the PMOS row
# the load gates' contacts on track 12.
[[row]]
name = "n"
kind = "n"
y    = 1.38

[[row]]
name = "p"
kind = "p"
y    = 5.44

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

# triode loads
[[device]]
name   = "load_y_n"
type   = "pmos"
row    = "p"
column = 0
w      = 0.6
l      = 0.13
drain  = "Y_N"
gate   = "VSS"
source = "VDD"

[[device]]
name   = "load_y"
type   = "pmos"
row    = "p"
column = 5
w      = 0.6
l      = 0.13
drain  = "Y"
gate   = "VSS"
source = "VDD"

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
track     = 11
from      = 0
to        = 3

[[pin]]
name      = "Y"
direction = "output"
track     = 11
from      = 4
to        = 7
