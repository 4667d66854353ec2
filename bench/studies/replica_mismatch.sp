ipcalm drive 1 half-cell swing on the replica under mismatch
* ============================================================================
* replica_mismatch.sp half-cell swing spread on the replica's VBN
* ============================================================================

* The corner (a mismatch library of the kit), vdd, the replica's netlist,
* samples, seed and the half-cell's load_mm, switch_mm and tail_mm come from
* bench/replica_mismatch.py. A device with mm_ok = 0 keeps its mean value in
* every sample.
.csparam samples = {samples}
.csparam seed    = {seed}

* ----------------------------------------------------------------------------
* Replica bias and a drive 1 half-cell on its VBN
* ----------------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Xbias   vbn   vdd   0     ipcalm_rbias_1

* The switch's gate sits at the input high level of the ipcalm architecture,
* section 2.1.
Vin     in    0     {vdd - 0.03}
Xload   vdd   out   vdd   rppd          w=0.5u  l=3.55u b=1 ps=0.18u mm_ok={load_mm}
Xswitch out   in    tail  0    sg13_lv_nmos  w=2u    l=0.13u mm_ok={switch_mm}
Xtail   tail  vbn   0     0    sg13_lv_nmos  w=2u    l=0.5u  m=2  mm_ok={tail_mm}

* ----------------------------------------------------------------------------
* Monte Carlo
* ----------------------------------------------------------------------------

* Every sample is drawn by reset after the seed, never at the first parse.
.control
set wr_singlescale
set wr_vecnames
setseed $&seed
set curplot = new
set results = $curplot
let sample_index = vector(samples)
let rep_swing_v = vector(samples)
let vref_v = vector(samples)
let half_swing_v = vector(samples)
let vbn_v = vector(samples)
let sample = 0

dowhile sample < samples
  reset
  op
  set point = $curplot
  setplot $results
  let rep_swing_v[sample] = {$point}.vdd - {$point}.xbias.rep
  let vref_v[sample] = {$point}.xbias.vref
  let half_swing_v[sample] = {$point}.vdd - {$point}.out
  let vbn_v[sample] = {$point}.vbn
  let sample = sample + 1
end

wrdata replica_mismatch.txt rep_swing_v vref_v half_swing_v vbn_v
.endc

.end
