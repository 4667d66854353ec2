* ============================================================================
* fill_within_limits.spice  leakage and decoupling just within their limits
* ============================================================================

.subckt ipcalm_fill_1 VBN VDD VSS
Ileak VDD VSS 0.10n
.ends

.subckt ipcalm_fill_2 VBN VDD VSS
Ileak VDD VSS 0.99n
.ends

.subckt ipcalm_fill_4 VBN VDD VSS
Ileak VBN VSS 0.10n
Cbias VBN VSS 10.1f
.ends
