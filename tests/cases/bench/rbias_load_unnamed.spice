* ============================================================================
* rbias_load_unnamed.spice  loads as Magic writes them, REP_LOAD unnamed
* ============================================================================

.subckt IPCALM_RBIAS_1 vbn vdd vss
X2 VDD net_15_69_5_5 VDD rppd l=3.55u w=0.5u b=1 ps=0.18u
X20 net_15_69_5_5 rep VDD rppd l=3.55u w=0.5u b=1 ps=0.18u
Cw5 net_15_69_5_5 VSS 1.9e-16
X2 rep vdd rep_tail vss sg13_lv_nmos ad=0.45p pd=2.45u as=0.45p ps=2.45u w=2u l=0.13u
X3 rep_tail Vbn rep_mid vss sg13_lv_nmos ad=0.45p pd=2.45u as=0.45p ps=2.45u
+ w=2u l=0.5u
X4 Rep_Mid vbn REP_TAIL vss sg13_lv_nmos ad=0.45p pd=2.45u as=0.45p ps=2.45u w=2u l=0.5u
X5 rep_mid VBN vss vss sg13_lv_nmos ad=0.45p pd=2.45u as=0.748p ps=3.72u w=2u l=0.5u
X6 vss vbn rep_mid vss sg13_lv_nmos ad=0.748p pd=3.72u as=0.45p ps=2.45u w=2u l=0.5u
X7 vbn vref amp_tail vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.5u m=3
X8 vss vbn vss vss sg13_lv_nmos ad=2.4p pd=24.4u as=2.4p ps=24.4u w=12u l=1u
X9 vss vbn vss vss sg13_lv_nmos ad=2.4p pd=24.4u as=2.4p ps=24.4u w=12u l=1u
Cw0 vbn vss 1.2e-15
Cw1 rep_tail rep_mid 3.1e-16
.ends
