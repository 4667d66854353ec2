ipcalm tail current against a local VSS rise
* ============================================================================
* vss_drop.sp         tail current loss per mV of local VSS rise
* ============================================================================

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------

* The slow corner is the same deck with mos_ss and 125 C.
.lib cornerMOSlv.lib mos_tt
.temp 25

* ----------------------------------------------------------------------------
* Drive 1 tail
* ----------------------------------------------------------------------------

* The bulk follows the source because the row's substrate ties sit on the
* same local VSS rail. Xbody keeps its bulk on the global VSS for comparison.
Vgate   gate   0      0.55
Vlocal  local  0      0
Vdrain  drain  local  0.40
Xtail   drain  gate   local  local  sg13_lv_nmos  w=4u  l=0.5u
Vdrain2 drain2 local  0.40
Xbody   drain2 gate   local  0      sg13_lv_nmos  w=4u  l=0.5u

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
set num_threads=1

dc vgate 0.3 0.8 0.5m
meas dc vbn_v when i(vdrain)=-100u
alter vgate dc = $&vbn_v
op
let itail_ua = -i(vdrain) * 1e6
print itail_ua
set itail = $&itail_ua

foreach mv 5 10 20
  alter vlocal dc = $mv * 1e-3
  op
  let loss = (1 + i(vdrain) * 1e6 / $itail) * 100 / $mv
  let loss_body = (1 + i(vdrain2) * 1e6 / $itail) * 100 / $mv
  echo loss_pct_per_mv_$mv = $&loss
  echo loss_body_pct_per_mv_$mv = $&loss_body
end
.endc

.end
