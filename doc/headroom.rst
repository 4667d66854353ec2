=========================
Two-level headroom study
=========================

1 Design
========

The AND2 and the latch stack two levels of pairs above one tail. Both levels
take the same input levels, so the lower pair works as a current switch whose
on device sits in deep triode under the upper pair's common source. With rppd
loads the slow-corner tail current rises to about 75 uA, the tail node falls,
and the lower pair's off device conducts. The study below measures the
headroom of that stack again, sweeps the pair widths for the steering floor
of 95%, and measures the skew between the two outputs of an AND2 chain and of
a latch.

The AND2 takes the structure and sizes in the following table. Widths are
totals over fingers of at most 2 um.

==========================  ====================================================
Part                        Size and connection
==========================  ====================================================
Loads                       rppd 0.5 wide, legs of 3.55 folded once, as in
                            ipcalm_buf_1
Upper pair (A, A_N)         6/0.13, three fingers each
Lower pair (B, B_N)         4/0.13, two fingers each
Dummy device                6/0.13, three fingers, gate on VDD, between B_N's
                            device and Y
Tail                        two fingers of 2/0.5, gate on VBN
==========================  ====================================================

The dummy device puts an upper device between B_N's lower device and Y, so
that Y is reached through the same two levels as Y_N. It removes most of the
skew of the plain AND2 (section 5) and also raises the lowest steering share
by 2 to 7 points. The off device under B_N then sees its drain at the dummy's
source and not at Y. In the state A = 1, B = 1 of the 6/4 AND2 at the typical
corner that drain sits at 0.73 V in place of 1.17 V, and the device's share
of the tail falls from 7.3% to 4.0%. The AND2 is the smallest size with the
dummy device that steers at least 95% at both corners with its tail current
inside the itail_ratio band. No size of the plain AND2 does.

2 Conditions
============

Every figure below comes from ngspice on schematic devices, with the
two-level cells of ``bench/studies/two_level.inc`` and VBN from the extracted
ipcalm_rbias_1 fed from a copy of VDD, as in the buffer's benches. Each run
has its own folder and one thread, three at a time. The inputs sit at the
levels of the ipcalm architecture, section 2.1 (high VDD - 0.03 V, low
VDD - 0.30 V), on both levels of pairs. The corners are given in the
following table.

================  =======  =========  ===========  ======
Corner            Models   Resistors  Temperature  VDD
================  =======  =========  ===========  ======
typ_1p20V_25C     mos_tt   res_typ    25 C         1.20 V
slow_1p08V_125C   mos_ss   res_wcs    125 C        1.08 V
================  =======  =========  ===========  ======

All figures were made by one run of ``make headroom`` (``bench/headroom.py
all``) at commit d3ca03d. Each section names its deck.

3 Headroom
==========

Deck ``bench/studies/headroom.sp``, both corners. The node voltages are taken
in the state A = 1, B = 1, where the tail current runs through both levels
into Y_N. The tail's saturation voltage is given in two ways: the model's own
vdss at the operating point, and the drain voltage at which a copy of the
tail on the same VBN carries 2% less than with its drain at the replica's
tail drain. The tail current is the supply current of the cell against twice
the current of the replica, read through a second copy of the replica whose
upper load takes its supply through a sensing source.

The following table gives the figures for the sizes of the ipcalm
architecture, section 2.2 (plain AND2, 2 um upper and 4 um lower pair), for
the chosen AND2 (6 um upper and 4 um lower pair with its dummy device), and
the earlier budget of the architecture, section 2.3, which was measured with
PMOS loads and ideal bias.

================================  =======  ========  =======  ========  =======  =======
Node or figure                    2/4      2/4       chosen   chosen    earlier  earlier
                                  typ      slow      typ      slow      typ      slow
================================  =======  ========  =======  ========  =======  =======
Output high (Y)                   1.118 V  1.007 V   1.180 V  1.059 V   1.19 V   1.07 V
Output low (Y_N)                  0.882 V  0.813 V   0.814 V  0.753 V   0.80 V   0.73 V
Upper pair common source          0.442 V  0.352 V   0.520 V  0.429 V   0.55 V   0.47 V
Upper on device drain-source      0.440 V  0.461 V   0.295 V  0.324 V   0.25 V   0.26 V
Lower on device drain-source      0.050 V  0.051 V   0.089 V  0.092 V
Tail drain                        0.392 V  0.301 V   0.431 V  0.338 V   0.40 V   0.37 V
Tail drain, lowest state          0.385 V  0.295 V   0.430 V  0.337 V
Tail saturation, model vdss       0.253 V  0.301 V   0.253 V  0.301 V   target   target
                                                                        0.15 V   0.15 V
