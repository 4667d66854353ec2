ipcalm buffer fast-corner operating point
* ============================================================================
* buf_fast.sp         tail current and output levels of ipcalm_buf_1
* ============================================================================

.param sites   = 11
.param in_high = {vdd - 0.03}
.param in_low  = {vdd - 0.30}

* .csparam makes sites visible to the control section.
.csparam sites = {sites}

* ----------------------------------------------------------------------------
* Supply, inputs and cell
* ----------------------------------------------------------------------------

* Vcell senses the cell's own supply current.
Vdd    vdd   0         {vdd}
Vss    vss   0         0
Vcell  vdd   vdd_cell  0

* sel 0 is A low, sel 1 is A high
Vsel   sel   0         0
Ba     a     0         v = in_low  + (in_high - in_low) * v(sel)
Ba_n   a_n   0         v = in_high - (in_high - in_low) * v(sel)

Xdut   a  a_n  y  y_n  vbn  vdd_cell  vss  ipcalm_buf_1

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

.control
dc vsel 0 1 1

let itail_alow_ua  = i(vcell)[0] * 1e6
let itail_ahigh_ua = i(vcell)[1] * 1e6
let itail_ua = vecmax(i(vcell)) * 1e6
let itail_per_site_ua = itail_ua / sites
let iref_ua = 2 * i(vrep)[1] * 1e6
let vbn_sense_v = v(vbn_sense)[1]
let vbn_v = v(vbn)[1]
print itail_alow_ua itail_ahigh_ua itail_ua itail_per_site_ua iref_ua vbn_v vbn_sense_v

let y_ahigh_v   = v(y)[1]
let y_n_ahigh_v = v(y_n)[1]
let y_alow_v    = v(y)[0]
let y_n_alow_v  = v(y_n)[0]
print y_ahigh_v y_n_ahigh_v y_alow_v y_n_alow_v
.endc

.end
