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

* p+ poly loads, folded once: legs of 3.55 um, about 4.2 kOhm each
XR_L1 VDD  Y_N  VDD      rppd w=0.5u l=3.55u b=1 ps=0.18u
XR_L2 VDD  Y    VDD      rppd w=0.5u l=3.55u b=1 ps=0.18u
.ENDS
