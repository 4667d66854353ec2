ipcalm AND2 six-stage steering chain
* ============================================================================
* and2_steering.sp    static swing after every stage of two AND2 chains
* ============================================================================

* and2.py supplies the corner and the AND2's netlist. Each chain passes its
* input through six stages with the other input of every stage at logic 1,
* and a seventh stage loads the sixth.
.param in_high = {vdd - 0.03}
.param in_low  = {vdd - 0.30}

* The NWell under the extracted loads has no tie inside the cell and floats
* at DC, so rshunt gives every node a path to ground for the operating point.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supply, replica bias and inputs
* ----------------------------------------------------------------------------

Vdd       vdd          0  {vdd}
Vss       vss          0  0
Xbias     vbn          vdd_replica  vss  ipcalm_rbias_1
Ereplica  vdd_replica  0  vdd  0  1

Vsel    sel     0  0
Bin     d0      0  v = in_low  + (in_high - in_low) * v(sel)
Bin_n   d0_n    0  v = in_high - (in_high - in_low) * v(sel)
Vhold   hold    0  {in_high}
Vhold_n hold_n  0  {in_low}

* ----------------------------------------------------------------------------
* Chains
* ----------------------------------------------------------------------------

* through A, every B at 1
XA1  d0  d0_n  hold  hold_n  a1  na1  vbn  vdd  vss  ipcalm_and2_1
XA2  a1  na1  hold  hold_n  a2  na2  vbn  vdd  vss  ipcalm_and2_1
XA3  a2  na2  hold  hold_n  a3  na3  vbn  vdd  vss  ipcalm_and2_1
XA4  a3  na3  hold  hold_n  a4  na4  vbn  vdd  vss  ipcalm_and2_1
XA5  a4  na4  hold  hold_n  a5  na5  vbn  vdd  vss  ipcalm_and2_1
XA6  a5  na5  hold  hold_n  a6  na6  vbn  vdd  vss  ipcalm_and2_1
XA7  a6  na6  hold  hold_n  a7  na7  vbn  vdd  vss  ipcalm_and2_1

* through B, every A at 1
XB1  hold  hold_n  d0  d0_n  b1  nb1  vbn  vdd  vss  ipcalm_and2_1
XB2  hold  hold_n  b1  nb1  b2  nb2  vbn  vdd  vss  ipcalm_and2_1
XB3  hold  hold_n  b2  nb2  b3  nb3  vbn  vdd  vss  ipcalm_and2_1
XB4  hold  hold_n  b3  nb3  b4  nb4  vbn  vdd  vss  ipcalm_and2_1
XB5  hold  hold_n  b4  nb4  b5  nb5  vbn  vdd  vss  ipcalm_and2_1
XB6  hold  hold_n  b5  nb5  b6  nb6  vbn  vdd  vss  ipcalm_and2_1
XB7  hold  hold_n  b6  nb6  b7  nb7  vbn  vdd  vss  ipcalm_and2_1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Every output's level with a logic 0 in and with a logic 1 in. The
* complement of output a1 is na1, and y_v_1a6 is a6 with a logic 1 in.
.control
foreach level 0 1
  alter vsel dc = $level
  op
  foreach chain a b
    foreach stage 1 2 3 4 5 6
      let out = v($chain$stage)
      let out_n = v(n$chain$stage)
      echo y_v_$level$chain$stage = $&out
      echo y_n_v_$level$chain$stage = $&out_n
    end
  end
end
.endc

.end
