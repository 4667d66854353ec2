ipcalm replica bias loop bench
* ============================================================================
* rbias.sp            bias loop of ipcalm_rbias_1, closed and opened
* ============================================================================

* .csparam makes the rail load visible to the control section. A run with no
* rail load (crail = 0) measures the operating point only.
.csparam crail = {crail}

* ----------------------------------------------------------------------------
* Closed cell
* ----------------------------------------------------------------------------

* Vdd holds its dc value for op and ac and ramps from 0 V in the transient.
* Vcell senses the cell's own supply current.
Vdd    vdd   0         dc {vdd}  pwl(0 0  10n {vdd})
Vcell  vdd   vdd_cell  0

Xbias  vbn   vdd_cell  0  ipcalm_rbias_1
Crail  vbn   0         {crail}

* ----------------------------------------------------------------------------
* Drive 1 half-cell on the replica's VBN
* ----------------------------------------------------------------------------

* Ehalf copies VBN without loading it, so the rail load stays crail. The
* switch's gate sits at the input high level of the ipcalm architecture,
* section 2.1.
Ehalf        half_vbn   0        vbn        0   1
Vhalf_in     half_in    0        {vdd - 0.03}
Xhalf_load   vdd        half_out vdd        rppd          w=0.5u  l=3.55u  b=1  ps=0.18u
Xhalf_switch half_out   half_in  half_tail  0    sg13_lv_nmos  w=2u    l=0.13u
Xhalf_tail   half_tail  half_vbn 0          0    sg13_lv_nmos  w=2u    l=0.5u  m=2

* ----------------------------------------------------------------------------
* Open-loop copy
* ----------------------------------------------------------------------------

* The replica tails' gates sit on vbn_loop. Lbreak closes the loop for the
* operating point and opens it at every swept frequency, and Cbreak carries
* the injection, so both copies share one operating point. Xgates puts a copy
* of the tails on vbn_open, with drains and sources held at the closed cell's
* levels, so that the amplifier still drives the tails' gate capacitance.
Xopen    vbn_open  vdd       0  vbn_loop  ipcalm_rbias_1_open
Crail_o  vbn_open  0         {crail}
Xgates   vbn_open  load_tail load_mid  0  ipcalm_rbias_1_gates
Bload_t  load_tail 0         v = v(xbias.rep_tail)
Bload_m  load_mid  0         v = v(xbias.rep_mid)
Lbreak   vbn_open  vbn_loop  1g
Cbreak   vbn_loop  inject    1
Vinject  inject    0         dc 0  ac 1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
op
let vdd_v = v(vdd)
let vbn_v = v(vbn)
let vref_v = v(xbias.vref)
let rep_v = v(xbias.rep)
let mir_v = v(xbias.mir)
let swing_v = vdd_v - rep_v
let swing_error_pct = abs(swing_v - vdd_v / 3) / (vdd_v / 3) * 100
let idd_ua = i(vcell) * 1e6
let vbn_open_v = v(vbn_open)
let cell_swing_v = vdd_v - v(half_out)
print vdd_v vbn_v vref_v rep_v mir_v swing_v swing_error_pct idd_ua vbn_open_v cell_swing_v

if crail > 0
  set wr_singlescale
  set wr_vecnames

  * Loop gain and amplifier gain
  ac dec 20 1 100g
  let loop_gain = -v(vbn_open) / v(vbn_loop)
  let amp_gain = v(vbn_open) / v(xopen.rep)
  wrdata rbias_ac.txt loop_gain amp_gain

  * Start-up from a VDD ramp, uic holding every node at 0 V at the start
  tran 1n 3u uic
  wrdata rbias_tran.txt v(vbn)
end
.endc

.end
