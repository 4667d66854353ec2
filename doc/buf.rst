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

The NWell under the loads has no tie inside the cell, so the extracted
netlist gives the loads' bulk a well net of its own, which a block ties to
VDD through its taps. Tying that net to VDD in a copy of the netlist moved
the chain delay of section 2 from 27.41 to 27.45 ps (typical corner, run
during this change), so the cell is characterised on the netlist as
extracted.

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

The results of the signoff run of this change (``make test`` on the merged
tree, 8 cores) are given in the following table.

==================  ===============  ===============  =================
Figure              typ_1p20V_25C    slow_1p08V_125C  Limit
==================  ===============  ===============  =================
swing_v             0.3583 V         0.3051 V         0.30 to 0.48 V
itail_ua            98.70 uA         76.02 uA         50 to 200 uA
itail_ratio         1.0073 to        0.9902 to        0.95 to 1.05
                    1.0104           0.9948
delay_ps            27.47 ps         32.59 ps         at most 55 ps
rate_gbps           12.75 Gb/s       9.72 Gb/s        at least 3 Gb/s
==================  ===============  ===============  =================

The swing is the lowest single-ended swing with the inputs at the weakest
guaranteed levels, 0.27 V apart, so the off side of the pair still carries
about 5% of the tail current at the typical corner and more at 125 C. At the
slow corner it lies 5.1 mV over its floor, against 36 mV for the replica's own
VDD/3. The rppd loads raised the slow corner's tail current from 51.8 to
75.3 uA, because their resistance does not rise as the triode loads' did.

The fast corner (mos_ff, 1.32 V, -40 C) is no signoff corner yet.
``bench/tests/test_buf_fast.py`` runs ``bench/buf_fast.sp`` there on the
extracted cell with the signoff fixture and holds the tail current per site
to the rail's 20 uA: in the run of this change the tail drew 125.3 uA, which
over 11 sites is 11.39 uA a site.

3 Second methods
================

``bench/tests/test_buf.py`` checks each figure at the typical corner against a
second method. The results given in the following table come from a run
before the replica bias was redrawn. The ``make test`` run of the redrawn
replica passed every band again, at 0.1 mV more VBN.

=============  ==========================================  =================  ========
Figure         Second method                               Values             Band
=============  ==========================================  =================  ========
swing_v        drop of one extracted load (DC run) at the  0.35794 against    2%
               on side's current less its drop at the      0.35935 V
               off side's
itail_ua       current through a sense source between the  98.1490 against    1%
               tail devices and net tail                   98.8552 uA
delay_ps       ngspice's own .meas of the same crossings   27.41 against      0.2 ps
                                                           27.41 ps
rate_gbps      half the rate over the stage's unity-gain   0.87               0.7 to
               frequency from an AC run of the chain                          1.2
load           hand calculation from the drawn squares:    4114 against       3%
resistance     two legs of 7.1 squares, a bend of two      4217 Ohm
               corner squares of 0.56 and the 0.18 um
               gap, 260 Ohm/sq and two heads of 70 Ohm
=============  ==========================================  =================  ========

The load's model widens each leg by 12 nm, which puts the simulated
resistance 2.4% under the drawn squares.
The rate's band was set from the ratios of the typical (0.86) and the slow
corner (0.93), and still fails a rate off by a factor of 2.
