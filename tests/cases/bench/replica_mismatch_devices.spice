* ============================================================================
* replica_mismatch_devices.spice  every kind of line of an extracted replica
* ============================================================================

.subckt ipcalm_rbias_1 VBN VDD VSS
X0 VSS nb amp_tail VSS sg13_lv_nmos ad=0.17p pd=1.2u as=0.27p ps=2.2u w=0.75u l=0.6u pre_layout=0
X1 nb net_1 VDD rhigh l=1.86u w=0.5u
X2 vdd rep_load vdd RPPD l=3.55u w=0.5u b=1 ps=0.18u mm_ok=1
X3 VDD mir VBN VDD sg13_lv_pmos
+ w=1.2u l=0.26u
Cw0 VBN VSS 3.3e-15
.ends
