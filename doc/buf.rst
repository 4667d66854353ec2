======================
Buffer ipcalm_buf_1
======================

1 Circuit
=========

ipcalm_buf_1 is the one-level CML buffer and inverter of drive 1. The pair
(2/0.13 um) steers the tail current (two fingers of 2/0.5 um, gate on VBN)
into two p+ poly loads (rppd, 0.5 um wide, folded once with legs of 3.55 um).
Y follows A and Y_N follows A_N, so an inverter is the same cell with its
output pins exchanged. The cell is 11 sites wide (5.28 x 7.56 um), and the
schematic is ``cdl/ipcalm_buf_1.cdl``.

The two loads stand one above the other in the NWell band, the lowest leg
0.01 um below it on an NWell of its own, as the template page describes in its
section 5.1. Both reach the VDD rail on Metal1. Their other heads lead on
Metal1 to track 11, and the router joins each to its drain with one Metal2
jumper. The loads' figures are given in the following table.

=====================================  ======================================
Figure                                 Value
=====================================  ======================================
Extracted device                       rppd w = 0.5 um, l = 3.55 um, b = 1,
                                       ps = 0.18 um, bulk on the NWell
Length that Magic measures             8.28 um, 2 (l + w) + ps
Hand resistance                        4.21 kOhm: 260 Ohm/sq over 15.64
                                       squares (two legs of 7.1 squares, the
                                       bend as the model counts it,
                                       2/1.85 x w + ps) and 2 x 70 Ohm of
                                       heads (rzspec / w)
Resistance of the extracted netlist    4.11 kOhm in ngspice, typical, 25 C,
                                       where the model widens the leg by
                                       2 x 6 nm
=====================================  ======================================

The figures of sections 2 and 3 were measured with the earlier triode PMOS
loads (0.6/0.13 um, gates on VSS) and are measured again when the cell is
characterised with its rppd loads.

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