Tail saturation, 2% point         0.442 V  0.361 V   0.442 V  0.361 V
Replica tail drain                0.505 V  0.410 V   0.505 V  0.410 V
Tail current                      97.3 uA  74.2 uA   98.6 uA  75.8 uA
Twice the replica's current       99.0 uA  77.8 uA   99.0 uA  77.8 uA
Tail current ratio, lowest state  0.980    0.949     0.996    0.974
steer_pct, lowest state           82.3 %   81.6 %    96.0 %   95.3 %
================================  =======  ========  =======  ========  =======  =======

The plain AND2 at 2/4 misses three limits at once. Its lower pair steers only
82%, so Y droops to 1.118 V (1.007 V slow) in the state A = 1, B = 1, under
the output lowest 1 of the architecture, section 2.1 (VDD - 0.05 V), and its
tail current falls to 0.949 of twice the replica's at the slow corner, under
the itail_ratio band. The chosen AND2 holds both output levels and a ratio of
0.974 or more. Its wider upper pair lifts the upper common source by 0.08 V,
which gives the lower on device 0.09 V and raises the tail node by 0.04 V.

The tail misses the design target of 0.15 V for its saturation voltage at
both corners, and in both AND2 sizes of the table it sits below its own 2%
point (0.430 against 0.442 V typical and 0.337 against 0.361 V slow in the
chosen AND2). The chosen AND2's current is then 0.4% (typical) and 2.6%
(slow) under twice the replica's, inside the itail_ratio band. A tail that
meets the target needs a larger W/L, which moves VBN, so the replica's tail
must change with it.

4 Steering
==========

Deck ``bench/studies/headroom.sp``, both corners. steer_pct is the share of
the tail current that the lower pair passes to the intended side, from the
lower devices' own drain currents, lowest over the four input states. The
sweep covers upper pairs of 2, 3, 4, 6 and 8 um and lower pairs of 4, 6 and
8 um (all 0.13 um long) for the plain AND2, the AND2 with a dummy pair
(gates on A and A_N, both drains on Y) and the AND2 with one dummy device.
The results are given in the following table, in percent.

=====  =====  =====  =====  =====  =====  ======  ======
Upper  Lower  plain  plain  pair   pair   device  device
um     um     typ    slow   typ    slow   typ     slow
=====  =====  =====  =====  =====  =====  ======  ======
2      4      82.3   81.6   89.0   88.6   88.9    88.5
2      6      81.1   80.2   88.6   88.0   88.5    87.9
2      8      79.8   78.7   87.9   87.2   87.8    87.1
3      4      86.8   86.0   92.3   91.8   92.2    91.6
3      6      86.6   85.7   92.6   91.8   92.4    91.7
3      8      86.1   85.0   92.4   91.5   92.3    91.4
4      4      90.1   89.3   94.5   93.9   94.4    93.7
4      6      90.7   89.8   95.2   94.4   95.0    94.2
4      8      90.8   89.7   95.3   94.5   95.2    94.3
6      4      92.7   91.8   96.1   95.5   96.0    95.3
6      6      93.8   92.8   96.9   96.2   96.8    96.0
6      8      94.3   93.1   97.2   96.4   97.1    96.3
8      4      93.9   93.0   96.8   96.1   96.7    96.0
8      6      95.2   94.2   97.7   96.9   97.5    96.8
8      8      95.8   94.6   98.0   97.2   97.9    97.1
=====  =====  =====  =====  =====  =====  ======  ======

The plain AND2 steers worst in the state A = 1, B = 1 at every size, and its
best size (8/8) reaches 95.8% typical and 94.6% slow. A wider lower pair
helps little, and under a 2 um upper pair it makes the share worse, because
its on device stays in deep triode (0.05 V drain-source at 2/4). With the
dummy pair or the dummy device, 6/4 is the smallest size that reaches 95% at
both corners (device 96.0 and 95.3%, pair 96.1 and 95.5%). The tail current
ratio stays between 0.974 and 1.012 for every size from 6/4 up in both
structures.

The plain AND2 was also run with both lower inputs shifted down by an ideal
0.30 V, as a level-shifting source follower would place them. The results for
five of the fifteen sizes are given in the following table (the driver
prints all of them). The tail node and the tail current ratio are the lowest
over the input states.

=====  =====  =====  =======  =====  =====  =======  =====
Upper  Lower  steer  tail     ratio  steer  tail     ratio
um     um     typ %  typ      typ    slow   slow     slow
=====  =====  =====  =======  =====  =====  =======  =====
2      4      97.5   0.214 V  0.880  97.4   0.140 V  0.695
4      4      97.8   0.219 V  0.886  97.7   0.144 V  0.707
6      4      97.9   0.221 V  0.888  97.8   0.146 V  0.712
6      8      99.1   0.269 V  0.926  98.6   0.185 V  0.811
8      8      99.2   0.270 V  0.927  98.7   0.186 V  0.814
=====  =====  =====  =======  =====  =====  =======  =====

