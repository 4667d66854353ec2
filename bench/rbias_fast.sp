ipcalm replica bias tracking bench
* ============================================================================
* rbias_fast.sp       replica current against a drive 1 half-cell
* ============================================================================

.param in_high = {vdd - 0.03}

* ----------------------------------------------------------------------------
* Supply and cell
* ----------------------------------------------------------------------------

* Vcell and Vrep sense the cell's supply current, Vrep alone the replica's.
Vdd    vdd   0           {vdd}
Vcell  vdd   vdd_cell    0
Vrep   vdd   rep_supply  0

Xbias  vbn   vdd_cell    0  rep_supply  ipcalm_rbias_1_sensed

* ----------------------------------------------------------------------------
* Drive 1 half-cell on the replica's VBN
* ----------------------------------------------------------------------------

Vhalf    vdd   half_supply  0
Vin      in    0            {in_high}
Xload    half_supply  out   vdd   rppd  w=0.5u  l=3.55u  b=1  ps=0.18u
Xswitch  out   in    tail         0    sg13_lv_nmos  w=2u    l=0.13u
Xtail    tail  vbn   0            0    sg13_lv_nmos  w=2u    l=0.5u  m=2

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
op
let vbn_v = v(vbn)
let idd_ua = (i(vcell) + i(vrep)) * 1e6
let irep_ua = i(vrep) * 1e6
let ihalf_ua = i(vhalf) * 1e6
let tracking_pct = (ihalf_ua / (2 * irep_ua) - 1) * 100
let rep_swing_v = v(vdd) - v(xbias.rep)
let half_swing_v = v(vdd) - v(out)
print vbn_v idd_ua irep_ua ihalf_ua tracking_pct rep_swing_v half_swing_v
.endc

.end
