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
last tenth of the run fails. Every node has 1e12 Ohm to ground (ngspice's rshunt),
because the NWell under the loads has no tie inside a cell and floats at DC
in its extracted netlist.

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

The figures of ipcalm_and2_1 are given in the following table, read from the
committed Liberty files at a transition of 0.06 ns. Each arc of a pair is
taken with the other pair at logic 1, the only side state in which the output
follows it.

====================================  ===============  ===============
Figure                                typ_1p20V_25C    slow_1p08V_125C
====================================  ===============  ===============
Pin capacitance, A                    13.16 fF         12.01 fF
Pin capacitance, B                    7.73 fF          7.35 fF
Pin capacitance, B_N                  8.61 fF          8.21 fF
Leakage (static power)                118.2 uW         82.6 uW
A to Y rise, 5 fF                     60.2 ps          67.7 ps
A to Y fall, 5 fF                     54.5 ps          61.4 ps
B to Y rise, 5 fF                     84.1 ps          97.0 ps
B to Y fall, 5 fF                     79.7 ps          92.9 ps
B to Y_N rise, 5 fF                   72.9 ps          84.5 ps
B to Y_N fall, 5 fF                   77.7 ps          92.1 ps
====================================  ===============  ===============

The AND2 takes four tables (A and B, each rising and falling) and one set of
four operating points at each corner. In the run of ``make`` with 8 workers
on the tree of this change, its 5 runs took 67.6 s (1.13 core-minutes) at the
typical corner and 60.6 s (1.01 core-minutes) at the slow corner, against the
buffer's 0.40 and 0.37 core-minutes in the same run. That is 1 to 13% over
the 1 core-minute for each combinational cell and corner that the ipcalm
architecture, section 10, estimates. The characteriser prints each cell's
runs and core-minutes at each corner.

signoff's arcs check re-simulated a sample of table points, every bend of the
tables, the pin capacitances, leakage states and energies, and found every
one within its limit. In the signoff run of ``make test`` on this change the
largest difference of 216 delays and slews was 2.3 ps on a fall transition
of the AND2 that ngspice gave as 461.3 ps at the slow corner (0.5%), and the
largest share 0.17 ps on a delay of 17.2 ps (1.0%). The energies agreed
within 0.2%, and every capacitance lay within 0.1% of the largest that
ngspice gave over the input states.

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

5 Whole paths
=============

signoff re-simulates single table points, so whole paths are held by the
project's own check, ``char/paths.py``, which ``make paths`` runs and which
``make test`` runs as its stage 6c. OpenSTA reads the committed Liberty file
of a corner and a structural Verilog chain, with the transition of the
chain's input pair set to 0.06 ns (the third index of the tables) and no
wire load. It reports the largest and the least arrival (``report_checks
-path_delay max`` and ``min``) of the path through the true pins, the driven
input and Y of every stage, for a rising and a falling input. ngspice runs the same netlist
of extracted cells, with VBN from one extracted ipcalm_rbias_1 fed from a
copy of VDD, as in the signoff fixture. The input pair is driven by the
straight ramp of section 2 between the input levels, and every net is loaded
by the pins that the Verilog connects to it and by nothing else. The ngspice
delay runs from the input's crossing of half its driven swing to the last
output's crossing of half its settled swing.

Each chain and corner is one ngspice run of both edges, on one thread in its
own folder under ``build/paths``, and the runs share one pool of ``JOBS``
workers. A path fails where the largest or the least arrival differs from
the ngspice delay by more than 5% of that delay. A failing path that stands
on the pending list as ``plan:char:whole_path_CHAIN_EDGE_CORNER`` is printed
as a listed miss, and a listed path that passes fails, so that the list
follows the results.

The chains are given in the following table. Every cell off the path
drives one further cell, whose outputs are open, so that its own input
carries the Miller charge of a loaded cell.

==========  ======  ======  =====  ==============================================
Chain       Stages  Fanout  Cells  Load of each stage
==========  ======  ======  =====  ==============================================
buf6_fo1    6       1       8      the next buffer (after the last, one more)
buf6_fo3    6       3       32     the next buffer and two side buffers
and2a6_fo1  6       1       8      the next AND2's A pair, every B pair held at 1
and2b6_fo1  6       1       8      the next AND2's B pair, every A pair held at 1
==========  ======  ======  =====  ==============================================

In the AND2 chains the Verilog ties the held pair of every cell to the
constants 1'b1 (true pin) and 1'b0 (complement pin). OpenSTA propagates the
constants and disables the arcs of the held pins, and the check fails unless
``report_disabled_edges`` lists every held pin, so only the arcs of the
driven pair time the path. ngspice holds the same pins with ideal sources at
the input levels (VDD - 0.03 V and VDD - 0.30 V). An input pin left open, a
held pair that is not on opposite constants and a constant that is not
1'b0 or 1'b1 each fail the check.

The results of the buffer chains are given in the following table. They
were made by stage 6c of ``make test`` on this change, on a machine with 8
cores, in 8 ngspice runs of the buffer and AND2 chains that took 24.7 s of
run time and 4.2 s of wall time. Errors are
those of OpenSTA against ngspice.

========  ===============  ====  =========  =========  =========  =========  =========
Path      Corner           Edge  STA min    STA max    ngspice    Error min  Error max
========  ===============  ====  =========  =========  =========  =========  =========
buf6_fo1  typ_1p20V_25C    rise  182.97 ps  184.40 ps  162.08 ps  +12.9%     +13.8%
buf6_fo1  typ_1p20V_25C    fall  186.94 ps  190.21 ps  163.42 ps  +14.4%     +16.4%
buf6_fo3  typ_1p20V_25C    rise  354.45 ps  356.38 ps  317.39 ps  +11.7%     +12.3%
buf6_fo3  typ_1p20V_25C    fall  362.75 ps  363.82 ps  315.65 ps  +14.9%     +15.3%
buf6_fo1  slow_1p08V_125C  rise  195.22 ps  196.63 ps  188.09 ps  +3.8%      +4.5%
buf6_fo1  slow_1p08V_125C  fall  204.90 ps  209.76 ps  191.33 ps  +7.1%      +9.6%
buf6_fo3  slow_1p08V_125C  rise  369.42 ps  371.25 ps  361.67 ps  +2.1%      +2.6%
buf6_fo3  slow_1p08V_125C  fall  386.46 ps  388.65 ps  365.91 ps  +5.6%      +6.2%
========  ===============  ====  =========  =========  =========  =========  =========

Both rising paths at the slow corner pass. The other six miss by 5.6 to
16.4%, and all six stand on the pending list with their figures. OpenSTA
overstates every path, because a stage in a chain is faster than its table
entry for two reasons. Both were measured on one-stage variants of the
check's deck at the typical corner, on the replica before it was redrawn,
whose VBN lies 0.1 mV from the present one, against the table's 30.49 and
31.12 ps (rise and fall of A to Y at 0.06 ns and 4.71 fF).

- A buffer driven by the Liberty's ramp and loaded by 4.71 fF capacitors
  gives 30.52 and 31.17 ps, the table within 0.2%. Loaded by the next buffer
  in place of the capacitors it gives 29.77 and 27.72 ps, so a buffer input
  loads a net less than its Liberty capacitance, by far the most on a
  falling edge.
- Driven from a chain output, which swings 0.40 V against the Liberty's
  0.27 V, and loaded by the capacitors, it gives 27.85 and 30.96 ps against
  30.82 and 31.21 ps in the table at the same input slews (75 and 62 ps).

A chain swings 0.34 V at the slow corner, closer to the Liberty's input
levels, so its paths miss by less. OpenSTA's largest and least arrivals
differ by up to 4.86 ps (2.4%, buf6_fo1 falling at the slow corner), because
at each output it keeps the slews of both arcs (from A and from A_N), and
the arcs of A_N give other transitions. A
largest step of 1 ps in place of 5 ps moves the ngspice delays of buf6_fo1
at the typical corner by 0.3%.

The results of the AND2 chains are given in the following table, from the
same run.

==========  ===============  ====  =========  =========  =========  =========  =========
Path        Corner           Edge  STA min    STA max    ngspice    Error min  Error max
==========  ===============  ====  =========  =========  =========  =========  =========
and2a6_fo1  typ_1p20V_25C    rise  522.39 ps  533.16 ps  458.13 ps  +14.0%     +16.4%
and2a6_fo1  typ_1p20V_25C    fall  484.99 ps  487.83 ps  384.15 ps  +26.2%     +27.0%
and2b6_fo1  typ_1p20V_25C    rise  579.44 ps  584.20 ps  600.71 ps  -3.5%      -2.8%
and2b6_fo1  typ_1p20V_25C    fall  564.65 ps  570.18 ps  550.49 ps  +2.6%      +3.6%
and2a6_fo1  slow_1p08V_125C  rise  563.42 ps  574.92 ps  526.19 ps  +7.1%      +9.3%
and2a6_fo1  slow_1p08V_125C  fall  531.75 ps  535.93 ps  443.57 ps  +19.9%     +20.8%
and2b6_fo1  slow_1p08V_125C  rise  657.72 ps  662.89 ps  701.17 ps  -6.2%      -5.5%
and2b6_fo1  slow_1p08V_125C  fall  649.45 ps  657.99 ps  636.37 ps  +2.1%      +3.4%
==========  ===============  ====  =========  =========  =========  =========  =========

The chain through B, the lower input, passes at the typical corner and on
its falling path at the slow corner. Its rising path at the slow corner
misses by 5.5 to 6.2%, and it is the only path of the check that OpenSTA
understates. Every path of the chain through A misses, by 14.0 to 27.0% at
the typical corner and 7.1 to 20.8% at the slow corner, with the falling
path the worst at both corners. All five misses stand on the pending list
with their figures.

A chain of AND2 cells swings 0.39 V (through A) and 0.40 V (through B) at
the typical corner and 0.33 and 0.34 V at the slow corner, against the
Liberty's 0.27 V, as the buffer chains do. The effect of the load was
measured on one-stage variants of the check's deck at the typical corner, an
AND2 driven by the Liberty's ramp, and is given in the following table.
OpenSTA's arrival of one stage is the table entry at 0.06 ns and the pin
capacitance of the next pair.

=====  ==============  ==========================  ====================  =====================
Input  OpenSTA         Loaded by pin capacitance   Loaded by next cell   Capacitance of pair
=====  ==============  ==========================  ====================  =====================
A      81.09, 72.19    81.00, 71.83                77.68, 62.27          13.16 and 12.61 fF
B      91.72, 87.27    91.58, 87.20                91.26, 81.91          7.73 and 8.61 fF
=====  ==============  ==========================  ====================  =====================

Delays are in ps, rise and then fall of the driven true pin to Y, from one
run of each variant on the extracted cell of this change:
``char/paths.py``'s own run of a one-stage chain, and the same deck with the
second cell and its load replaced by two capacitors. The variants are not
part of ``make test``. With capacitors of the pins' Liberty capacitance both
stages lie within 0.5% of the table. Loaded by the next cell's pair, a stage
through A is 4.2% (rise) and 13.7% (fall) faster than the table, so an A pin
loads a net less than its Liberty capacitance, most on a falling edge. That
is 9.9 ps of the 16.8 to 17.3 ps a stage by which OpenSTA overstates the
falling path through A at the typical corner. A B pin does the same by 6.1%
on a falling edge and by 0.5% on a rising one. Why the rising path through B
at the slow corner comes out slower than OpenSTA is not measured.

A second method holds the OpenSTA side. ``char/tests/test_paths.py`` sums
the A to Y table values of buf6_fo1 at the typical corner stage by stage,
with its own bilinear interpolation, the A pin's capacitance of the edge as
each stage's load and each stage's transition passed to the next. It holds
both of OpenSTA's arrivals within 1% of the sum. For a rising input the sum
is 185.40 ps at 0.06 ns (OpenSTA 185.40 and 183.84 ps) and 189.08 ps at
0.25 ns (OpenSTA 189.08 and 189.38 ps). At 0.06 ns the falling sum lies
within 0.3% of the rising one, so that point cannot show a swapped edge and
its test of that is a listed miss. At 0.25 ns the falling sum is 212.43 ps,
12% above the rising one.
