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
Replica loads       XR_R1, XR_R2     rppd 0.5 x 8 in series, bulk on VDD
Replica switch      MN_RS            2/0.13, gate on VDD
Replica tails       MN_RU, MN_RL     two fingers of 2/0.5 each, in series
Amplifier pair      MN_A1, MN_A2     1.8/0.5, one finger on REP, two on VREF
Mirror              MP_M1, MP_M2     1.2/0.26, one finger and two
Amplifier tail      MN_AT            1.1/0.6
Amplifier bias      XR_B, MN_D       rhigh of seven 1.86 um segments, diode
                                     0.75/0.5
Compensation        MC0              MOS capacitor 8.0/2.9, VBN to VSS
==================  ===============  ===========================================

The amplifier's output sits on the mirror side with a ratio of 2, so it
sources twice its tail current while the replica is still off at power-up and
VBN needs no start-up circuit. The diode is fed from VDD through its
resistor, so the amplifier draws current as soon as VDD passes the diode's
threshold and never depends on VBN for it.

The rppd loads raise the replica's VBN at the slow corner from 0.524 to
0.584 V, and with the first amplifier (0.45/0.5 pair, 0.45/0.13 mirror of
ratio 3, 0.75/0.6 tail) VBN took 1163 ns to settle with 30 pF. The amplifier
was resized for that settling, for the phase margin with 20 fF and for the
spread of the swing:

- The pair has four times the gate area of the first one, which halves its
  offset. A wider pair at the same area would load REP further, and the
  replica's own pole there sets the phase margin with 20 fF.
- The mirror is 0.26 um long, which raises the amplifier's gain at the
  typical corner from 8.3 (a 1.8/0.13 mirror) to 12.2 and holds the static
  swing error at the fast corner within 5% (4.1%, against 7.1% for a
  0.9/0.13 mirror).
  Its width keeps V(MIR) at VBN at the slow corner, where VDD - VBN is
  0.50 V, so the mirror's output stays in saturation.
- The tail is 1.1 um wide on the same diode and resistor, which raises the
  amplifier's current from 13 to 20 uA at the typical corner. The
  transconductance that this buys settles the loop with 30 pF at the slow
  corner, and the fast corner's supply current stays at 137 uA.
- A mirror ratio of 2 in place of 3 puts a third of the tail current on the
  diode side, which raises the mirror's pole and gains 8 degrees of phase
  margin with 20 fF at the typical corner for 136 ns more settling at the
  slow corner.
- The capacitor grows from 19.2 to 23.2 um2, the most that the lower band
  holds beside the replica and the amplifier.

The divider keeps its area. Its resistors stand in the NWell band, which the
rppd loads, the mirror and the bias resistor fill (section 2), and four times
its area would need 36 segments. The mismatch bench (section 4) gives VREF a
sigma of 9.5 mV at the slow corner, and the window holds with it.

2 Layout
========

The cell is 44 sites wide (21.12 x 7.56 um). The budget for the sizes of
section 1 is given in the following table, from the left edge, in columns of
the 0.51 um poly grid for MOS devices.

==========================  ===============================  ==============
Part                        Footprint                        x (um)
==========================  ===============================  ==============
NWell band, y 4.62 to 7.56
---------------------------------------------------------------------------
Side keep-out of a stack    pSD.a + pSD.b                    0 to 0.62
Bias resistor and divider   16 rhigh segments at 0.68 pitch  0.62 to 11.68
                            (7 + 3 x 3), implants included
pSD opening to P+ Activ     pSD.b + pSD.c                    11.68 to 12.17
Mirror                      3 fingers of 2 columns           12.17 to 15.23
Replica loads               two folded rppd loads stacked    15.5 to 20.3
Lower band, y 1.0 to 4.3
---------------------------------------------------------------------------
Replica tails and switch    9 columns, W 2                   0.25 to 4.84
Amplifier pair              6 columns, W 1.8                 5.35 to 8.41
Amplifier tail and diode    4 columns                        8.92 to 10.96
Capacitor                   17 columns, 8.0 x 2.9            11.98 to 20.65
==========================  ===============================  ==============

