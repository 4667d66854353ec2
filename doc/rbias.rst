============
Replica bias
============

1 Circuit
=========

ipcalm_rbias_1 sets VBN, the bias rail of every row cell, so that a drive 1
half-cell swings one third of VDD. A replica half-cell compares its own output
with a reference of 2/3 VDD, and a single-stage amplifier drives VBN until the
two agree. The replica runs at half current from series pairs of the drive 1
half-cell's own unit devices (two rppd loads and two tails), which keeps a
whole half-cell's device area and matching within the cell's 150 uA limit.

The parts are given in the following table. Sizes are width over length in
um, and the schematic is ``cdl/ipcalm_rbias_1.cdl``.

==================  ===============  ===========================================
Part                Devices          Size
==================  ===============  ===========================================
Reference divider   XR_D1 to XR_D3   rhigh, w 0.5, three segments of 1.86 each
Replica loads       XR_R1, XR_R2     rppd 0.5 wide, legs of 3.55 folded once
                                     (b = 1), in series, bulk on VDD
Replica switch      MN_RS            2/0.13, gate on VDD
Replica tails       MN_RU, MN_RL     two fingers of 2/0.5 each, in series
Amplifier pair      MN_A1, MN_A2     1.3/0.5, one finger on REP, two on VREF
Mirror              MP_M1, MP_M2     1.2/0.2, one finger and two
Amplifier tail      MN_AT            1.0/0.55
Amplifier bias      XR_B, MN_D       rhigh, w 0.56, six segments of 1.86,
                                     diode 1.0/0.6
Compensation        MC0              MOS capacitor 8.2/2.42, VBN to VSS
==================  ===============  ===========================================

The amplifier's output sits on the mirror side with a ratio of 2, so it
sources twice its tail current while the replica is still off at power-up and
VBN needs no start-up circuit. The diode is fed from VDD through its
resistor, so the amplifier draws current as soon as VDD passes the diode's
threshold and never depends on VBN for it.

The rppd loads raise the replica's VBN at the slow corner from 0.524 to
0.588 V. With the first amplifier (0.45/0.5 pair, 0.45/0.13 mirror of ratio
3, 0.75/0.6 tail on seven rhigh segments, 9.6/2.0 capacitor) VBN then took
1163 ns to settle with 30 pF on the schematic. The amplifier was resized for
that settling, for the phase margin with 20 fF and for the spread of the
swing:

- The pair has 2.9 times the first pair's gate area per finger. Its offset
  adds to the replica's swing, and its gate loads REP, whose pole with the
  8.4 kOhm of the replica's loads sets the phase margin with 20 fF. A 1.5 um
  pair gave 59.7 degrees at the fast corner on the extracted cell, the 1.3 um
  pair 61.7.
- The mirror is 0.2 um long and 1.2 um wide (4.1 times the area of a first
  mirror finger). Its width keeps V(MIR) at VBN at the slow corner, where
  VDD - VBN is 0.50 V, so the mirror's output stays in saturation, and its
  length holds the amplifier's gain at 11.4 (typical), which keeps the static
  swing error at the fast corner within 5%. A 0.9/0.13 mirror of ratio 3
  gave 7.1% there (schematic).
- The bias resistor has six segments of 0.56 um in place of seven of 0.5 um
  and feeds the diode 20 uA at the typical corner against 15 uA, and the tail
  draws 20 uA against 13 uA. The transconductance that this buys settles the
  loop with 30 pF at the slow corner. The fast corner's supply current is
  141 uA.
- A mirror ratio of 2 in place of 3 puts a third of the tail current on the
  diode side, which raises the mirror's pole and gained 8 degrees of phase
  margin with 20 fF at the typical corner for 136 ns more settling at the
  slow corner (schematic).
- The capacitor grows from 19.2 to 20.7 um2, the most that the lower band
  holds under the mirror and the loads (section 2).

The divider keeps its area. Its resistors stand in the NWell band, which the
rppd loads, the mirror and the bias resistor fill (section 2). Four times its
area would need 36 segments, 24.5 um of band. The mismatch bench (section 4)
gives VREF a sigma of 8.8 mV at the slow corner, and the window holds with
it.

2 Layout
========

The cell is 44 sites wide (21.12 x 7.56 um). The drawn parts are given in the
following table, from the left edge.

==========================  ===============================  ==============
Part                        Footprint                        x (um)
==========================  ===============================  ==============
NWell band, y 4.62 to 7.56
---------------------------------------------------------------------------
Divider and bias resistor   15 rhigh segments in one stack,  0.78 to 11.52
                            implants                         (implants)
pSD opening of the stack    through the top edge             0.47 to 11.83
Mirror                      3 fingers, Activ                 12.49 to 15.85
Replica loads               two folded rppd loads stacked,   16.02 to 20.88
                            EXTBlock
Lower band, y 0.18 to 4.31
---------------------------------------------------------------------------
Replica tails and switch    9 columns, W 2                   0.25 to 5.14
Diode and amplifier tail    sharing their VSS column         5.35 to 7.69
Amplifier pair              6 columns, W 1.3                 7.90 to 11.26
Capacitor                   8.2 x 2.42, Activ                12.58 to 20.78
==========================  ===============================  ==============

