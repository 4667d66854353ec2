ipcalm buffer load device
* ============================================================================
* buf_load.sp         drop across one triode load against its current
* ============================================================================

* Xload is one load of ipcalm_buf_1 (architecture, section 2.2). Iload draws
* the current swept.
Vdd    vdd  0    {vdd}
Iload  out  0    dc 0
Xload  out  0    vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u

.control
set wr_singlescale
set wr_vecnames
dc iload 0 200u 0.5u
let drop = v(vdd) - v(out)
wrdata buf_load.txt drop
.endc

.end
