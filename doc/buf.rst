======================
Buffer ipcalm_buf_1
======================

1 Circuit
=========

ipcalm_buf_1 is the one-level CML buffer and inverter of drive 1. The pair
(2/0.13 um) steers the tail current (two fingers of 2/0.5 um, gate on VBN)
into two triode PMOS loads (0.6/0.13 um, gates on VSS). Y follows A and Y_N
follows A_N, so an inverter is the same cell with its output pins exchanged.
The cell is 9 sites wide (4.32 x 7.56 um), and the schematic is
``cdl/ipcalm_buf_1.cdl``.

2 Specification bench
=====================

``bench/buf.py`` is signoff's command bench for the rows buf_swing,
buf_itail, buf_itail_ratio, buf_delay and buf_rate. It runs ``bench/buf.sp``,
a chain of five buffers on the extracted netlist with VBN from one extracted
ipcalm_rbias_1. The first stage is driven at the input levels of the
architecture, section 2.1, and loaded by the second, so its levels give the
swing, its supply current the tail current, and the replica's own current
(through a copy of the replica with its load's supply on a port) the ratio.
The delay is taken from pair crossing to pair crossing of the third stage
with bits of 500 ps. The rate is the highest rate at which the fourth
stage's differential swing on a 1010 pattern stays at least half of its static
value, found by a geometric bisection from 1 to 32 Gb/s in 6 steps after the
bottom is checked to pass and the top to fail.

The results of the signoff run of this change are given in the following
table.

==================  ===============  ===============  =================
Figure              typ_1p20V_25C    slow_1p08V_125C  Limit
==================  ===============  ===============  =================
swing_v             0.3727 V         0.3338 V         0.30 to 0.48 V
itail_ua            90.41 uA         51.77 uA         50 to 200 uA
itail_ratio         0.9955           0.9899           0.95 to 1.05
delay_ps            28.02 ps         42.47 ps         at most 55 ps
rate_gbps           12.07 Gb/s       7.42 Gb/s        at least 3 Gb/s
==================  ===============  ===============  =================

The slow corner's tail current lies 1.8 uA over its floor. It follows the
replica, which needs less current at the slow corner, because the swing it
holds is one third of 1.08 V and the loads' resistance is higher there.

3 Second methods
================

``bench/tests/test_buf.py`` checks each figure at the typical corner against a
second method. The results of its run are given in the following table.

=============  ==========================================  =================  ========
Figure         Second method                               Values             Band
=============  ==========================================  =================  ========
swing_v        drop of one load device (DC run) at the     0.37263 against    2%
               on side's current less its drop at the      0.37265 V
               off side's
itail_ua       current through a sense source between the  90.4127 against    1%
               tail devices and net tail                   90.4127 uA
delay_ps       ngspice's own .meas of the same crossings   28.02 against      0.2 ps
                                                           28.02 ps
rate_gbps      half the rate over the stage's unity-gain   0.86               0.7 to
               frequency from an AC run of the chain                          1.2
=============  ==========================================  =================  ========

The rate's band was set from the ratios of the typical (0.86) and the slow
corner (0.93), and still fails a rate off by a factor of 2.
