============
Replica bias
============

1 Circuit
=========

ipcalm_rbias_1 sets VBN, the bias rail of every row cell, so that a drive 1
half-cell swings one third of VDD. A replica half-cell compares its own output
with a reference of 2/3 VDD, and a single-stage amplifier drives VBN until the
two agree. The replica runs at half current from series pairs of the drive 1
half-cell's own unit devices (two rppd loads, two switches and two tails),
which keeps a whole half-cell's device area and matching within the cell's
150 uA limit.

The parts are given in the following table. Sizes are width over length in
um, and the schematic is ``cdl/ipcalm_rbias_1.cdl``.

==================  ===============  ===========================================
Part                Devices          Size
==================  ===============  ===========================================
Reference divider   XR_D1 to XR_D3   rhigh, w 0.5, three segments of 1.86 each
Replica loads       XR_R1, XR_R2     rppd 0.5 wide, legs of 3.55 folded once
                                     (b = 1), in series, bulk on VDD
Replica switches    MN_RS, MN_RW     2/0.13 each, in series, gates on VDD
Replica tails       MN_RU, MN_RL     two fingers of 2/0.5 each, in series
Amplifier pair      MN_A1, MN_A2     1.3/0.64 on REP, two fingers of 1.3/0.5
                                     on VREF
Mirror              MP_M1, MP_M2     1.2/0.2, one finger and two
Amplifier tail      MN_AT            2/0.55
Amplifier bias      XR_B, MP_F,      rhigh, w 0.56, three segments of 1.86, in
                    MN_D             series with a PMOS of 0.3/1 whose gate is
                                     on VSS, diode 1/1.15
Compensation        MC0, MN_Z        MOS capacitor 5.9/2.42 on VBN, an NMOS of
                                     1/0.5 with its gate on VDD in series to
                                     VSS
==================  ===============  ===========================================

The amplifier's output sits on the mirror side with a ratio of 2, so it
sources twice its tail current while the replica is still off at power-up and
VBN needs no start-up circuit. The diode is fed from VDD through its
resistor and the PMOS, which conducts as soon as VDD passes its threshold, so
the amplifier draws current from power-up and never depends on VBN for it.

The two switches in series carry the replica's half current at the current
density of a drive 1 cell's switch, so the replica's tails see the drain
voltage of a cell's tail. A drive 1 half-cell then draws within 2% of twice
the replica's current at every corner (section 3).

The amplifier's inputs sit at 2/3 VDD and its output at VBN, 0.52 to 0.62 V.
At 1.32 V and 125 C with fast devices VREF stands more than a threshold above
VBN, so MN_A2 runs in triode and REP settles below VREF. MN_A1 is 0.14 um
longer than MN_A2 and needs more gate voltage as the pair's overdrive rises,
which lifts REP most where the pair carries most current, at hot fast
crossings of supply and temperature. At mos_ff, 1.32 V, 125 C, a crossing
outside the corner table, the replica's swing is 6.1% above VDD/3
(signoff/pending, plan:corner:rbias_hot_fast_swing). A longer MN_A1 meets 5%
there but lowers the swing at the slow corner, where buf_swing has the least
room. The two devices share their AMP_TAIL column
but are not interleaved, so a gradient across the pair adds to the offset.

The rhigh resistance falls by 2300 ppm/K and by 25% at its bcs corner,
while the PMOS's rises with temperature, so their series pair feeds the diode
between 4.8 uA (ss, 1.08 V, 125 C) and 12.3 uA (ff, 1.32 V, -40 C), 2.6
times, where the resistor alone gave 3.2 times. The tail has 4.2 times the
diode's width over length and carries 2.4 to 3.5 times its current, 13 to
37 uA, which keeps the current that start-up with 30 pF needs at the slow
corner while the bias branch draws little. The feed conducts once VDD passes
a PMOS and an NMOS threshold together, and the loop regulates from about
0.85 V at ss, -40 C.

