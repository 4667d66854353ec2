* ============================================================================
* fill_largest_first.spice  largest current out of fill_1's VDD
* ============================================================================

.subckt ipcalm_fill_1 VBN VDD VSS
Ileak VDD 0 0.70n
.ends

.subckt ipcalm_fill_2 VBN VDD VSS
Ileak VDD VSS 0.10n
.ends

.subckt ipcalm_fill_4 VBN VDD VSS
Ileak 0 VBN 0.30n
Cbias VBN VSS 20f
.ends
