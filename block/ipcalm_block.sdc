# ============================================================================
# ipcalm_block.sdc    constraints of the routed block
# ============================================================================

# The block is routed for its connections only, so no clock or delay is
# constrained and no step repairs timing.
set_load 0.005 [all_outputs]
