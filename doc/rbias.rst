============
Replica bias
============

1 Circuit
=========

ipcalm_rbias_1 sets VBN, the bias rail of every row cell, so that a drive 1
half-cell swings one third of VDD. A replica half-cell compares its own output
with a reference of 2/3 VDD, and a single-stage amplifier drives VBN until the
two agree. The replica runs at half current from series pairs of the drive 1
half-cell's own unit devices, which keeps a whole half-cell's device area and
matching within the cell's 150 uA limit.

The parts are given in the following table. Sizes are width over length in
um, and the schematic is ``cdl/ipcalm_rbias_1.cdl``.

==================  ===============  ===========================================
Part                Devices          Size
==================  ===============  ===========================================
Reference divider   XR_D1 to XR_D3   rhigh, w 0.5, three segments of 1.86 each
Replica loads       MP_R1, MP_R2     0.6/0.13 in series, gates on VSS
Replica switch      MN_RS            2/0.13, gate on VDD
Replica tails       MN_RU, MN_RL     two fingers of 2/0.5 each, in series
Amplifier pair      MN_A1, MN_A2     0.45/0.5, one finger on REP, three on VREF
Mirror              MP_M1, MP_M2     0.45/0.13, one finger and three
Amplifier tail      MN_AT            0.75/0.6
Amplifier bias      XR_B, MN_D       rhigh of seven 1.86 um segments, diode
                                     0.75/0.5
Compensation        MC0              MOS capacitor 9.6/2.0, VBN to VSS
==================  ===============  ===========================================

The amplifier's output sits on the mirror side with a ratio of 3, so it
sources three times its tail current while the replica is still off at
power-up and VBN needs no start-up circuit. The diode is fed from VDD through
its resistor, so the amplifier draws current as soon as VDD passes the
diode's threshold and never depends on VBN for it.

2 Layout
========

The cell is 44 sites wide (21.12 x 7.56 um). The replica stands at the left
end, so that no wire crosses it, and the amplifier and the capacitor follow
it in the lower band. The replica's loads and the mirror stand in the NWell
band over the replica and the amplifier.

The resistors need 29.8 um of rhigh body and do not fit beside the NMOS
devices and the capacitor, so they stand in the NWell band over the amplifier
and the capacitor, where the band's pSD is opened around them (doc/template.rst,
sections 2, 3 and 5). The three divider resistors stand in one stack with
equal segments, so that their ratio holds. The capacitor's gate is 2.0 um
long, the longest that keeps its diffusion 0.18 um (pSD.d) below the
resistors' implants.

3 Performance
=============

The figures below were measured on the netlist of ``signoff extract`` by
``signoff sim signoff/ipcalm.toml rbias`` (bench ``bench/rbias.sp`` through
``bench/rbias.py``), and at the fast corner, which is no signoff corner yet,
by ``bench/tests/test_rbias_fast.py`` with the same bench and with
``bench/rbias_fast.sp``. Phase margin and start-up are given with 20 fF and
with 30 pF on VBN.

=========================  =========  ============  ============  =============
Figure                     Limit      typ 1.20 V    slow 1.08 V   fast 1.32 V
                                      25 C          125 C         -40 C
=========================  =========  ============  ============  =============
VBN                                   0.5557 V      0.5245 V      0.5774 V
Replica swing error        5 %        2.49 %        0.45 %        4.8 %
Phase margin, 20 fF        60 deg     62.8 deg      65.0 deg      63.8 deg
Phase margin, 30 pF        60 deg     90.9 deg      91.2 deg      91.1 deg
Start-up, 20 fF            1000 ns    11.3 ns       13.4 ns       10.2 ns
Start-up, 30 pF            1000 ns    412 ns        759 ns        237 ns
Supply current             150 uA     93.7 uA       66.8 uA       143.2 uA
Tracking of a drive 1      2 %        -0.74 %       -1.26 %       -0.88 %
half-cell
=========================  =========  ============  ============  =============

Tracking is the tail current of a drive 1 half-cell on the replica's VBN
(switch at the input high level) against twice the replica's current. The
loop is broken for the AC run at the replica tails' gates, and a copy of the
tails on the amplifier's side keeps their gate capacitance on VBN.

The swing of a drive 1 half-cell at three sigma of the kit's mismatch misses
its row (signoff/pending, ipcalm:spec:rbias_cell_swing). At the typical corner
100 samples give 0.321 to 0.533 V about the mean, against 0.30 to 0.48 V.

4 Checks of the measurements
============================

Each kind of figure that the bench computes was compared once with a second
method at the typical corner on the extracted netlist
(``bench/tests/test_rbias.py``). The results are given in the following table.

==================  =========================================  ================
Figure              Second method                              Result
==================  =========================================  ================
Phase margin        overshoot of the closed loop after a 5 mV  6.06 % measured,
                    step in series with the tails' gates,      2.76 to 10.7 %
                    against a two-pole loop of 62.8 +/- 5 deg  allowed, 33 to
                                                               47 % at half
                                                               the margin
Replica swing       divider legs from the netlist's rhigh      VREF 0.8000 V,
                    lines (17457 and 34915 Ohm), swing         swing 0.4100 V,
                    error within the amplifier's static        error 10.0 mV
                    error                                      against 10.8 mV
==================  =========================================  ================
