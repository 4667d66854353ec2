* ============================================================================
* ipcalm_buf_1.cdl    one-level CML buffer and inverter
* ============================================================================

.SUBCKT ipcalm_buf_1 A A_N Y Y_N VBN VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBN:I VDD:B VSS:B

* pair
MN_A  Y_N  A    TAIL VSS sg13_lv_nmos m=1 w=2u   l=0.13u ng=1
MN_AN Y    A_N  TAIL VSS sg13_lv_nmos m=1 w=2u   l=0.13u ng=1

* tail
MN_TL TAIL VBN  VSS  VSS sg13_lv_nmos m=2 w=2u   l=0.5u  ng=1

* triode loads
MP_L1 Y_N  VSS  VDD  VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MP_L2 Y    VSS  VDD  VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
.ENDS
