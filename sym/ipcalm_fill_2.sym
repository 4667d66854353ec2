# ============================================================================
# ipcalm_fill_2.sym   fill of 2 sites, rails and wells only
# ============================================================================

cell  = "ipcalm_fill_2"
class = "spacer"
sites = 2
ports = ["VBN", "VDD", "VSS"]
