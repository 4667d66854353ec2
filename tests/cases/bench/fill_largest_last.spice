* ============================================================================
* fill_largest_last.spice  largest current into fill_4's VBN
* ============================================================================

.subckt ipcalm_fill_1 VBN VDD VSS
Ileak VDD 0 0.30n
.ends

.subckt ipcalm_fill_2 VBN VDD VSS
Ileak VDD VSS 0.10n
.ends

.subckt ipcalm_fill_4 VBN VDD VSS
Ileak 0 VBN 0.70n
Cbias VBN VSS 20f
.ends
