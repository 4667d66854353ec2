ipcalm two-level headroom and steering on the replica's VBN
* ============================================================================
* headroom.sp         AND2 node voltages and lower-pair steering
* ============================================================================

* The corner, vdd, the replica's netlists, two_level.inc and the AND2's
* upper_w, upper_ng, lower_w, lower_ng, structure and shift come from
* bench/headroom.py. shift lowers both lower inputs by an ideal level shift.
.param in_high = {vdd - 0.03}
.param in_low  = {vdd - 0.30}

* ----------------------------------------------------------------------------
* Supply, inputs and AND2
* ----------------------------------------------------------------------------

* Vload_y and Vload_y_n sense each load's current.
Vdd       vdd  0         {vdd}
Vss       vss  0         0
Vload_y   vdd  load_y    0
Vload_y_n vdd  load_y_n  0

* sel 0 is the input low, sel 1 the input high
Vsel_a  sel_a  0  0
Vsel_b  sel_b  0  0
Ba      a      0  v = in_low  + (in_high - in_low) * v(sel_a)
Ba_n    a_n    0  v = in_high - (in_high - in_low) * v(sel_a)
Bb      b      0  v = in_low  + (in_high - in_low) * v(sel_b) - shift
Bb_n    b_n    0  v = in_high - (in_high - in_low) * v(sel_b) - shift

.if (structure == 1)
Xdut  a a_n b b_n y y_n vbn load_y load_y_n vdd vss  and2_pair
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
.elseif (structure == 2)
Xdut  a a_n b b_n y y_n vbn load_y load_y_n vdd vss  and2_pair_matched
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
.elseif (structure == 3)
Xdut  a a_n b b_n y y_n vbn load_y load_y_n vdd vss  and2_device
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
.else
Xdut  a a_n b b_n y y_n vbn load_y load_y_n vdd vss  and2_plain
+ upper_w={upper_w} upper_ng={upper_ng} lower_w={lower_w} lower_ng={lower_ng}
.endif

* A copy of the tail on the same VBN whose drain is swept for its
* saturation voltage.
Vcopy  copy  0    0
Xcopy  copy  vbn  vss  vss  sg13_lv_nmos  w=2u l=0.5u m=2

* ----------------------------------------------------------------------------
* VBN fixture
* ----------------------------------------------------------------------------

* Xbias is the replica bias cell of the signoff fixture, fed from a copy of
* VDD so that its own current stays out of the cell's supply. Xsense is a
* second copy whose upper replica load takes its supply through Vrep.
Xbias     vbn          vdd_replica  vss  ipcalm_rbias_1
Ereplica  vdd_replica  0            vdd  0  1
Vrep      vdd          rep_supply   0
Xsense    vbn_sense    vdd          vss  rep_supply  ipcalm_rbias_1_sensed

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
let tail_lowest = 10

* every input state, a then b
foreach a 0 1
  foreach b 0 1
    alter vsel_a dc = $a
    alter vsel_b dc = $b
    op
    let i_b  = @n.xdut.xb.nsg13_lv_nmos[ids]
    let i_bn = @n.xdut.xbn.nsg13_lv_nmos[ids]
    if $b = 1
      let steer = 100 * i_b / (i_b + i_bn)
    else
      let steer = 100 * i_bn / (i_b + i_bn)
    end
    let tail = v(xdut.tail)
    let itail = (i_b + i_bn) * 1e6
    let swing = abs(v(y) - v(y_n))
    echo steer_pct_$a$b = $&steer
    echo tail_v_$a$b = $&tail
    echo itail_ua_$a$b = $&itail
    echo swing_v_$a$b = $&swing
    if tail < tail_lowest
      let tail_lowest = tail
    end

    * A = 1 passes the lower pair's leakage under B = 0 on to Y_N, so the
    * loads split the supply current as the lower pair does, less the upper
    * pair's share of that leakage.
    if $a = 1
      if $b = 0
        let steer_load = 100 * i(vload_y) / (i(vload_y) + i(vload_y_n))
        echo steer_load_pct_10 = $&steer_load
      end
    end
  end
end
echo tail_lowest_v = $&tail_lowest

* headroom in the state A = 1, B = 1
let out_high = v(y)
let out_low = v(y_n)
let upper_source = v(xdut.up)
let upper_vds = v(y_n) - v(xdut.up)
let lower_vds = v(xdut.up) - v(xdut.tail)
let tail = v(xdut.tail)
let tail_vdss = @n.xdut.xtl.nsg13_lv_nmos[vdss]
let itail = (i(vload_y) + i(vload_y_n)) * 1e6
let iref = 2 * i(vrep) * 1e6
let itail_ratio = itail / iref
let rep_tail = v(xbias.rep_tail)
let vbn_level = v(vbn)
let vbn_sense = v(vbn_sense)
echo out_high_v = $&out_high
echo out_low_v = $&out_low
echo upper_source_v = $&upper_source
echo upper_vds_v = $&upper_vds
echo lower_vds_v = $&lower_vds
echo tail_v = $&tail
echo tail_vdss_v = $&tail_vdss
echo itail_ua = $&itail
echo iref_ua = $&iref
echo itail_ratio = $&itail_ratio
echo rep_tail_v = $&rep_tail
echo vbn_v = $&vbn_level
echo vbn_sense_v = $&vbn_sense
set rep_tail_level = $&rep_tail

* The tail copy's current at the replica's tail drain, and the drain voltage
* at which it has fallen by 2%.
dc vcopy 0 0.8 0.5m
let icopy = -i(vcopy)
meas dc icopy_ref find icopy at=$rep_tail_level
let icopy_target = 0.98 * icopy_ref
meas dc tail_vsat2 when icopy=$&icopy_target cross=1
let icopy_ua = icopy_ref * 1e6
echo tail_icopy_ua = $&icopy_ua
echo tail_vsat2_v = $&tail_vsat2
.endc

.end
