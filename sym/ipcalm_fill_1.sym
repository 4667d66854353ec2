# ============================================================================
# ipcalm_fill_1.sym   fill of 1 site, rails and wells only
# ============================================================================

cell  = "ipcalm_fill_1"
class = "spacer"
sites = 1
ports = ["VBN", "VDD", "VSS"]
