* ============================================================================
* fill_garbled.spice  capacitor line cut short
* ============================================================================

.subckt ipcalm_fill_1 VBN VDD VSS
Ileak VDD VSS 0.10n
.ends

.subckt ipcalm_fill_2 VBN VDD VSS
Ileak VDD VSS 0.10n
.ends

.subckt ipcalm_fill_4 VBN VDD VSS
Cbias VBN
.ends
