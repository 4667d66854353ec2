ipcalm AND2 input capacitance
* ============================================================================
* and2_cin.sp         small-signal capacitance of every AND2 input
* ============================================================================

* The corner, vdd, the replica's netlist, two_level.inc and the AND2's
* upper_w, upper_ng, lower_w, lower_ng and structure come from
* bench/headroom.py.
.param in_high = {vdd - 0.03}
.param in_low  = {vdd - 0.30}

* ----------------------------------------------------------------------------
* Supply, inputs and AND2
* ----------------------------------------------------------------------------

* Xload is the next stage, whose B takes the output and whose A sits on the
* DC levels, out of the AC sources' reach.
Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vsel_a  sel_a  0  0
Vsel_b  sel_b  0  0
Ea      a_dc   0  vol = '{in_low}  + ({in_high} - {in_low}) * v(sel_a)'
Ea_n    a_n_dc 0  vol = '{in_high} - ({in_high} - {in_low}) * v(sel_a)'
Eb      b_dc   0  vol = '{in_low}  + ({in_high} - {in_low}) * v(sel_b)'
Eb_n    b_n_dc 0  vol = '{in_high} - ({in_high} - {in_low}) * v(sel_b)'
Va      a      a_dc    0 ac 0
Va_n    a_n    a_n_dc  0 ac 0
Vb      b      b_dc    0 ac 0
Vb_n    b_n    b_n_dc  0 ac 0

.if (structure == 1)
Xdut  a a_n b b_n y y_n vbn vdd vdd vdd vss  and2_pair
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
Xload a_dc a_n_dc y y_n out out_n vbn vdd vdd vdd vss  and2_pair
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
.elseif (structure == 2)
Xdut  a a_n b b_n y y_n vbn vdd vdd vdd vss  and2_pair_matched
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
Xload a_dc a_n_dc y y_n out out_n vbn vdd vdd vdd vss  and2_pair_matched
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
.elseif (structure == 3)
Xdut  a a_n b b_n y y_n vbn vdd vdd vdd vss  and2_device
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
Xload a_dc a_n_dc y y_n out out_n vbn vdd vdd vdd vss  and2_device
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
.else
Xdut  a a_n b b_n y y_n vbn vdd vdd vdd vss  and2_plain
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
Xload a_dc a_n_dc y y_n out out_n vbn vdd vdd vdd vss  and2_plain
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
.endif

* ----------------------------------------------------------------------------
* VBN fixture
* ----------------------------------------------------------------------------

Xbias     vbn          vdd_replica  vss  ipcalm_rbias_1
Ereplica  vdd_replica  0            vdd  0  1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Each input in turn takes the AC source, in every input state (a then b).
.control
set sep = "_"
foreach pin a a_n b b_n
  foreach a 0 1
    foreach b 0 1
      alter vsel_a dc = $a
      alter vsel_b dc = $b
      alter v$pin acmag = 1
      ac lin 1 1e9 1e9
      let cin = -imag(i(v$pin)) / (2 * pi * 1e9) * 1e15
      echo cin_ff_$pin$sep$a$b = $&cin
      alter v$pin acmag = 0
    end
  end
end
.endc

.end
