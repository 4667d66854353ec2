# ============================================================================
# ipcalm_fill_4.sym   fill of 4 sites with VBN decoupling
# ============================================================================

cell  = "ipcalm_fill_4"
class = "spacer"
sites = 4
ports = ["VBN", "VDD", "VSS"]

# The lowest row whose source bar keeps M1.e from the bias rail, and a body
# that ends exactly NW.d below the NWell.
[[row]]
name = "cap"
kind = "n"
y    = 1.07

# decoupling capacitor, one horizontal gate between the side keep-outs
[[device]]
name   = "cap"
type   = "moscap"
row    = "cap"
column = 0
packed = true
w      = 1.13
l      = 2.52
gate   = "VBN"
source = "VSS"
