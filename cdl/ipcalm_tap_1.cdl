* ============================================================================
* ipcalm_tap_1.cdl    well ties and VBN decoupling capacitor
* ============================================================================

.SUBCKT ipcalm_tap_1 VBN VDD VSS
*.PININFO VBN:B VDD:B VSS:B
MC0 VSS VBN VSS VSS sg13_lv_nmos m=2 w=2.65u l=1.0u ng=1
.ENDS
