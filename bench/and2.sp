ipcalm AND2 chain bench
* ============================================================================
* and2.sp             static levels, steering, delay and rate of ipcalm_and2_1
* ============================================================================

* and2.py supplies bit (the bit time), ramp, tstop and tmax, and a copy of
* the cell whose lower devices take their tail current through Vsteer_b and
* Vsteer_bn.
.param in_high = {vdd - 0.03}
.param in_low  = {vdd - 0.30}

.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* The NWell under the extracted loads has no tie inside the cell and floats
* at DC, so rshunt gives every node a path to ground for the operating point.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supply and replica bias
* ----------------------------------------------------------------------------

* Vcell senses the supply current of XA1, whose static figures are printed.
* One replica biases every stage, and its upper load takes its supply
* through Vrep.
Vdd    vdd   0           {vdd}
Vss    vss   0           0
Vcell  vdd   vdd_cell    0
Vrep   vdd   rep_supply  0
Xbias  vbn   vdd  vss  rep_supply  ipcalm_rbias_1_sensed

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* sel drives the switching input of both chains, side the B pair of XA1.
* In the transient sel toggles every bit, starting from 0, and side stays
* at 1. hold is the enabling level of every other input. The static states
* set force, not sel, because an operating point that ngspice reaches by its
* transient fallback takes a pulse source at its time-zero value.
Vsel   sel   0   dc 0  pulse(0 1 {bit} {ramp} {ramp} {bit - ramp} {2 * bit})
Vforce force 0   0
Vside  side  0   1
Bin    d0    0   v = in_low  + (in_high - in_low) * (v(sel) + v(force))
Bin_n  d0_n  0   v = in_high - (in_high - in_low) * (v(sel) + v(force))
Bs     s0    0   v = in_low  + (in_high - in_low) * v(side)
Bs_n   s0_n  0   v = in_high - (in_high - in_low) * v(side)
Vhold   hold    0  {in_high}
Vhold_n hold_n  0  {in_low}

* ----------------------------------------------------------------------------
* Chains
* ----------------------------------------------------------------------------

* Through A, every B at 1. XA3 is the stage whose delay is measured, XA4 the
* last output, and XA5 loads XA4.
XA1  d0  d0_n  s0    s0_n    a1  a1_n  vbn  vdd_cell  vss  ipcalm_and2_1
XA2  a1  a1_n  hold  hold_n  a2  a2_n  vbn  vdd       vss  ipcalm_and2_1
XA3  a2  a2_n  hold  hold_n  a3  a3_n  vbn  vdd       vss  ipcalm_and2_1
XA4  a3  a3_n  hold  hold_n  a4  a4_n  vbn  vdd       vss  ipcalm_and2_1
XA5  a4  a4_n  hold  hold_n  a5  a5_n  vbn  vdd       vss  ipcalm_and2_1

* Through B, every A at 1
XB1  hold  hold_n  d0  d0_n  b1  b1_n  vbn  vdd  vss  ipcalm_and2_1
XB2  hold  hold_n  b1  b1_n  b2  b2_n  vbn  vdd  vss  ipcalm_and2_1
XB3  hold  hold_n  b2  b2_n  b3  b3_n  vbn  vdd  vss  ipcalm_and2_1
XB4  hold  hold_n  b3  b3_n  b4  b4_n  vbn  vdd  vss  ipcalm_and2_1
XB5  hold  hold_n  b4  b4_n  b5  b5_n  vbn  vdd  vss  ipcalm_and2_1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

* Static levels of XA1 in every state (A then B), and both chains' last
* differential output with sel at 0 and at 1 while side is 1
foreach b 0 1
  foreach a 0 1
    alter vforce dc = $a
    alter vside dc = $b
    op
    let y_level = v(a1)
    let y_n_level = v(a1_n)
    let idd = i(vcell) * 1e6
    let irep = i(vrep) * 1e6
    let lower_b = i(v.xa1.vsteer_b) * 1e6
    let lower_bn = i(v.xa1.vsteer_bn) * 1e6
    echo y_v_$a$b = $&y_level
    echo y_n_v_$a$b = $&y_n_level
    echo idd_ua_$a$b = $&idd
    echo irep_ua_$a$b = $&irep
    echo lower_b_ua_$a$b = $&lower_b
    echo lower_bn_ua_$a$b = $&lower_bn
    if $b = 1
      let last_a = v(a4) - v(a4_n)
      let last_b = v(b4) - v(b4_n)
      echo last_a_v_$a = $&last_a
      echo last_b_v_$a = $&last_b
    end
  end
end
alter vforce dc = 0
alter vside dc = 1

* 1010 pattern through both chains
tran $&tmax $&tstop 0 $&tmax
let a_diff2 = v(a2) - v(a2_n)
let a_diff3 = v(a3) - v(a3_n)
let a_diff4 = v(a4) - v(a4_n)
let b_diff2 = v(b2) - v(b2_n)
let b_diff3 = v(b3) - v(b3_n)
let b_diff4 = v(b4) - v(b4_n)
wrdata and2_tran.txt a_diff2 a_diff3 a_diff4 b_diff2 b_diff3 b_diff4
.endc

.end