MN_Z puts a resistor of about 2 kOhm in series with the capacitor, a zero
that keeps the phase margin with 20 fF on VBN above 60 degrees at every
crossing with a capacitor of 14.3 um2. With 30 pF on VBN the rail capacitance
dominates and the zero has no effect.

The divider keeps its area. Its resistors stand in the NWell band, which the
rppd loads, the mirror, the bias resistor and the bias PMOS fill (section 2).
Four times its area would need 36 segments, 24.5 um of band. The mismatch
bench (section 4) gives VREF a sigma of 8.3 mV at the slow corner, and the
window holds with it.

2 Layout
========

The cell is 44 sites wide (21.12 x 7.56 um). The drawn parts are given in the
following table, from the left edge.

==========================  ===============================  ==============
Part                        Footprint                        x (um)
==========================  ===============================  ==============
NWell band, y 4.62 to 7.56
---------------------------------------------------------------------------
Divider and bias resistor   12 rhigh segments in one stack,  0.78 to 9.30
                            implants
pSD opening of the stack    through the top edge             0.47 to 9.61
Bias PMOS                   1 finger, Activ                  10.45 to 12.28
Mirror                      3 fingers, Activ                 12.49 to 15.85
Replica loads               two folded rppd loads stacked,   16.02 to 20.88
                            EXTBlock
Lower band, y 0.18 to 4.31
---------------------------------------------------------------------------
Replica tails and switches  10 columns, W 2                  0.25 to 5.65
Amplifier tail              W 2                              5.86 to 7.18
Amplifier pair              VREF fingers, then the REP       7.39 to 10.75
                            device, sharing AMP_TAIL
Diode and series resistor   sharing their VSS column         10.96 to 13.81
Capacitor                   5.9 x 2.42, Activ                14.77 to 20.67
==========================  ===============================  ==============

The rhigh stack's lower heads and implants reach below the NWell edge to
y = 4.01 um, so the devices under it stay below y = 3.83 um (pSD.d). The
capacitor stands under the mirror and the loads, so its Activ rises to
y = 4.21 um, 0.20 um below the lower load's SalBlock (Sal.d). Its source
reaches the series resistor along a Metal1 track, and the REP device stands
next to the diode, which keeps REP and MIR short: their wiring on the first
placement of this circuit cost 8 degrees of phase margin with 20 fF. The
stack's opening is 9.14 um wide, so that two openings in mirrored rows
23 sites apart keep 1.90 um of pSD between them.

3 Performance
=============

The figures below were measured on the netlist of ``signoff extract`` by
``signoff run signoff/ipcalm.toml --only spec`` (bench ``bench/rbias.sp``
through ``bench/rbias.py``), and at the fast corner, which is no signoff
corner yet, by ``bench/rbias.py`` with the fast corner's models and by
``bench/rbias_fast.sp``, as ``bench/tests/test_rbias_fast.py`` runs them.
Phase margin and start-up are given with 20 fF and with 30 pF on VBN. One
replica is specified for 20 fF to 30 pF on VBN, the sum of its region's tail
gates, taps and fill, with each ipcalm_fill_4 at 34 fF. With more, such as a
region full of ipcalm_fill_4 (about 48 pF), start-up at the slow corner fails
the 1000 ns of rbias_startup: one run of ``bench/rbias.py``'s loop deck on the
extracted cell with 48 pF took 1382 ns, against 868 ns with 30 pF.

=========================  =========  ============  ============  =============
Figure                     Limit      typ 1.20 V    slow 1.08 V   fast 1.32 V
                                      25 C          125 C         -40 C
=========================  =========  ============  ============  =============
VBN                                   0.5682 V      0.5895 V      0.5433 V
Replica swing error        5 %        0.31 %        2.56 %        3.08 %
Phase margin, 20 fF        60 deg     76.1 deg      88.0 deg      65.3 deg
Phase margin, 30 pF        60 deg     91.6 deg      92.8 deg      92.1 deg
Start-up, 20 fF            1000 ns    10.6 ns       14.1 ns       9.9 ns
Start-up, 30 pF            1000 ns    368 ns        868 ns        172 ns
Supply current             150 uA     100.3 uA      76.6 uA       135.5 uA
Tracking of a drive 1      2 %        +0.45 %       -1.45 %       +1.64 %
half-cell
=========================  =========  ============  ============  =============

