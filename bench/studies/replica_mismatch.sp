ipcalm replica half-cell swing under device mismatch
* ============================================================================
* replica_mismatch.sp swing spread of replica and full half-cells
* ============================================================================

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------

* The slow corner is the same deck with mos_ss_mismatch, 125 C and 1.08 V.
.lib cornerMOSlv.lib mos_tt_mismatch
.temp 25
.param vdd=1.2

Vdd  vdd  0  {vdd}
Vref ref  0  {2 * vdd / 3}

* ----------------------------------------------------------------------------
* Nominal half-cells and ideal bias loops
* ----------------------------------------------------------------------------

* mm_ok=0 keeps these devices at their mean, so each VBN is the same in every
* sample. The loop outputs are bounded to the rails because an unbounded
* high-gain source converged to a VBN of -7 kV held up by gate current.
Xload_q0   outq0   0      vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  mm_ok=0
Xswitch_q0 outq0   vdd    tailq0  0    sg13_lv_nmos  w=0.5u   l=0.13u  mm_ok=0
Xtail_q0   tailq0  vbnq   srcq0   0    sg13_lv_nmos  w=1u     l=0.5u   mm_ok=0
Vsense_q0  srcq0   0      0
Bloop_q    vbnq    0      v = {vdd / 2} * (1 + tanh(1e3 * (v(outq0) - v(ref))))

Xload_f0   outf0   0      vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  mm_ok=0
Xswitch_f0 outf0   vdd    tailf0  0    sg13_lv_nmos  w=2u     l=0.13u  mm_ok=0
Xtail_f0   tailf0  vbnf   srcf0   0    sg13_lv_nmos  w=4u     l=0.5u   mm_ok=0
Vsense_f0  srcf0   0      0
Bloop_f    vbnf    0      v = {vdd / 2} * (1 + tanh(1e3 * (v(outf0) - v(ref))))

* ----------------------------------------------------------------------------
* Sampled half-cells
* ----------------------------------------------------------------------------

Xload_q    outq    0      vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u
Xswitch_q  outq    vdd    tailq   0    sg13_lv_nmos  w=0.5u   l=0.13u
Xtail_q    tailq   vbnq   0       0    sg13_lv_nmos  w=1u     l=0.5u

Xload_f    outf    0      vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u
Xswitch_f  outf    vdd    tailf   0    sg13_lv_nmos  w=2u     l=0.13u
Xtail_f    tailf   vbnf   0       0    sg13_lv_nmos  w=4u     l=0.5u

* ----------------------------------------------------------------------------
* Monte Carlo
* ----------------------------------------------------------------------------

.control
set num_threads=1
let samples = 100
let sample = 0

* Every sample is drawn by reset after the seed, never at the first parse.
setseed 1
set curplot = new
set results = $curplot
let quarter = unitvec(samples)
let full = unitvec(samples)

dowhile sample < samples
  reset
  op
  set point = $curplot
  setplot $results
  let quarter[sample] = {$point}.vdd - {$point}.outq
  let full[sample] = {$point}.vdd - {$point}.outf
  let vbn_quarter_v = {$point}.vbnq
  let vbn_full_v = {$point}.vbnf
  let itail_quarter_ua = {$point}.vsense_q0#branch * 1e6
  let itail_full_ua = {$point}.vsense_f0#branch * 1e6
  let sample = sample + 1
end

let quarter_mean_v = mean(quarter)
let quarter_sigma_mv = sqrt(mean((quarter - quarter_mean_v)^2) * samples / (samples - 1)) * 1e3
let full_mean_v = mean(full)
let full_sigma_mv = sqrt(mean((full - full_mean_v)^2) * samples / (samples - 1)) * 1e3
print vbn_quarter_v itail_quarter_ua vbn_full_v itail_full_ua
print quarter_mean_v quarter_sigma_mv
print full_mean_v full_sigma_mv
.endc

.end
