=====================
AND2 ipcalm_and2_1
=====================

1 Circuit
=========

ipcalm_and2_1 is the two-level CML AND2 and NAND2 of drive 1. The lower pair
(B, B_N, 4/0.13 um in two fingers) steers the tail current (two fingers of
2/0.5 um, gate on VBN) either into the upper pair (A, A_N, 6/0.13 um in three
fingers) or through a dummy device (6/0.13 um, gate on VDD) into Y. The
loads are the rppd loads of ipcalm_buf_1. Y is A & B and Y_N its complement,
so a NAND2 is the same cell with its output pins exchanged. The cell is 22
sites wide (10.56 x 7.56 um), and the schematic is ``cdl/ipcalm_and2_1.cdl``.
The sizes and the dummy device come from the two-level headroom study.

The NWell under the loads has no tie inside the cell, as in the buffer, so
its net floats at DC in the extracted netlist. The characteriser and the
AND2's benches give every node 1e12 Ohm to ground (ngspice's rshunt), without
which the operating point of the extracted AND2 failed at some table points
and in the chain bench.

2 Specification bench
=====================

``bench/and2.py`` is signoff's command bench for the rows and2_swing,
and2_itail, and2_itail_ratio, and2_steer, and2_delay and and2_rate. It runs
``bench/and2.sp``, which holds two chains of five AND2 cells on one extracted
ipcalm_rbias_1. In the first chain each Y and Y_N drive the next A pair with
every B at logic 1, and in the second they drive the next B pair with every A
at logic 1. The first cell of the A chain is driven in all four input states
at the levels of the architecture, section 2.1, and loaded by the second
cell's A pair. Its levels give the swing (the lowest 1 less the highest 0 of
each output over the states), its supply current the tail current, and the
replica's own current the ratio. Its lower devices take their current through
two sense sources that the bench puts between them and the tail, which gives
steer_pct, the share of the lower pair's current on the side that B selects.
The delay is taken from pair crossing to pair crossing of the third stage of
each chain with bits of 500 ps, the slowest of the four edges. The rate is
found as the buffer's (Buffer ipcalm_buf_1, section 2), and a rate passes only
where both chains pass.

The results of ``bench/and2.py`` on the extracted cell, from the signoff run
of ``make test`` on this change, are given in the following table.

================  ================  =================  =================
Figure            typ_1p20V_25C     slow_1p08V_125C    Limit
================  ================  =================  =================
swing_v           0.3735 V          0.3153 V           0.30 to 0.48 V
itail_ua          99.01 uA          76.52 uA           50 to 200 uA
itail_ratio       1.0116 to 1.0151  0.9963 to 1.0010   0.95 to 1.05
steer_pct         95.96%            95.25%             at least 95%
delay_ps          95.83 ps          114.57 ps          at most 65 ps
rate_gbps         5.08 Gb/s         3.67 Gb/s          at least 2.5 Gb/s
================  ================  =================  =================

Every row holds but the delay. The slowest edge is the B chain's rising one
at both corners, and the A chain gives 78.4 ps (typical) and 90.4 ps (slow).
The A input carries 13.2 fF and B 7.7 to 8.6 fF in the typical Liberty, about
three and two times the buffer's input, and each stage drives the next one's
pair through a two-level stack. The delay row stands on the pending list.
The lowest steering lies in the state A = 1, B = 1 at both corners, 0.25
points over the floor at the slow corner.

The fast corner (mos_ff, 1.32 V, -40 C) is no signoff corner yet.
``bench/tests/test_and2_fast.py`` runs ``bench/and2_op.sp`` there on the
extracted cell in all four states and holds the largest tail current per site
to the rail's 20 uA. The tail drew 126.2 uA, 5.73 uA a site over 22 sites.

``bench/tests/test_and2_crossings.py`` runs the same operating point at the
twelve crossings of {tt, ss, ff} x {1.08, 1.32 V} x {-40, 125 C}, each process
with its own resistor corner, and holds steer_pct, swing, tail current and
itail_ratio to their rows. The rows are specified at the three corners of
the corner table; at the five 125 C crossings marked below the cell steers
89.6 to 93.7%. Each of the five is a strict expected failure of the test and
a row of the pending list. The table gives one run of the test on the
extracted cell (pytest -s), with the lowest steering over the input states.