Every size steers 97.4% or more with the shift, but the tail node falls to
0.14 to 0.19 V at the slow corner and the tail loses 19 to 31% of its
current. A 0.3 V shift therefore does not fit a 1.08 V supply with this
tail. The shift that the plain 8/8 AND2 needs is given in the following
table.

=======  =====  =======  =====  =====  =======  =====
Shift    steer  tail     ratio  steer  tail     ratio
         typ %  typ      typ    slow   slow     slow
=======  =====  =======  =====  =====  =======  =====
0        95.8   0.478 V  1.012  94.6   0.384 V  0.996
0.05 V   97.6   0.455 V  1.004  96.6   0.360 V  0.986
0.10 V   98.4   0.424 V  0.994  97.5   0.330 V  0.971
0.15 V   98.7   0.388 V  0.981  98.0   0.295 V  0.949
0.20 V   98.9   0.350 V  0.966  98.2   0.258 V  0.919
0.30 V   99.2   0.270 V  0.927  98.7   0.186 V  0.814
0.40 V   99.3   0.193 V  0.853  99.1   0.122 V  0.633
=======  =====  =======  =====  =====  =======  =====

A shift of 0.05 to 0.10 V would pass the plain 8/8 AND2, but a source
follower shifts by about a threshold voltage, far more than that. The dummy
device reaches the floor with a smaller AND2 and no extra current.

5 Output skew
=============

Decks ``bench/studies/and2_chain.sp`` and ``bench/studies/dlat_clock.sp``,
both corners. The chain holds four AND2 cells with every A at logic 1, each Y
and Y_N driving the next B and B_N, and the first B driven by ideal edges of
30 ps at the input levels. The third stage is measured on a rising and a
falling edge. The delay runs from the input pair's crossing to the output
pair's crossing, and each single-ended output is timed at the middle of its
own settled levels, as an offset from the output pair's crossing (a negative
offset leads). The spread is the larger gap between the offsets of Y and Y_N
over the two edges. The results are given in the following table, in ps, with
the third stage's static swing of Y.

====  ============  ====  =====  ======  =====  =====  =====  =====  ======  =======
Size  Structure     Cor.  Rise   Y       Y_N    Fall   Y      Y_N    Spread  Swing
====  ============  ====  =====  ======  =====  =====  =====  =====  ======  =======
2/4   plain         typ   82.0   -55.3   -12.3  31.0   +4.8   +29.6  43.0    0.337 V
2/4   plain         slow  139.6  -131.4  -68.2  21.3   +24.3  +57.4  63.2    0.229 V
2/4   pair          typ   64.7   +1.2    -11.1  60.1   +12.3  -0.3   12.6    0.345 V
2/4   pair          slow  75.5   -2.2    -16.6  67.5   +17.4  +3.4   14.4    0.232 V
2/4   pair matched  typ   71.8   -6.9    -7.0   65.6   +6.5   +7.1   0.6     0.345 V
2/4   pair matched  slow  83.8   -11.1   -11.8  74.3   +10.8  +11.5  0.7     0.232 V
2/4   device        typ   62.8   -9.5    -6.6   52.2   +6.0   +8.7   2.9     0.353 V
2/4   device        slow  74.9   -17.5   -15.0  57.1   +13.8  +16.5  2.7     0.246 V
6/4   plain         typ   72.5   -26.3   +11.0  46.6   -6.3   +15.1  37.3    0.410 V
6/4   plain         slow  93.6   -40.6   +9.3   49.8   -3.4   +22.5  49.9    0.335 V
6/4   pair          typ   79.5   +13.2   -7.0   81.2   +15.8  -20.2  36.0    0.398 V
6/4   pair          slow  94.0   +12.9   -9.7   94.2   +18.9  -19.6  38.5    0.328 V
6/4   pair matched  typ   94.4   -4.1    +0.4   93.3   +4.4   -3.7   8.2     0.397 V
6/4   pair matched  slow  111.6  -5.8    -0.3   108.9  +5.7   -1.9   7.6     0.327 V
6/4   device        typ   72.6   -4.4    +0.4   68.4   +3.5   -3.1   6.5     0.402 V
6/4   device        slow  86.1   -6.9    -0.4   78.3   +5.1   -0.5   6.5     0.334 V
====  ============  ====  =====  ======  =====  =====  =====  =====  ======  =======

