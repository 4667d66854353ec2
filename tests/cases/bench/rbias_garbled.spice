* ============================================================================
* rbias_garbled.spice  tail lines cut short
* ============================================================================

.subckt ipcalm_rbias_1 VBN VDD VSS
XMN_RS REP VDD REP_TAIL VSS sg13_lv_nmos m=1 w=2u l=0.13u
XMN_RU REP_TAIL VBN sg13_lv_nmos m=2 w=2u l=0.5u
XMN_RL REP_MID VBN VSS VSS sg13_lv_nmos m=2 w=2u l=0.5u
.ends
