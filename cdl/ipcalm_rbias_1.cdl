* ============================================================================
* ipcalm_rbias_1.cdl  replica bias, VBN for a swing of VDD/3
* ============================================================================

.SUBCKT ipcalm_rbias_1 VBN VDD VSS
*.PININFO VBN:O VDD:B VSS:B

* reference divider, VREF = 2/3 VDD, in the NWell band
XR_D1 VDD  VREF VDD rhigh w=0.5u l=5.58u
XR_D2 VREF DIV  VDD rhigh w=0.5u l=5.58u
XR_D3 DIV  VSS  VDD rhigh w=0.5u l=5.58u

* replica half-cell at half current, loads, switches and tails in series
XR_R1 VDD      REP_LOAD VDD rppd w=0.5u l=3.55u b=1 ps=0.18u
XR_R2 REP_LOAD REP      VDD rppd w=0.5u l=3.55u b=1 ps=0.18u
MN_RS REP      VDD  REP_SW   VSS sg13_lv_nmos m=1 w=2u   l=0.13u ng=1
MN_RW REP_SW   VDD  REP_TAIL VSS sg13_lv_nmos m=1 w=2u   l=0.13u ng=1
MN_RU REP_TAIL VBN  REP_MID  VSS sg13_lv_nmos m=2 w=2u   l=0.5u  ng=1
MN_RL REP_MID  VBN  VSS      VSS sg13_lv_nmos m=2 w=2u   l=0.5u  ng=1

* amplifier, mirror ratio 2
MN_A1 MIR  REP  AMP_TAIL VSS sg13_lv_nmos m=1 w=1.3u l=0.64u ng=1
MN_A2 VBN  VREF AMP_TAIL VSS sg13_lv_nmos m=2 w=1.3u l=0.5u  ng=1
MP_M1 MIR  MIR  VDD      VDD sg13_lv_pmos m=1 w=1.2u l=0.2u  ng=1
MP_M2 VBN  MIR  VDD      VDD sg13_lv_pmos m=2 w=1.2u l=0.2u  ng=1
MN_AT AMP_TAIL NB VSS    VSS sg13_lv_nmos m=1 w=2u   l=0.55u ng=1

* amplifier bias, a resistor and a PMOS on VSS in series in the NWell band
XR_B  VDD NBF VDD rhigh w=0.56u l=5.58u
MP_F  NB  VSS NBF VDD sg13_lv_pmos m=1 w=0.34u l=1u   ng=1
MN_D  NB  NB  VSS VSS sg13_lv_nmos m=1 w=1u   l=1.15u ng=1

* compensation, a MOS capacitor with an NMOS resistor in series
MC0   CAP_S VBN CAP_S VSS sg13_lv_nmos m=1 w=5.9u  l=2.42u ng=1
MN_Z  CAP_S VDD VSS   VSS sg13_lv_nmos m=1 w=1u    l=0.5u  ng=1
.ENDS
