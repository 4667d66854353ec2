==========
Fill cells
==========

1 Cells
=======

Fill cells close the gaps that placement leaves in a row, so that the VDD,
VSS and bias rails of the row run on without a break and the NWell band and
its pSD stay whole across the gap. Each fill cell draws the template of
``doc/template.rst`` (sections 1 and 2) across its whole width and nothing in
the side keep-outs, so it abuts every row cell in every flip. The cells are
given in the following table.

=============  =====  =============  ==========  =============================
Cell           Sites  Size (um)      Area (um2)  Contents
=============  =====  =============  ==========  =============================
ipcalm_fill_1  1      0.48 x 7.56    3.6288      rails, NWell and pSD
ipcalm_fill_2  2      0.96 x 7.56    7.2576      rails, NWell and pSD
ipcalm_fill_4  4      1.92 x 7.56    14.5152     rails, NWell, pSD and a MOS
                                                 capacitor from VBN to VSS
=============  =====  =============  ==========  =============================

The LEF class of every fill cell is CORE SPACER. The ports are VBN, VDD and
VSS, in that order, each a pin on its rail. No fill cell holds a tie, so a
fill keeps no well tied by itself and stands between taps like every other
row cell. The schematics are ``cdl/ipcalm_fill_1.cdl`` to
``cdl/ipcalm_fill_4.cdl``.

2 Capacitor
===========

ipcalm_fill_4 decouples the bias rail with one sg13_lv_nmos whose gate is on
VBN and whose source, drain and body are on VSS, drawn as the tap's capacitor
is (``doc/template.rst``, section 4) with one horizontal gate. The gate is
1.13 um wide and 2.52 um long (2.85 um2). Its placement is given in the
following table.

==================  ==========================================================
Part                Placement
==================  ==========================================================
GatPoly spine       x = 0.12 to 0.42 um, against the side keep-out, down to a
                    contact under the bias rail
Activ body          x = 0.49 to 1.62 um, y = 1.07 to 4.31 um
Gate                y = 1.45 to 3.97 um, GatPoly to x = 1.80 um (Gat.c)
Tongue to VSS       Activ under the whole body down to y = 0.18 um, three
                    contacts under the VSS rail
Source bars         Metal1 at y = 1.18 and 4.08 um, joined on the right
==================  ==========================================================

Each edge of the capacitor stands at a rule. The spine's contact keeps Cnt.e
(0.14 um) from the body, the gate's end cap reaches the 0.12 um GatPoly
keep-out on the right, the lower source bar keeps M1.e (0.22 um) from the
bias rail, and the body ends NW.d (0.31 um) below the NWell. A wider or
longer gate is refused by the generator.

A capacitor drawn so is written ``packed = true`` in the symbolic source. A
packed capacitor stands at column 0 of a cell with no substrate tie, because
its tongue takes the place under the rail where the tap keeps its tie.

3 Bench
=======

``bench/fill.sp`` instantiates one of each fill cell, each on VDD, VSS and VBN
sources of its own. VBN is the gate voltage of a drive 1 tail (4/0.5 um) at
100 uA, copied by an ideal buffer, which is the level that the tap's bench
uses. The bench prints the figures in the following table.

==========  ==================================================================
Figure      Definition
==========  ==================================================================
vbn_v       VBN at the operating point
leak_na     largest magnitude of the DC current in any of the nine sources of
            the three cells, in nA
cbias_ff    capacitance from VBN to VSS of ipcalm_fill_4, from the imaginary
            part of its VBN current at 100 MHz
cbias_q_ff  the same from the charge of a 10 mV step, less the DC current
==========  ==================================================================

4 Results
=========

The figures below come from the whole run of ``signoff run
signoff/ipcalm.toml`` (signoff 1.6c) that added the fill cells, on the
netlists of ``signoff extract``. That run passes drc, lvs, pex, lef, liberty
and rebuilt for all three cells and original for ipcalm_fill_4 (the two cells
without a device are not compared), and its verdict is OPEN.

============  ===========  ==========  ==========
Figure        Limit        typ 1.20 V  slow 1.08 V
                           25 C        125 C
============  ===========  ==========  ==========
vbn_v                      0.5522 V    0.6093 V
cbias_ff      at least 10  34.16 fF    32.83 fF
cbias_q_ff                 34.22 fF    32.88 fF
leak_na       at most 1    0.0241 nA   0.0173 nA
============  ===========  ==========  ==========

The largest current at both corners is the gate current of the capacitor
from VBN to VSS. ipcalm_fill_1 and ipcalm_fill_2 hold no device and draw no
DC current.

The abutment check of the same run failed at one corner where two taps met
corner to corner across a shared VDD edge. The fill cells stood beside that
corner, but the same corner with buffers in their place failed alike, because
each tap then opened the band's pSD across its whole width. The tap's
opening now stops short of its side and top edges (``doc/template.rst``,
section 3), and the whole signoff run of that change passes the abutment
check.

5 Checks of the measurements
============================

Each figure of the bench was compared with a second method at the typical
corner (``bench/tests/test_fill.py``). The results are given in the following
table.

==========  ===============================================  =================
Figure      Second method                                    Result
==========  ===============================================  =================
cbias_ff    charge of a 10 mV step                           34.22 against
                                                             34.16 fF, within
                                                             5 %
cbias_ff    gate area times Cox of the model (TOXO 2.2404    32.92 against
            nm, 15.41 fF/um2) times 0.75 for the inversion   34.16 fF, within
            layer at 0.55 V                                  20 %
leak_na     stand-in cells of known current, with 0.70 nA    0.700 nA in both
            on the first source and 0.30 nA on the last,     orders, within
            then swapped                                     0.5 %
==========  ===============================================  =================

Stand-in cells just past the limits (1.01 nA, 9.9 fF) and just within them
(0.99 nA, 10.1 fF) give those figures within 0.5 %, and a netlist without
ipcalm_fill_2 or with a garbled line stops the bench with an error.