In the plain AND2, Y hangs on B_N's lower device and leads, while Y_N waits
for the upper pair's common source to discharge, so both the spread and the
gap between rising and falling pair delay are large. The dummy pair removes
the spread at 2/4 (43.0 to 12.6 ps typical) but not at 6/4 (37.3 to 36.0 ps),
where its two 6 um drains on Y make Y lag by 13 to 19 ps. The pair matched
with two off 6 um devices on Y_N cuts the spread to 8.2 ps at 94 ps of delay.
The single dummy device adds one drain to Y and none to A, and cuts the spread
to 6.5 ps at both corners, with rising and falling delays 4.2 ps apart at the
typical corner and 7.8 ps apart at the slow corner. The plain 2/4 chain at the
slow corner loses its level to a swing of 0.229 V by the third stage.

The latch is the classic CML D latch. A lower clock pair steers the tail into
an upper input pair or into an upper cross-coupled hold pair, with the
AND2's widths (clock pair as the lower pair, both upper pairs as the upper
pair). Its clock reaches it through a schematic ipcalm_buf_1, D changes while
it holds, and Q drives one buffer input. The results are given in the
following table, in ps, from the clock pair's crossing to Q's pair crossing,
with the offsets of Q and Q_N from Q's pair crossing.

====  ====  =======  =====  =====  =======  =====  =====  ======  =======
Size  Cor.  Q falls  Q      Q_N    Q rises  Q      Q_N    Spread  Swing
====  ====  =======  =====  =====  =======  =====  =====  ======  =======
2/4   typ   66.7     +6.0   -7.8   66.7     -9.5   +4.4   13.9    0.376 V
2/4   slow  61.9     +4.3   -4.9   61.9     +6.2   +15.4  9.2     0.221 V
6/4   typ   104.7    +8.2   -11.5  104.7    -11.5  +7.5   19.7    0.401 V
6/4   slow  118.0    +10.4  -14.5  118.0    -12.3  +11.5  24.9    0.331 V
====  ====  =======  =====  =====  =======  =====  =====  ======  =======

Every output of the latch already sees one drain of the input pair and one of
the hold pair, and each clock side already has a pair under it, so a dummy
pair has no place in it. Its skew follows the edge, not the pin. At 6/4 the
rising output leads Q's pair crossing by 11.5 to 14.5 ps and the falling one
lags by 7.5 to 11.5 ps, whichever of Q and Q_N rises. The latch's
single-ended clock arcs therefore differ from its pair delay by up to 15 ps,
which the whole-path check must cover.

6 Cost of the dummy device
==========================

Deck ``bench/studies/and2_cin.sp``, typical corner. Each input's capacitance
is the AC current of its source at 1 GHz, the largest over the four input
states, with the output loaded by the B input of a second AND2. The results
for the 6/4 sizes are given in the following table, in fF.

============  =====  =====  ====  ====  =============  ===================
Structure     A      A_N    B     B_N   Added devices  Added gate columns
============  =====  =====  ====  ====  =============  ===================
plain         6.26   6.18   5.46  5.09
pair          11.59  11.71  5.40  5.38  2 x 6/0.13     6 (3.06 um)
pair matched  11.56  11.71  5.39  5.39  4 x 6/0.13     12 (6.12 um)
device        6.25   6.20   5.31  5.61  1 x 6/0.13     3 (1.53 um)
============  =====  =====  ====  ====  =============  ===================

The dummy device leaves A and A_N unchanged and adds 0.5 fF (10%) to B_N. It
adds 0.78 um2 of gate to the 4.6 um2 of the plain 6/4 AND2 and three gate
columns at the generator's poly pitch of 0.51 um, about three sites where
the device row sets the cell's width. The dummy pair would nearly double the
capacitance of A and A_N and take twice the columns.

7 Checks of the measurements
============================

The lower pair's share is compared at one point with the split of the supply
current between the two loads (``bench/tests/test_headroom.py``). The point
is the chosen AND2 at the typical corner in the state A = 1, B = 0. There the
upper pair passes the lower pair's leakage on to Y_N, so the loads' split
equals the lower pair's less the upper pair's share of that leakage. The two
agree within 1% (96.991 and 96.992%), and ``bench/headroom.py`` refuses a
headroom run in which they do not.

8 Open items
============

The figures above miss or leave open the items below.

- The tail's saturation voltage is 0.253 V typical and 0.301 V slow by the
  model, against the target of 0.15 V of the ipcalm architecture, section 2.3.
- The chosen AND2 steers 95.3% at the slow corner on schematic devices, 0.3
  points over the floor, with no allowance for mismatch.
- The latch's own steering is not measured. Its clock pair sits under two
  pairs, as the AND2's lower pair does with the dummy device, so it is
  expected to need widths close to the AND2's.
- The latch's edge-dependent skew of up to 25 ps at the slow corner has no
  structural fix here.
