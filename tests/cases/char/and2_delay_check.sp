ipcalm AND2 delay at one Liberty grid point, ngspice measures
* ============================================================================
* and2_delay_check.sp B to Y_N at 0.06 ns and 5 fF, by .meas
* ============================================================================

* An input transition of 0.06 ns between the 20% and 80% points of the
* VDD - 0.30 V to VDD - 0.03 V swing is a straight ramp of 0.10 ns. A sits
* at logic 1, so B passes to Y_N through the lower pair. rshunt is the
* characteriser's, which the floating NWell under the loads needs.
.option rshunt=1e12
Vdd       vdd          0     1.2
Vss       vss          0     0
Xbias     vbn          VDD_REPLICA  vss  ipcalm_rbias_1
Ereplica  VDD_REPLICA  0     vdd  0  1
Va        a            0     1.17
Va_n      a_n          0     0.90
Vb        b            0     pwl(0 0.90 0.1n 0.90 0.2n 1.17 3.1n 1.17 3.2n 0.90)
Vb_n      b_n          0     pwl(0 1.17 0.1n 1.17 0.2n 0.90 3.1n 0.90 3.2n 1.17)
Xdut      a  a_n  b  b_n  y  y_n  vbn  vdd  vss  ipcalm_and2_1
Cy        y            0     5f
Cy_n      y_n          0     5f

.control
tran 1p 6n 0 1p
meas tran y_n_high find v(y_n) at=0.1n
meas tran y_n_low  find v(y_n) at=3.1n
let y_n_mid = (y_n_high + y_n_low) / 2
meas tran fall_s trig v(b) val=1.035 rise=1 targ v(y_n) val=$&y_n_mid fall=1
meas tran rise_s trig v(b) val=1.035 fall=1 targ v(y_n) val=$&y_n_mid rise=1
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
print y_n_high y_n_low rise_ps fall_ps
.endc

.end
