ipcalm fill VBN decoupling and leakage bench
* ============================================================================
* fill.sp             VBN decoupling and supply current of the fill cells
* ============================================================================

* ----------------------------------------------------------------------------
* Bias of a drive 1 tail at 100 uA
* ----------------------------------------------------------------------------

Itail  0     gate  100u
Xtail  gate  gate  0  0  sg13_lv_nmos  w=4u  l=0.5u

* The buffer copies the tail's gate voltage onto VBN without loading it, so
* each cell's own VBN source carries only that cell's current.
Ebuf   bias  0     gate  0  1

* ----------------------------------------------------------------------------
* Fill cells, each on sources of its own
* ----------------------------------------------------------------------------

Vdd1   vdd1  0     {vdd}
Vss1   vss1  0     0
Vbn1   vbn1  bias  0
X1     vbn1  vdd1  vss1  ipcalm_fill_1

Vdd2   vdd2  0     {vdd}
Vss2   vss2  0     0
Vbn2   vbn2  bias  0
X2     vbn2  vdd2  vss2  ipcalm_fill_2

Vdd4   vdd4  0     {vdd}
Vss4   vss4  0     0
Vstep  vbn4  bias  dc 0  ac 1  pwl(0 0  1n 0  2n 10m)
X4     vbn4  vdd4  vss4  ipcalm_fill_4

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* i(vstep) is the current leaving the capacitor, hence the minus signs below.
.control
op
let vbn_v = v(bias)
print vbn_v

* Largest supply current of any source of any fill cell
let leak = 0
foreach source vdd1 vss1 vbn1 vdd2 vss2 vbn2 vdd4 vss4 vstep
  let current = abs(i($source))
  if current > leak
    let leak = current
  end
end
let leak_na = leak * 1e9
print leak_na

* Capacitance at 100 MHz
ac lin 1 100meg 100meg
let cbias_ff = -imag(i(vstep)) / (2 * pi * 100e6) * 1e15
print cbias_ff

* Charge drawn by a 10 mV step, less the leakage that flows throughout
tran 5p 4n
meas tran ibase find i(vstep) at=0.9n
meas tran qstep integ i(vstep) from=1n to=4n
let cbias_q_ff = -(qstep - ibase * 3n) / 10m * 1e15
print cbias_q_ff
.endc

.end
