* ============================================================================
* ipcalm_and2_1.cdl   two-level CML AND2 and NAND2
* ============================================================================

.SUBCKT ipcalm_and2_1 A A_N B B_N Y Y_N VBN VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VBN:I VDD:B VSS:B

* upper pair
MN_A  Y_N  A    UP   VSS sg13_lv_nmos m=3 w=2u   l=0.13u ng=1
MN_AN Y    A_N  UP   VSS sg13_lv_nmos m=3 w=2u   l=0.13u ng=1

* dummy device, so that Y is reached through two levels like Y_N
MN_D  Y    VDD  DN   VSS sg13_lv_nmos m=3 w=2u   l=0.13u ng=1

* lower pair
MN_B  UP   B    TAIL VSS sg13_lv_nmos m=2 w=2u   l=0.13u ng=1
MN_BN DN   B_N  TAIL VSS sg13_lv_nmos m=2 w=2u   l=0.13u ng=1

* tail
MN_TL TAIL VBN  VSS  VSS sg13_lv_nmos m=2 w=2u   l=0.5u  ng=1

* p+ poly loads, folded once as in ipcalm_buf_1
XR_L1 VDD  Y_N  VDD      rppd w=0.5u l=3.55u b=1 ps=0.18u
XR_L2 VDD  Y    VDD      rppd w=0.5u l=3.55u b=1 ps=0.18u
.ENDS