The rhigh stack's lower heads and implants reach below the NWell edge to
about y = 4.0 um, so the devices under it stay below y = 3.83 um (pSD.d). The
pair (1.8 um wide) and the replica's tails (2 um) do. The capacitor stands
under the mirror and the rppd loads, whose shapes stay inside the band, so its
gate can be 2.9 um long. The layout is drawn once the generator draws rppd
loads, and this table is replaced by the drawn cell's.

3 Performance
=============

The figures below were measured on the schematic (``signoff sim
signoff/ipcalm.toml rbias --schematic`` at the two signoff corners, and
``bench/rbias.py`` with ``bench/rbias_fast.sp`` at the fast corner, which is no
signoff corner yet). Phase margin and start-up are given with 20 fF and with
30 pF on VBN.

=========================  =========  ============  ============  =============
Figure                     Limit      typ 1.20 V    slow 1.08 V   fast 1.32 V
                                      25 C          125 C         -40 C
=========================  =========  ============  ============  =============
VBN                                   0.5645 V      0.5844 V      0.5400 V
Replica swing error        5 %        1.43 %        1.12 %        4.12 %
Phase margin, 20 fF        60 deg     68.2 deg      78.1 deg      60.9 deg
Phase margin, 30 pF        60 deg     91.4 deg      92.5 deg      92.7 deg
Start-up, 20 fF            1000 ns    11.2 ns       14.3 ns       9.9 ns
Start-up, 30 pF            1000 ns    349 ns        761 ns        161 ns
Supply current             150 uA     105.1 uA      85.3 uA       137.3 uA
Tracking of a drive 1      2 %        -1.00 %       -3.43 %       +0.39 %
half-cell
=========================  =========  ============  ============  =============

Tracking is the tail current of a drive 1 half-cell on the replica's VBN
(switch at the input high level) against twice the replica's current. At the
slow corner the cell's tail sits lowest and draws 3.4% less, inside
itail_ratio's 5% but outside the 2% that the architecture aims at. The loop is
broken for the AC run at the replica tails' gates, and a copy of the tails on
the amplifier's side keeps their gate capacitance on VBN.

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
results on the schematic are given in the following table (sigmas in mV).

=============================  =============  =============  =============
Figure                         typ            slow           fast
=============================  =============  =============  =============
Window (3 sigma)               0.357 to       0.307 to       0.412 to
                               0.448 V        0.383 V        0.510 V
Half-cell swing, mean          0.4025 V       0.3446 V       0.4608 V
Half-cell swing, sigma         15.3           12.7           16.4
Replica swing, sigma           12.4           11.7           11.7
VREF, sigma                    10.5           9.5            11.5
Half-cell load only            4.1            3.5
Half-cell tail only            7.6            5.3
Replica bias cell only         13.4           11.4
Root-sum-square of the three   15.9 (1.04)    13.0 (1.03)
=============================  =============  =============  =============

signoff's own samples of rbias_cell_swing on the schematic give 0.355 to
0.449 V at the typical corner and 0.307 to 0.382 V at the slow corner. The
fast corner's window passes the row's 0.48 V ceiling and stands on the
pending list (plan:corner:rbias_fast_window) until the fast corner is signed
off.

5 Checks of the measurements
============================

Each kind of figure that the bench computes is compared with a second method
at the typical corner (``bench/tests/test_rbias.py``): the phase margin with
the overshoot of the closed loop after a 5 mV step in series with the tails'
gates, against a two-pole loop of the measured margin within 5 degrees, and
the replica swing with the divider legs read from the netlist's rhigh lines,
within the amplifier's static error. The mismatch bench's split is compared
with its all-sampled run within 20% (``bench/tests/test_replica_mismatch.py``).
