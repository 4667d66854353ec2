* ============================================================================
* ipcalm_fill_2.cdl   fill of 2 sites, rails and wells only
* ============================================================================

.SUBCKT ipcalm_fill_2 VBN VDD VSS
*.PININFO VBN:B VDD:B VSS:B
.ENDS
