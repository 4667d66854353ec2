ipcalm replica bias loop step bench
* ============================================================================
* rbias_step.sp       closed-loop step of the ipcalm_rbias_1 bias loop
* ============================================================================

* Tight tolerances resolve an overshoot of a few uV on a 5 mV step.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.param step_at = 1n
.param step_v  = 5m

* ----------------------------------------------------------------------------
* Loop closed through a step source
* ----------------------------------------------------------------------------

* The step is added in series with the replica tails' gates, which still
* load VBN through Vkick, so VBN answers with -T/(1+T) of the loop gain T that
* rbias.sp measures. A current step into VBN or a step of VREF would add zeros
* of the VBN node or of the amplifier's other input.
Vdd    vdd   0         {vdd}
Xstep  vbn   vdd       0  vbn_loop  ipcalm_rbias_1_open
Crail  vbn   0         {crail}
Vkick  vbn_loop  vbn   pwl(0 0  {step_at} 0  {step_at + 1p} {step_v})

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
tran 1p 20n
wrdata rbias_step.txt v(vbn)
.endc

.end
