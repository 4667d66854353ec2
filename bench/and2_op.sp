ipcalm AND2 operating point
* ============================================================================
* and2_op.sp          tail current, output levels and steering of ipcalm_and2_1
* ============================================================================

* The test supplies the corner and a copy of the cell whose lower devices
* take their tail current through Vsteer_b and Vsteer_bn (bench/and2.py).

.param sites   = 22
.param in_high = {vdd - 0.03}
.param in_low  = {vdd - 0.30}

* .csparam makes sites visible to the control section.
.csparam sites = {sites}

* The NWell under the extracted loads has no tie inside the cell and floats
* at DC, so rshunt gives every node a path to ground for the operating point.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supply, inputs and cell
* ----------------------------------------------------------------------------

* Vcell senses the cell's own supply current.
Vdd    vdd   0         {vdd}
Vss    vss   0         0
Vcell  vdd   vdd_cell  0

* sel 0 is an input low, sel 1 an input high
Vsel_a sel_a 0         0
Vsel_b sel_b 0         0
Ba     a     0         v = in_low  + (in_high - in_low) * v(sel_a)
Ba_n   a_n   0         v = in_high - (in_high - in_low) * v(sel_a)
Bb     b     0         v = in_low  + (in_high - in_low) * v(sel_b)
Bb_n   b_n   0         v = in_high - (in_high - in_low) * v(sel_b)

Xdut   a  a_n  b  b_n  y  y_n  vbn  vdd_cell  vss  ipcalm_and2_1

* ----------------------------------------------------------------------------
* VBN fixture
* ----------------------------------------------------------------------------

* Xbias is the replica bias cell of the signoff fixture, fed from a copy of
* VDD so that its own current stays out of the cell's supply. Xsense is a
* second copy on a node of its own, whose upper replica load takes its supply
* through Vrep so that the replica's current can be read.
Xbias     VBN          VDD_REPLICA  VSS  ipcalm_rbias_1
Ereplica  VDD_REPLICA  0            VDD  0  1
Vrep   VDD        rep_supply  0
Xsense vbn_sense  VDD  VSS  rep_supply  ipcalm_rbias_1_sensed

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* every input state, A then B
.control
let itail_ua = 0
foreach b 0 1
  foreach a 0 1
    alter vsel_a dc = $a
    alter vsel_b dc = $b
    op
    let itail_state = i(vcell) * 1e6
    let y_level = v(y)
    let y_n_level = v(y_n)
    let irep_state = i(vrep) * 1e6
    let lower_b = i(v.xdut.vsteer_b) * 1e6
    let lower_bn = i(v.xdut.vsteer_bn) * 1e6
    echo itail_ua_$a$b = $&itail_state
    echo y_v_$a$b = $&y_level
    echo y_n_v_$a$b = $&y_n_level
    echo irep_ua_$a$b = $&irep_state
    echo lower_b_ua_$a$b = $&lower_b
    echo lower_bn_ua_$a$b = $&lower_bn
    if itail_state > itail_ua
      let itail_ua = itail_state
    end
  end
end

let itail_per_site = itail_ua / sites
let iref = 2 * i(vrep) * 1e6
let vbn_sense = v(vbn_sense)
let vbn_level = v(vbn)
echo itail_ua = $&itail_ua
echo itail_per_site_ua = $&itail_per_site
echo iref_ua = $&iref
echo vbn_v = $&vbn_level
echo vbn_sense_v = $&vbn_sense
.endc

.end
