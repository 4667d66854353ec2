ipcalm buffer chain small-signal gain
* ============================================================================
* buf_ac.sp           stage gain of the ipcalm_buf_1 chain against frequency
* ============================================================================

* The chain of buf.sp, with its input pair held at the crossing point
.param in_high = {vdd - 0.03}
.param in_low  = {vdd - 0.30}

Vdd    vdd   0           {vdd}
Vss    vss   0           0
Vrep   vdd   rep_supply  0
Xbias  vbn   vdd  vss  rep_supply  ipcalm_rbias_1_sensed

Vsel   sel   0   dc 0.5  ac 1
Bin    d0    0   v = in_low  + (in_high - in_low) * v(sel)
Bin_n  d0_n  0   v = in_high - (in_high - in_low) * v(sel)

X1  d0  d0_n  d1  d1_n  vbn  vdd  vss  ipcalm_buf_1
X2  d1  d1_n  d2  d2_n  vbn  vdd  vss  ipcalm_buf_1
X3  d2  d2_n  d3  d3_n  vbn  vdd  vss  ipcalm_buf_1
X4  d3  d3_n  d4  d4_n  vbn  vdd  vss  ipcalm_buf_1
X5  d4  d4_n  d5  d5_n  vbn  vdd  vss  ipcalm_buf_1

* Gain of the third stage, loaded by the fourth
.control
set wr_singlescale
set wr_vecnames
ac dec 50 100meg 100g
let gain = mag((v(d3) - v(d3_n)) / (v(d2) - v(d2_n)))
wrdata buf_ac.txt gain
.endc

.end
