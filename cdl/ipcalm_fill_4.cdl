* ============================================================================
* ipcalm_fill_4.cdl   fill of 4 sites with VBN decoupling
* ============================================================================

.SUBCKT ipcalm_fill_4 VBN VDD VSS
*.PININFO VBN:B VDD:B VSS:B
MC0 VSS VBN VSS VSS sg13_lv_nmos m=1 w=1.13u l=2.52u ng=1
.ENDS