=================  ==============  =============  =============  ================
Crossing           steer_pct       swing_v        itail_ua       itail_ratio
=================  ==============  =============  =============  ================
tt, 1.08 V, -40 C  98.02%          0.3445 V       87.91 uA       0.9973 to 1.0020
tt, 1.08 V, 125 C  93.71%, miss    0.3088 V       85.45 uA       1.0028 to 1.0068
tt, 1.32 V, -40 C  96.44%          0.4256 V       111.98 uA      1.0168 to 1.0201
tt, 1.32 V, 125 C  91.32%, miss    0.3715 V       109.54 uA      1.0177 to 1.0202
ss, 1.08 V, -40 C  98.94%          0.3445 V       78.78 uA       0.9881 to 0.9932
ss, 1.08 V, 125 C  95.25%          0.3153 V       76.52 uA       0.9963 to 1.0010
ss, 1.32 V, -40 C  97.82%          0.4313 V       100.51 uA      1.0086 to 1.0121
ss, 1.32 V, 125 C  93.19%, miss    0.3826 V       97.51 uA       1.0132 to 1.0158
ff, 1.08 V, -40 C  97.33%          0.3455 V       98.86 uA       1.0057 to 1.0100
ff, 1.08 V, 125 C  92.53%, miss    0.3065 V       96.78 uA       1.0078 to 1.0113
ff, 1.32 V, -40 C  95.40%          0.4235 V       126.16 uA      1.0237 to 1.0269
ff, 1.32 V, 125 C  89.62%, miss    0.3681 V       126.44 uA      1.0209 to 1.0233
=================  ==============  =============  =============  ================

The slow and the fast corner of the table are ss, 1.08 V, 125 C and ff,
1.32 V, -40 C.

3 Steering chain
================

``bench/and2_steering.sp`` holds two chains of six AND2 cells, the first
through A with every B at logic 1 and the second through B with every A at
logic 1, each loaded by a seventh cell. ``bench/and2.py steering FOLDER``
runs it at the slow corner on the extracted cell and prints the static swing
after every stage, the lower of the two outputs' swings.
``bench/tests/test_and2_steering.py`` holds the sixth stage of each chain at
0.30 V or more. The results are given in the following table.

=====  ==============  ==============
Stage  Through A       Through B
=====  ==============  ==============
1      0.3232 V        0.3153 V
2      0.3313 V        0.3303 V
3      0.3323 V        0.3335 V
4      0.3325 V        0.3342 V
5      0.3325 V        0.3344 V
6      0.3325 V        0.3344 V
=====  ==============  ==============

The first stage is driven at the weakest guaranteed levels (0.27 V apart),
and every later stage at its predecessor's own swing, so both chains settle
to 0.333 and 0.334 V by the fourth stage.

4 Second methods
================

Each figure is checked against a second method by
``bench/tests/test_and2.py`` and ``char/tests/test_liberty_transient.py``.
The results given in the following table come from one run of both tests
on this change (pytest -s), and of ``bench/and2.py`` for the tail current.

===============  =========================================  ===================  =======
Figure           Second method                              Values               Band
===============  =========================================  ===================  =======
steer_pct        the lower devices' own drain currents in   95.958 against       0.1%
                 an operating point of the schematic,       95.958% (A = 1,
                 every state                                B = 1)
itail_ua         the sum of the two sense sources against   within 0.001% in     1%
                 the supply current, every state            every state
B to Y_N delay   ``tests/cases/char/and2_delay_check.sp``,  72.83 against 72.94  2%
(Liberty)        its own ramps and .meas at 0.06 ns and     ps rising, 77.50
                 5 fF, typical corner                       against 77.68 ps
                                                            falling
===============  =========================================  ===================  =======

At the compared point Y_N falls 6.4% later than it rises, so a swapped edge
in the Liberty table fails the comparison.
