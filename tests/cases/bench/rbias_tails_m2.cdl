* ============================================================================
* rbias_tails_m2.cdl  replica and VBN devices, tails as m=2 lines
* ============================================================================

.SUBCKT ipcalm_rbias_1 VBN VDD VSS
XR_R1 VDD      REP_LOAD VDD rppd w=0.5u l=3.55u b=1 ps=0.18u
XR_R2 REP_LOAD REP      VDD rppd w=0.5u l=3.55u b=1 ps=0.18u
MN_RS REP      VDD  REP_TAIL VSS sg13_lv_nmos m=1 w=2u   l=0.13u ng=1
MN_RU REP_TAIL VBN  REP_MID  VSS sg13_lv_nmos m=2 w=2u   l=0.5u  ng=1
MN_RL REP_MID  VBN  VSS      VSS sg13_lv_nmos m=2 w=2u   l=0.5u  ng=1
MN_A2 VBN      VREF AMP_TAIL VSS sg13_lv_nmos m=2 w=1.8u l=0.5u ng=1
MC0   VSS      VBN  VSS      VSS sg13_lv_nmos m=2 w=12u  l=1.0u  ng=1
.ENDS
