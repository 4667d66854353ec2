ipcalm buffer delay at one Liberty grid point, ngspice measures
* ============================================================================
* buf_delay_check_0p25.sp A to Y at 0.25 ns and 10 fF, by .meas
* ============================================================================

* An input transition of 0.25 ns between the 20% and 80% points of the
* VDD - 0.30 V to VDD - 0.03 V swing is a straight ramp of 0.41667 ns.
Vdd       vdd          0     1.2
Vss       vss          0     0
Xbias     vbn          VDD_REPLICA  vss  ipcalm_rbias_1
Ereplica  VDD_REPLICA  0     vdd  0  1
Va        a            0     pwl(0 0.90 0.1n 0.90 0.51667n 1.17 3.1n 1.17 3.51667n 0.90)
Va_n      a_n          0     pwl(0 1.17 0.1n 1.17 0.51667n 0.90 3.1n 0.90 3.51667n 1.17)
Xdut      a  a_n  y  y_n  vbn  vdd  vss  ipcalm_buf_1
Cy        y            0     10f
Cy_n      y_n          0     10f

.control
tran 1p 6n 0 1p
meas tran y_low  find v(y) at=0.1n
meas tran y_high find v(y) at=3.1n
let y_mid = (y_low + y_high) / 2
meas tran rise_s trig v(a) val=1.035 rise=1 targ v(y) val=$&y_mid rise=1
meas tran fall_s trig v(a) val=1.035 fall=1 targ v(y) val=$&y_mid fall=1
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
print y_low y_high rise_ps fall_ps
.endc

.end
