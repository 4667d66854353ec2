* ============================================================================
* ipcalm_fill_1.cdl   fill of 1 site, rails and wells only
* ============================================================================

.SUBCKT ipcalm_fill_1 VBN VDD VSS
*.PININFO VBN:B VDD:B VSS:B
.ENDS
