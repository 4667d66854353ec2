ipcalm buffer chain bench
* ============================================================================
* buf.sp              static levels, delay and 1010 rate of ipcalm_buf_1
* ============================================================================

* buf.py supplies bit (the bit time), ramp, tstop and tmax.
.param in_high = {vdd - 0.03}
.param in_low  = {vdd - 0.30}

.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* ----------------------------------------------------------------------------
* Supply and replica bias
* ----------------------------------------------------------------------------

* Vcell senses the first stage's own supply current. One replica biases every
* stage, and its upper load takes its supply through Vrep.
Vdd    vdd   0           {vdd}
Vss    vss   0           0
Vcell  vdd   vdd_cell    0
Vrep   vdd   rep_supply  0
Xbias  vbn   vdd  vss  rep_supply  ipcalm_rbias_1_sensed

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* sel 0 is a logic 0 on (d0, d0_n). In the transient sel toggles every bit,
* starting from 0, and its crossings lie exactly one bit apart.
Vsel   sel   0   dc 0  pulse(0 1 {bit} {ramp} {ramp} {bit - ramp} {2 * bit})
Bin    d0    0   v = in_low  + (in_high - in_low) * v(sel)
Bin_n  d0_n  0   v = in_high - (in_high - in_low) * v(sel)

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------

* X1 is the cell whose static figures are printed, X3 the stage whose delay is
* measured and X4 the last output. X5 loads X4.
X1  d0  d0_n  d1  d1_n  vbn  vdd_cell  vss  ipcalm_buf_1
X2  d1  d1_n  d2  d2_n  vbn  vdd       vss  ipcalm_buf_1
X3  d2  d2_n  d3  d3_n  vbn  vdd       vss  ipcalm_buf_1
X4  d3  d3_n  d4  d4_n  vbn  vdd       vss  ipcalm_buf_1
X5  d4  d4_n  d5  d5_n  vbn  vdd       vss  ipcalm_buf_1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

* Static levels, [0] a logic 0 in, [1] a logic 1
dc vsel 0 1 1
let y_zero_v    = v(d1)[0]
let y_one_v     = v(d1)[1]
let y_n_zero_v  = v(d1_n)[1]
let y_n_one_v   = v(d1_n)[0]
let idd_zero_ua = i(vcell)[0] * 1e6
let idd_one_ua  = i(vcell)[1] * 1e6
let irep_zero_ua = i(vrep)[0] * 1e6
let irep_one_ua  = i(vrep)[1] * 1e6
let last_zero_v = v(d4)[0] - v(d4_n)[0]
let last_one_v  = v(d4)[1] - v(d4_n)[1]
print y_zero_v y_one_v y_n_zero_v y_n_one_v
print idd_zero_ua idd_one_ua irep_zero_ua irep_one_ua
print last_zero_v last_one_v

* 1010 pattern
tran $&tmax $&tstop 0 $&tmax
let diff2 = v(d2) - v(d2_n)
let diff3 = v(d3) - v(d3_n)
let diff4 = v(d4) - v(d4_n)
wrdata buf_tran.txt diff2 diff3 diff4
.endc

.end
