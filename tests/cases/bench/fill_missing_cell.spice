* ============================================================================
* fill_missing_cell.spice  no ipcalm_fill_2
* ============================================================================

.subckt ipcalm_fill_1 VBN VDD VSS
Ileak VDD VSS 0.10n
.ends

.subckt ipcalm_fill_4 VBN VDD VSS
Cbias VBN VSS 20f
.ends
