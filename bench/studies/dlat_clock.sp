ipcalm D latch from its clock
* ============================================================================
* dlat_clock.sp       clock to Q pair and single-ended crossings of a latch
* ============================================================================

* The corner, vdd, the replica's netlist, the buffer's schematic,
* two_level.inc and the latch's upper_w, upper_ng, lower_w and lower_ng come
* from bench/headroom.py.
.param in_high = {vdd - 0.03}
.param in_low  = {vdd - 0.30}

* ----------------------------------------------------------------------------
* Supply, inputs and latch
* ----------------------------------------------------------------------------

Vdd  vdd  0  {vdd}
Vss  vss  0  0

* The clock reaches the latch through a buffer, so that its edge is a cell's.
* It falls at 1 ns and 3 ns and rises at 2 ns and 4 ns. D falls at 1.5 ns
* and rises at 3.5 ns, while the latch holds, so Q falls after the clock edge
* at 2 ns and rises after the one at 4 ns.
Vclk    clk_in    0  pulse({in_high} {in_low}  1.0n 30p 30p 0.97n 2n)
Vclk_n  clk_n_in  0  pulse({in_low}  {in_high} 1.0n 30p 30p 0.97n 2n)
Vd      d         0  pulse({in_high} {in_low}  1.5n 30p 30p 1.97n 4n)
Vd_n    d_n       0  pulse({in_low}  {in_high} 1.5n 30p 30p 1.97n 4n)
Xclock  clk_in clk_n_in clk clk_n vbn vdd vss  ipcalm_buf_1

Xdut  d d_n clk clk_n q q_n vbn vdd vdd vdd vss  dlat
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}

* Q drives one buffer input
Xload   q q_n out out_n vbn vdd vss  ipcalm_buf_1

* ----------------------------------------------------------------------------
* VBN fixture
* ----------------------------------------------------------------------------

Xbias     vbn          vdd_replica  vss  ipcalm_rbias_1
Ereplica  vdd_replica  0            vdd  0  1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
tran 0.5p 5.0n 0 0.5p
let pair_clk = v(clk) - v(clk_n)
let pair_q = v(q) - v(q_n)

meas tran clk_edge_1 when pair_clk=0 rise=1 td=1.7n
meas tran q_edge_1 when pair_q=0 fall=1 td=1.7n
meas tran clk_edge_2 when pair_clk=0 rise=1 td=3.7n
meas tran q_edge_2 when pair_q=0 rise=1 td=3.7n

meas tran q_high_1 find v(q) at=1.95n
meas tran q_low find v(q) at=3.95n
meas tran q_high_2 find v(q) at=4.95n
meas tran q_n_low_1 find v(q_n) at=1.95n
meas tran q_n_high find v(q_n) at=3.95n
meas tran q_n_low_2 find v(q_n) at=4.95n
let q_fall_mid = (q_high_1 + q_low) / 2
let q_rise_mid = (q_low + q_high_2) / 2
let q_n_rise_mid = (q_n_low_1 + q_n_high) / 2
let q_n_fall_mid = (q_n_high + q_n_low_2) / 2

meas tran q_fall when v(q)=$&q_fall_mid fall=1 td=1.95n
meas tran q_n_rise when v(q_n)=$&q_n_rise_mid rise=1 td=1.95n
meas tran q_rise when v(q)=$&q_rise_mid rise=1 td=3.95n
meas tran q_n_fall when v(q_n)=$&q_n_fall_mid fall=1 td=3.95n

let qfall_delay = (q_edge_1 - clk_edge_1) * 1e12
let qfall_q_offset = (q_fall - q_edge_1) * 1e12
let qfall_q_n_offset = (q_n_rise - q_edge_1) * 1e12
let qrise_delay = (q_edge_2 - clk_edge_2) * 1e12
let qrise_q_offset = (q_rise - q_edge_2) * 1e12
let qrise_q_n_offset = (q_n_fall - q_edge_2) * 1e12
let swing = q_high_1 - q_low
let swing_n = q_n_high - q_n_low_1
echo qfall_delay_ps = $&qfall_delay
echo qfall_q_offset_ps = $&qfall_q_offset
echo qfall_q_n_offset_ps = $&qfall_q_n_offset
echo qrise_delay_ps = $&qrise_delay
echo qrise_q_offset_ps = $&qrise_q_offset
echo qrise_q_n_offset_ps = $&qrise_q_n_offset
echo q_swing_v = $&swing
echo q_n_swing_v = $&swing_n
.endc

.end
