=====================
Liberty and Verilog
=====================

1 Characterisation
==================

The Liberty files ``lib/ipcalm_typ_1p20V_25C.lib`` and
``lib/ipcalm_slow_1p08V_125C.lib`` are written by ``char/characterise.py``
from ngspice runs on ``build/extracted/CELL.spice``, the netlists that
``signoff extract`` writes. The corners, levels and fixture are read from
``signoff/ipcalm.toml`` and the locked limits it includes, so the
characteriser and signoff simulate the same circuit. ``make`` writes the files
to ``build/lib/``, and ``make views`` copies them to ``lib/`` and sets the
Verilog specify blocks. signoff's rebuilt check compares the committed files
with the ones just built.

Every cell is characterised with its VBN supplied by the extracted
ipcalm_rbias_1, as in a block. The replica takes its supply from an ideal copy
of VDD, so that its own 109 uA stays out of the cell's leakage and energy.
One replica serves a whole bias region and has its own Liberty entry.

Each switching event of an input pair (A rising with A_N falling, and the
reverse) is one table of transients, run as one batch in one ngspice process
on one thread. The batches of every cell and corner share one pool of workers,
one for each core. Each transient starts from the operating point, ramps the
pair at 50 ps and runs until the outputs have settled, with a largest step of
5 ps. A run whose output still moves by more than 0.2% of its swing in the
last tenth of the run fails.

2 Conventions
=============

The thresholds and the input waveform are the ones written in the files, and
they are the ones that signoff re-simulates. They are given in the following
table.

===========================  ====================================================
Item                         Value
===========================  ====================================================
Input levels                 VDD - 0.30 V and VDD - 0.03 V (architecture, 2.1)
Input waveform               straight ramp, 0 to 100% in transition / 0.6
Delay thresholds             50% of each pin's own swing
Slew thresholds              20% and 80% of the output's own swing
Output levels of an edge     the first and the last value of its run
Transitions (index_1)        0.01, 0.03, 0.06, 0.12, 0.25, 0.5 and 1.0 ns
Loads (index_2)              2, 5, 10, 20, 40 and 60 fF on each output
===========================  ====================================================

The loads cover one to eight drive 1 inputs (4.3 fF each at the typical
corner) with added wire. Both outputs of a pair carry the table's load.
Every single-ended pin has its own arcs: A and A_N each reach Y and Y_N, and
the arcs of A_N are taken at A_N's own crossing. The pair crossing is not
used for Liberty. With rppd loads both edges of an output have nearly the
same RC shape at fast input transitions, so the pair crosses near half its
swing, but at input transitions of 0.25 ns and more the single-ended edges
part by 10% and more, because each input pin crosses the other's level late.

Leakage is the static power of each legal input state, drawn from VDD and
the input sources. For a CML cell this is the tail current at VDD.

Pin capacitance is the charge drawn from an input's source over an edge,
divided by the input swing, at a transition of 0.06 ns and a load of 2 fF.
It includes the Miller charge of the pair.

Internal energy is the supply energy of an edge beyond the static power, less
C VDD squared for each output that the edge charges. The tail current of a
CML cell does not change with activity, so the supply energy of an edge is
close to zero and the internal energy is close to minus C VDD squared. The
outputs of a pair switch together, and a power tool adds the internal power
of every output pin, so each event's energy is given once, in the groups of
the first output (Y). A power tool that adds half C VDD squared for each
switching net then gets the static power back, as the circuit draws it.
``char/tests/test_power_sta.py`` holds this with OpenSTA on a chain of two
buffers at a transition of 0.06 ns: internal power of -3.44 and -3.65 uW
against switching power of 3.23 and 3.60 uW, and a total of 118 uW per cell,
the Liberty's leakage. The first buffer's pair misses the test's 5% by 6.5%
and is a listed miss of that test; the totals agree within 1%.

3 Results
=========

The figures of ipcalm_buf_1 are given in the following table, read from the
committed Liberty files at a transition of 0.06 ns.

====================================  ===============  ===============
Figure                                typ_1p20V_25C    slow_1p08V_125C
====================================  ===============  ===============
Pin capacitance, A                    4.70 fF          4.29 fF
Leakage (static power)                118.2 uW         81.3 uW
A to Y rise, 5 fF                     31.4 ps          34.9 ps
A to Y fall, 5 fF                     31.9 ps          36.0 ps
A to Y rise, 20 fF                    69.8 ps          77.7 ps
A to Y fall, 20 fF                    67.7 ps          75.5 ps
Y rise transition, 20 fF              136.7 ps         151.8 ps
Y fall transition, 20 fF              131.8 ps         145.5 ps
====================================  ===============  ===============

The characterisation of both corners takes 6 ngspice runs (2 tables of 42
transients and one set of operating points for each corner). In the run of
``make`` on the merged tree of this change with 5 workers they took 37.4 and
27.1 s of run time at the typical and the slow corner, 1.07 core-minutes in
all, and 19.1 s of wall time.

signoff's arcs check re-simulated a sample of table points, every bend of the
tables, the pin capacitances, leakage states and energies, and found every
one within its limit. In the signoff run of this change the largest
difference of 80 delays and slews was 1.8 ps on a 465.2 ps fall transition at
the typical corner (0.4%), and the largest share 0.22 ps on a delay of
23.2 ps (0.9%). The energies agreed within 0.1%, and the capacitances within
0.1%.

Second methods check one delay at two points. ``tests/cases/char/buf_delay_check.sp``
and ``tests/cases/char/buf_delay_check_0p25.sp`` are decks written apart from
the characteriser that drive the pair by their own ramps and measure with
ngspice's own ``.meas``. At 10 fF at the typical corner they give, for A to Y
rising and falling, 44.81 and 44.05 ps at a transition of 0.06 ns and 49.79 and
55.58 ps at 0.25 ns, against 44.9 and 44.1 ps and 49.86 and 55.59 ps in the
Liberty table. The test ``char/tests/test_liberty_transient.py`` holds each
pair within 2%. At 0.06 ns the two edges lie within 2% of each other, so only
the 0.25 ns point shows a swapped edge; the 0.06 ns point's test of that is a
listed miss.

4 Verilog
=========

Each logic cell's Verilog model gives its function on the true pins and makes
both outputs unknown for an illegal pair. Its specify block is written by
``char/specify.py`` from the typical Liberty file at an input transition of
0.06 ns and a load of 5 fF (one drive 1 input with a little wire), which is
the third transition and the second load of the tables. The test
``char/tests/test_specify.py`` checks that each delay is that table entry,
with rise and fall in their places.
