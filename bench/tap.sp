ipcalm tap VBN decoupling bench
* ============================================================================
* tap.sp              VBN decoupling capacitance of ipcalm_tap_1
* ============================================================================

* ----------------------------------------------------------------------------
* Bias of a drive 1 tail at 100 uA
* ----------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Itail  0     gate  100u
Xtail  gate  gate  0  0  sg13_lv_nmos  w=4u  l=0.5u

* The buffer copies the tail's gate voltage onto VBN without loading it, so
* only the tap is charged through Vstep.
Ebuf   bias  0     gate  0  1
Vstep  vbn   bias  dc 0  ac 1  pwl(0 0  1n 0  2n 10m)

Xdut   vbn   vdd   0  ipcalm_tap_1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* i(vstep) is the current leaving the tap, hence the minus signs below.
.control
op
let vbn_v = v(vbn)
print vbn_v

* Capacitance at 100 MHz
ac lin 1 100meg 100meg
let cbias_ff = -imag(i(vstep)) / (2 * pi * 100e6) * 1e15
print cbias_ff

* Charge drawn by a 10 mV step
tran 5p 4n
meas tran qstep integ i(vstep) from=1n to=4n
let cbias_q_ff = -qstep / 10m * 1e15
print cbias_q_ff
.endc

.end