Tracking is the tail current of a drive 1 half-cell on the replica's VBN
(switch at the input high level) against twice the replica's current. The
loop is broken for the AC run at the replica tails' gates, and a copy of the
tails on the amplifier's side keeps their gate capacitance on VBN.

``bench/tests/test_rbias_crossings.py`` also runs the extracted cell at each
crossing of 1.08 and 1.32 V with -40 and 125 C, outside the three corners at
which the rows are specified, with typical, slow and fast devices and their own
resistor corners (mos_tt with res_typ, mos_ss with res_wcs, mos_ff with
res_bcs). Its figures are given in the following table.

==================  ========  =========  ==========  ==========  =========  =========
Crossing            Swing     Supply     Phase       Phase       Start-up   Tracking
                    error     current    margin,     margin,     30 pF
                                         20 fF       30 pF
==================  ========  =========  ==========  ==========  =========  =========
tt, 1.08 V, -40 C   0.43 %    82.8 uA    73.3 deg    91.2 deg    444 ns     -0.95 %
tt, 1.08 V, 125 C   1.38 %    90.2 uA    88.8 deg    93.3 deg    681 ns     -0.79 %
tt, 1.32 V, -40 C   1.93 %    113.4 uA   63.2 deg    91.0 deg    226 ns     +1.00 %
tt, 1.32 V, 125 C   2.08 %    121.7 uA   86.6 deg    95.5 deg    370 ns     +0.86 %
ss, 1.08 V, -40 C   1.31 %    70.5 uA    73.7 deg    91.1 deg    608 ns     -1.85 %
ss, 1.08 V, 125 C   2.56 %    76.6 uA    88.0 deg    92.8 deg    868 ns     -1.45 %
ss, 1.32 V, -40 C   1.09 %    97.3 uA    63.2 deg    90.8 deg    294 ns     +0.24 %
ss, 1.32 V, 125 C   0.11 %    104.0 uA   82.9 deg    92.8 deg    468 ns     +0.48 %
ff, 1.08 V, -40 C   0.38 %    99.7 uA    73.2 deg    91.3 deg    328 ns     -0.15 %
ff, 1.08 V, 125 C   0.41 %    108.8 uA   92.0 deg    95.6 deg    522 ns     -0.34 %
ff, 1.32 V, -40 C   3.08 %    135.5 uA   65.3 deg    92.1 deg    172 ns     +1.64 %
ff, 1.32 V, 125 C   6.08 %    146.5 uA   93.6 deg    101.1 deg   289 ns     +1.05 %
==================  ========  =========  ==========  ==========  =========  =========

At ff, 1.32 V, 125 C the swing error is 6.08%, above the 5% that
rbias_swing_error holds at the corners, and the test lists it
(plan:corner:rbias_hot_fast_swing). With the same devices, supply and
temperature the error is 8.3% with typical and 10.6% with wcs resistors,
which the test lists as well. Every other figure is within the rows'
limits.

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
Window (3 sigma)               0.361 to       0.310 to       0.414 to
                               0.455 V        0.389 V        0.519 V
Half-cell swing, mean          0.4080 V       0.3496 V       0.4666 V
Half-cell swing, sigma         15.7           13.3           17.4
Replica swing, sigma           11.3           10.9           11.1
VREF, sigma                    9.1            8.3            9.9
Half-cell load only            4.2            3.6
Half-cell tail only            7.5            5.2
Replica bias cell only         11.9           10.5
Root-sum-square of the three   14.7 (0.93)    12.3 (0.92)
=============================  =============  =============  =============

signoff's own samples of rbias_cell_swing on the extracted cell give 0.363 to
0.445 V at the typical corner and 0.310 to 0.382 V at the slow corner. The
table above and signoff's figures come from the ``make test`` run of this
change, and the mismatch bench from one run of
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
