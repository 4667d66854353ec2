ipcalm buffer load device
* ============================================================================
* buf_load.sp         drop across one rppd load against its current
* ============================================================================

* Xload is one load of ipcalm_buf_1 as the extraction writes it (architecture,
* section 2.2). The test supplies ipcalm_buf_1_load, a subcircuit of ends a
* and b and bulk bn. Iload draws the current swept.
Vdd    vdd  0    {vdd}
Iload  out  0    dc 0
Xload  vdd  out  vdd  ipcalm_buf_1_load

.control
set wr_singlescale
set wr_vecnames
dc iload 0 200u 0.5u
let drop = v(vdd) - v(out)
wrdata buf_load.txt drop
.endc

.end