The rhigh stack's lower heads and implants reach below the NWell edge to
y = 4.01 um, so the devices under it stay below y = 3.83 um (pSD.d). The
capacitor stands under the mirror and the loads, so its Activ rises to
y = 4.21 um, 0.20 um below the lower load's SalBlock (Sal.d). The bias resistor's
segments are 0.56 um wide, which makes the stack's opening 11.36 um wide, so
that the opening overlaps its own image in a mirrored row 23 sites away by
more than pSD.b.

3 Performance
=============

The figures below were measured on the netlist of ``signoff extract`` by
``signoff run signoff/ipcalm.toml --only spec`` (bench ``bench/rbias.sp``
through ``bench/rbias.py``), and at the fast corner, which is no signoff
corner yet, by ``bench/rbias.py`` with the fast corner's models and by
``bench/rbias_fast.sp``, as ``bench/tests/test_rbias_fast.py`` runs them.
Phase margin and start-up are given with 20 fF and with 30 pF on VBN.

=========================  =========  ============  ============  =============
Figure                     Limit      typ 1.20 V    slow 1.08 V   fast 1.32 V
                                      25 C          125 C         -40 C
=========================  =========  ============  ============  =============
VBN                                   0.5681 V      0.5886 V      0.5433 V
Replica swing error        5 %        1.81 %        0.82 %        4.52 %
Phase margin, 20 fF        60 deg     68.8 deg      78.4 deg      61.7 deg
Phase margin, 30 pF        60 deg     91.6 deg      92.6 deg      92.3 deg
Start-up, 20 fF            1000 ns    10.6 ns       13.7 ns       9.8 ns
Start-up, 30 pF            1000 ns    376 ns        797 ns        179 ns
Supply current             150 uA     108.8 uA      88.5 uA       141.4 uA
Tracking of a drive 1      2 %        -1.09 %       -3.62 %       +0.27 %
half-cell
=========================  =========  ============  ============  =============

Tracking is the tail current of a drive 1 half-cell on the replica's VBN
(switch at the input high level) against twice the replica's current. At the
slow corner the cell's tail sits lowest and draws 3.6% less, inside
itail_ratio's 5% but outside the 2% that the architecture aims at
(signoff/pending, plan:rbias:slow_tracking). The review of the resistor loads
found 3.4% at the slow corner on schematic devices, so the extracted cells
lose 0.2% more. The loop is broken for the AC run
at the replica tails' gates, and a copy of the tails on the amplifier's side
keeps their gate capacitance on VBN.

4 Mismatch
==========

``bench/replica_mismatch.py`` runs ``bench/studies/replica_mismatch.sp`` on the
replica's netlist (the extracted one where it exists) with a schematic drive 1
half-cell (rppd load, 2/0.13 switch, two fingers of 2/0.5 tail) on its VBN,
100 samples of the kit's mismatch models from seed 1. The window is the mean
of the half-cell's swing less and plus three sigma. The half-cell's sigma is
split by runs in which only its load, only its tail or only the replica bias
cell is sampled, the other devices keeping their mean (mm_ok = 0), and the
root-sum-square of the three is checked against the all-sampled sigma. The
results on the extracted cell are given in the following table (sigmas in
mV).

=============================  =============  =============  =============
Figure                         typ            slow           fast
=============================  =============  =============  =============
Window (3 sigma)               0.356 to       0.305 to       0.410 to
                               0.450 V        0.383 V        0.513 V
Half-cell swing, mean          0.4027 V       0.3440 V       0.4614 V
Half-cell swing, sigma         15.7           12.9           17.2
Replica swing, sigma           11.7           11.2           11.3
VREF, sigma                    9.7            8.8            10.5
Half-cell load only            4.2            3.6
Half-cell tail only            7.5            5.2
Replica bias cell only         11.9           10.1
Root-sum-square of the three   14.7 (0.94)    11.9 (0.92)
=============================  =============  =============  =============

signoff's own samples of rbias_cell_swing on the extracted cell give 0.352 to
0.452 V at the typical corner and 0.303 to 0.384 V at the slow corner. The
table above and signoff's figures come from the ``make test`` run of this
change on the merged tree, and the mismatch bench from one run of
``bench/replica_mismatch.py`` on the same netlists. The fast corner's window
passes the row's 0.48 V ceiling and stands on the pending list
(plan:corner:rbias_fast_window) until the fast corner is signed off.

5 Checks of the measurements
============================

Each kind of figure that the bench computes is compared with a second method
at the typical corner (``bench/tests/test_rbias.py``): the phase margin with
the overshoot of the closed loop after a 5 mV step in series with the tails'
gates, against a two-pole loop of the measured margin within 5 degrees, and
the replica swing with the divider legs read from the netlist's rhigh lines,
within the amplifier's static error. The mismatch bench's split is compared
with its all-sampled run within 20% (``bench/tests/test_replica_mismatch.py``).
