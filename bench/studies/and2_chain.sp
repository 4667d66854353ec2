ipcalm AND2 chain driven on its lower input
* ============================================================================
* and2_chain.sp       pair and single-ended crossings of an AND2 chain
* ============================================================================

* The corner, vdd, the replica's netlist, two_level.inc and the AND2's
* upper_w, upper_ng, lower_w, lower_ng and structure come from
* bench/headroom.py. Every A sits at logic 1, so every stage passes B on.
.param in_high = {vdd - 0.03}
.param in_low  = {vdd - 0.30}

* ----------------------------------------------------------------------------
* Supply, inputs and chain
* ----------------------------------------------------------------------------

Vdd  vdd  0  {vdd}
Vss  vss  0  0
Va   a    0  {in_high}
Va_n a_n  0  {in_low}

* B of the first stage rises at 0.2 ns and falls at 1.2 ns, every 2 ns.
Vb   b_1    0  pulse({in_low}  {in_high} 0.2n 30p 30p 0.97n 2n)
Vb_n b_n_1  0  pulse({in_high} {in_low}  0.2n 30p 30p 0.97n 2n)

.if (structure == 1)
X1  a a_n b_1 b_n_1 b_2   b_n_2   vbn vdd vdd vdd vss  and2_pair
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X2  a a_n b_2 b_n_2 b_3   b_n_3   vbn vdd vdd vdd vss  and2_pair
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X3  a a_n b_3 b_n_3 b_4   b_n_4   vbn vdd vdd vdd vss  and2_pair
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X4  a a_n b_4 b_n_4 y_4   y_n_4   vbn vdd vdd vdd vss  and2_pair
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
.elseif (structure == 2)
X1  a a_n b_1 b_n_1 b_2   b_n_2   vbn vdd vdd vdd vss  and2_pair_matched
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X2  a a_n b_2 b_n_2 b_3   b_n_3   vbn vdd vdd vdd vss  and2_pair_matched
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X3  a a_n b_3 b_n_3 b_4   b_n_4   vbn vdd vdd vdd vss  and2_pair_matched
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X4  a a_n b_4 b_n_4 y_4   y_n_4   vbn vdd vdd vdd vss  and2_pair_matched
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
.elseif (structure == 3)
X1  a a_n b_1 b_n_1 b_2   b_n_2   vbn vdd vdd vdd vss  and2_device
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X2  a a_n b_2 b_n_2 b_3   b_n_3   vbn vdd vdd vdd vss  and2_device
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X3  a a_n b_3 b_n_3 b_4   b_n_4   vbn vdd vdd vdd vss  and2_device
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X4  a a_n b_4 b_n_4 y_4   y_n_4   vbn vdd vdd vdd vss  and2_device
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
.else
X1  a a_n b_1 b_n_1 b_2   b_n_2   vbn vdd vdd vdd vss  and2_plain
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X2  a a_n b_2 b_n_2 b_3   b_n_3   vbn vdd vdd vdd vss  and2_plain
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X3  a a_n b_3 b_n_3 b_4   b_n_4   vbn vdd vdd vdd vss  and2_plain
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
X4  a a_n b_4 b_n_4 y_4   y_n_4   vbn vdd vdd vdd vss  and2_plain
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

* The third stage's input is b_3 and its output b_4. Each single-ended
* output is timed at the middle of its own levels, read just before the
* edge and just before the next one.
.control
tran 0.5p 4.3n 0 0.5p
let pair_in = v(b_3) - v(b_n_3)
let pair_out = v(b_4) - v(b_n_4)

meas tran in_rise when pair_in=0 rise=2
meas tran out_rise when pair_out=0 rise=2
meas tran in_fall when pair_in=0 fall=2
meas tran out_fall when pair_out=0 fall=2

meas tran y_low_1 find v(b_4) at=2.15n
meas tran y_high find v(b_4) at=3.15n
meas tran y_low_2 find v(b_4) at=4.15n
meas tran y_n_high_1 find v(b_n_4) at=2.15n
meas tran y_n_low find v(b_n_4) at=3.15n
meas tran y_n_high_2 find v(b_n_4) at=4.15n
let y_rise_mid = (y_low_1 + y_high) / 2
let y_fall_mid = (y_high + y_low_2) / 2
let y_n_fall_mid = (y_n_high_1 + y_n_low) / 2
let y_n_rise_mid = (y_n_low + y_n_high_2) / 2

meas tran y_rise when v(b_4)=$&y_rise_mid rise=1 td=2.15n
meas tran y_n_fall when v(b_n_4)=$&y_n_fall_mid fall=1 td=2.15n
meas tran y_fall when v(b_4)=$&y_fall_mid fall=1 td=3.15n
meas tran y_n_rise when v(b_n_4)=$&y_n_rise_mid rise=1 td=3.15n

let rise_delay = (out_rise - in_rise) * 1e12
let rise_y_offset = (y_rise - out_rise) * 1e12
let rise_y_n_offset = (y_n_fall - out_rise) * 1e12
let fall_delay = (out_fall - in_fall) * 1e12
let fall_y_offset = (y_fall - out_fall) * 1e12
let fall_y_n_offset = (y_n_rise - out_fall) * 1e12
let swing = y_high - y_low_1
let swing_n = y_n_high_1 - y_n_low
echo rise_delay_ps = $&rise_delay
echo rise_y_offset_ps = $&rise_y_offset
echo rise_y_n_offset_ps = $&rise_y_n_offset
echo fall_delay_ps = $&fall_delay
echo fall_y_offset_ps = $&fall_y_offset
echo fall_y_n_offset_ps = $&fall_y_n_offset
echo y_swing_v = $&swing
echo y_n_swing_v = $&swing_n
.endc

.end
