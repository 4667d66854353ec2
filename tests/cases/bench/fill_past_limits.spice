* ============================================================================
* fill_past_limits.spice  leakage and decoupling just past their limits
* ============================================================================

.subckt ipcalm_fill_1 VBN VDD VSS
Ileak VDD VSS 0.10n
.ends

.subckt ipcalm_fill_2 VBN VDD VSS
Ileak VDD VSS 1.01n
.ends

.subckt ipcalm_fill_4 VBN VDD VSS
Ileak VBN VSS 0.10n
Cbias VBN VSS 9.9f
.ends
