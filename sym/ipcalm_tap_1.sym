# ============================================================================
# ipcalm_tap_1.sym    well ties and VBN decoupling capacitor
# ============================================================================

cell  = "ipcalm_tap_1"
class = "welltap"
sites = 8
ports = ["VBN", "VDD", "VSS"]

[[row]]
name = "cap"
kind = "n"
y    = 1.20

# ties
[[device]]
name   = "tie_sub"
type   = "ptap"
column = 0
w      = 0.98
net    = "VSS"

# The NWell tie stands 0.49 um in from either side edge, so that the band's
# pSD beside its opening is 0.31 um wide (pSD.a).
[[device]]
name   = "tie_well"
type   = "ntap"
column = 0
w      = 2.86
net    = "VDD"

# decoupling capacitor, horizontal gates
[[device]]
name    = "cap"
type    = "moscap"
row     = "cap"
column  = 0
w       = 2.65
l       = 1.0
fingers = 2
gate    = "VBN"
source  = "VSS"
