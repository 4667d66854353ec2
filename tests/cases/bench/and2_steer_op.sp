ipcalm AND2 lower-pair drain currents, schematic operating point
* ============================================================================
* and2_steer_op.sp    device currents of the lower pair in every state
* ============================================================================

* The test supplies the corner, the replica's netlist and the AND2's
* schematic written for ngspice, whose lower devices are XMN_B and XMN_BN.
.param in_high = {vdd - 0.03}
.param in_low  = {vdd - 0.30}

Vdd       vdd          0  {vdd}
Vss       vss          0  0
Xbias     vbn          vdd_replica  vss  ipcalm_rbias_1
Ereplica  vdd_replica  0  vdd  0  1

Vsel_a  sel_a  0  0
Vsel_b  sel_b  0  0
Ba      a      0  v = in_low  + (in_high - in_low) * v(sel_a)
Ba_n    a_n    0  v = in_high - (in_high - in_low) * v(sel_a)
Bb      b      0  v = in_low  + (in_high - in_low) * v(sel_b)
Bb_n    b_n    0  v = in_high - (in_high - in_low) * v(sel_b)
Xdut    a  a_n  b  b_n  y  y_n  vbn  vdd  vss  ipcalm_and2_1

* every input state, A then B
.control
foreach b 0 1
  foreach a 0 1
    alter vsel_a dc = $a
    alter vsel_b dc = $b
    op
    let drain_b = @n.xdut.xmn_b.nsg13_lv_nmos[ids] * 1e6
    let drain_bn = @n.xdut.xmn_bn.nsg13_lv_nmos[ids] * 1e6
    echo drain_b_ua_$a$b = $&drain_b
    echo drain_bn_ua_$a$b = $&drain_bn
  end
end
.endc

.end
