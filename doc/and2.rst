=====================
AND2 ipcalm_and2_1
=====================

1 Circuit
=========

ipcalm_and2_1 is the two-level CML AND2 and NAND2 of drive 1. The lower pair
(B, B_N, 6/0.13 um in three fingers) steers the tail current (two fingers of
2/0.5 um, gate on VBN) either into the upper pair (A, A_N, 8/0.13 um in four
fingers) or through a dummy device (8/0.13 um, gate on VDD) into Y. The
loads are the rppd loads of ipcalm_buf_1. Y is A & B and Y_N its complement,
so a NAND2 is the same cell with its output pins exchanged. The cell is 27
sites wide (12.96 x 7.56 um), and the schematic is ``cdl/ipcalm_and2_1.cdl``.
The structure and the dummy device come from the two-level headroom study.

Both levels take the same input levels, so the lower on device's
drain-source voltage is its gate-source voltage less the upper device's, and
it works in deep triode. Its off device, 0.27 V under it, conducts at 125 C,
the more the larger the on device's overdrive. Wider upper devices lower the
upper gate-source voltage and wider lower devices the overdrive. The sizes
are the smallest, with the dummy device as wide as the upper pair, that
steer 95% at the typical and the slow corner and at tt, 1.08 V and ss,
1.32 V, 125 C (section 2). Longer lower devices steer worse, because the
kit's lv NMOS has its highest threshold at its least length.

The devices stand in one diffusion of 22 gate columns: A, A_N, B, the tail,
B_N and the dummy device. Each four-finger device has the same net on both
ends, UP for A and A_N and DN for the dummy device, so that every pair of
neighbours shares its diffusion.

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

The results of ``bench/and2.py`` on the extracted cell are given in the
following table. The signoff run of this change (``make test`` on the merged
tree) printed the same delays.

================  ================  =================  =================
Figure            typ_1p20V_25C     slow_1p08V_125C    Limit
================  ================  =================  =================
swing_v           0.3904 V          0.3312 V           0.30 to 0.48 V
itail_ua          100.12 uA         77.71 uA           50 to 200 uA
itail_ratio       1.0229 to 1.0264  1.0123 to 1.0166   0.95 to 1.05
steer_pct         97.54%            96.77%             at least 95%
delay_ps          118.64 ps         140.90 ps          at most 65 ps
rate_gbps         4.09 Gb/s         3.12 Gb/s          at least 2.5 Gb/s
================  ================  =================  =================

Every row holds but the delay. The slowest edge is the B chain's rising one
at both corners, and the A chain gives 93.2 ps (typical) and 106.8 ps (slow).
The A input carries 17.2 fF and B 11.3 to 11.6 fF in the typical Liberty,
about three and a half and two and a half times the buffer's input, and each stage drives
the next one's pair through a two-level stack. The delay row stands on the
pending list. The lowest steering lies in the state A = 1, B = 1 at both
corners.

The fast corner (mos_ff, 1.32 V, -40 C) is no signoff corner yet.
``bench/tests/test_and2_fast.py`` runs ``bench/and2_op.sp`` there on the
extracted cell in all four states and holds the largest tail current per site
to the rail's 20 uA. The tail drew 127.4 uA, 4.72 uA a site over 27 sites.

``bench/tests/test_and2_crossings.py`` runs the same operating point at the
twelve crossings of {tt, ss, ff} x {1.08, 1.32 V} x {-40, 125 C}, each process
with its own resistor corner, and holds steer_pct, swing, tail current and
itail_ratio to their rows. The results of one run of its deck on the
extracted cell of this change are given in the following table, with the
lowest steering over the input states.

=================  =============  =============  =============  ================
Crossing           steer_pct      swing_v        itail_ua       itail_ratio
=================  =============  =============  =============  ================
tt, 1.08 V, -40 C  99.00%         0.3558 V       89.14 uA       1.0113 to 1.0160
tt, 1.08 V, 125 C  95.49%         0.3263 V       86.61 uA       1.0167 to 1.0205
tt, 1.32 V, -40 C  98.12%         0.4447 V       113.16 uA      1.0274 to 1.0309
tt, 1.32 V, 125 C  93.64%         0.3975 V       110.53 uA      1.0269 to 1.0294
ss, 1.08 V, -40 C  99.53%         0.3533 V       79.95 uA       1.0029 to 1.0079
ss, 1.08 V, 125 C  96.77%         0.3312 V       77.71 uA       1.0123 to 1.0166
ss, 1.32 V, -40 C  99.03%         0.4457 V       101.61 uA      1.0195 to 1.0232
ss, 1.32 V, 125 C  95.33%         0.4061 V       98.45 uA       1.0229 to 1.0256
ff, 1.08 V, -40 C  98.59%         0.3585 V       100.16 uA      1.0188 to 1.0232
ff, 1.08 V, 125 C  94.52%         0.3256 V       97.97 uA       1.0203 to 1.0238
ff, 1.32 V, -40 C  97.40%         0.4459 V       127.42 uA      1.0339 to 1.0372
ff, 1.32 V, 125 C  92.09%         0.3964 V       127.51 uA      1.0295 to 1.0319
=================  =============  =============  =============  ================

Steering misses 95% at three 125 C crossings, tt, 1.32 V, ff, 1.08 V and ff,
1.32 V, each a strict expected failure and a row of the pending list. The
design review, section 9, gives the larger pairs and the level shift that
were tried there.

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
1      0.3356 V        0.3312 V
2      0.3438 V        0.3446 V
3      0.3447 V        0.3463 V
4      0.3448 V        0.3465 V
5      0.3448 V        0.3465 V
6      0.3448 V        0.3465 V
=====  ==============  ==============

The first stage is driven at the weakest guaranteed levels (0.27 V apart),
and every later stage at its predecessor's own swing, so both chains settle
to 0.345 and 0.347 V by the fourth stage.

4 Second methods
================

Each figure is checked against a second method by
``bench/tests/test_and2.py`` and ``char/tests/test_liberty_transient.py``.
The results given in the following table come from runs of the bench's deck
and of both tests on the 8/6 AND2.

===============  =========================================  ===================  =======
Figure           Second method                              Values               Band
===============  =========================================  ===================  =======
steer_pct        the lower devices' own drain currents in   97.540 against       0.1%
                 an operating point of the schematic,       97.540% (A = 1,
                 every state                                B = 1)
itail_ua         the sum of the two sense sources against   within 0.001% in     1%
                 the supply current, every state            every state
B to Y_N delay   ``tests/cases/char/and2_delay_check.sp``,  84.99 against 85.09  2%
(Liberty)        its own ramps and .meas at 0.06 ns and     ps rising, 96.57
                 5 fF, typical corner                       against 96.71 ps
                                                            falling
===============  =========================================  ===================  =======

At the compared point Y_N falls 13.6% later than it rises, so a swapped edge
in the Liberty table fails the comparison.
