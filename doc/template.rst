==============
Cell template
==============

1 Rows and tracks
=================

Every row cell of ipcalm is 7.56 um high, which is 18 Metal1 pitches and
exactly two rows of the kit's own cells. Cells are whole numbers of the
0.48 um site ``ipcalm_site`` (``lef/ipcalm_site.lef``), and rows alternate in
orientation, so two rows share each VSS and each VDD rail. Numbers are given
for the R0 orientation, with y measured from the cell's bottom edge.

The routing grid is given in the following table.

=================  ==========================================================
Item               Value
=================  ==========================================================
Cell height        7.56 um
Site               ``ipcalm_site``, 0.48 x 7.56 um, CLASS CORE
Cell width         a whole number of sites, at most 44 sites (21.12 um)
Metal1 tracks      horizontal, pitch 0.42 um, y = 0.42 k for k = 0 to 18
Metal2 tracks      vertical, pitch 0.48 um, x = 0.24 + 0.48 i, one per site
Signal tracks      Metal1 tracks 3 to 16
=================  ==========================================================

The widest cell fits between two tap columns. Columns stand every 25 um and a
tap is 3.84 um wide, which leaves 21.16 um, so no cell may be wider than 44
sites. Because 25 um is no whole number of sites, the columns stand every 52
sites (24.96 um).

2 Rails and wells
=================

The supply rails and the bias rail are drawn in every row cell across its
whole width. The bias never runs on a VDD or VSS shape. The rails and wells
are given in the following table.

===========  =============  =============  ===================================
Shape        Layer          Width          Position
===========  =============  =============  ===================================
VSS rail     Metal1         1.00 um        centred on y = 0
VDD rail     Metal1         1.00 um        centred on y = 7.56 um
VBN rail     Metal1         0.24 um        centred on y = 0.84 um (track 2)
NWell        NWell          whole width    y = 4.62 um (track 11) to the top,
                                           and under the body of an rppd
                                           that starts below it (section 5.1)
pSD          pSD            whole width    y = 4.62 um to the top, opened only
                                           over the tap's NWell tie, short
                                           of every edge, and, through the
                                           top edge, around a resistor in
                                           the band (section 5)
Resistor     pSD, nSD and   resistor       lower band or NWell band
             EXTBlock       only           (sections 3 and 5); an rppd's
                                           EXTBlock lies in the band's pSD
                                           (section 5.1)
===========  =============  =============  ===================================

VDD, VSS and VBN are pins on their rails and are labelled on Metal1 text
(8/25) in the top cell. Signal pins are Metal1 bars on tracks 3 to 16, 0.21 um
high so that they enclose a Via1 cut (V1.c), and they run from 0.145 um
before the first Metal2 track of their span to 0.145 um past the last (V1.c1).
A cell may widen a rail's own metal inside its outline, but never narrow or
cut it. Within 0.12 um of each side edge only the three rails are drawn, and
the rails are measured there.

The VSS rail ends 0.22 um below the bias rail, which is exactly the
wide-metal spacing M1.e. Metal1 of every other net keeps at least that
distance from the bias net's Metal1, so a minimum-width wire on track 3 sits
exactly at the limit and track 1 lies inside the VSS rail. A track-16 wire
keeps 0.26 um from the VDD rail.

2.1 Rail current
----------------

A CML cell draws its tail current all the time, and each rail carries the
tail currents of the two rows that share it. The rails are fed only at the
tap columns, where the VDD and VSS straps land. The numbers of the rule are
given in the following table.

==================================  ==========================================
Item                                Value
==================================  ==========================================
Metal1 current density              1 mA per um of width (kit technology LEF,
                                    DC average), so 1.00 mA for a rail
Via1 current                        0.4 mA per cut (kit technology LEF)
Tail current per site               at most 20 uA at the fast corner, summed
                                    over a cell's tails and divided by its
                                    width in sites
Worst rail segment                  a full gap of 44 sites in each of the two
                                    rows, fed from both ends: 2 x 44 x 20 uA
                                    over two ends, 0.88 mA into either end
Current at a strap landing          0.88 mA from each side, 1.76 mA
Cuts at a strap landing             at least 2 x 3 Via1 on each rail, 2.4 mA
==================================  ==========================================

The 12% left on the rail covers a bias region whose replica sets the swing at
the top of its range (0.48 V against 0.44 V at the fast corner). A drive 1
half-cell at the reference swing carries 150 uA at the fast corner
(schematic), so a drive 1 cell is at least 8 sites wide. Every cell's bench
prints its tail current per site from a fast-corner operating point on the
extracted netlist, and the routed block's check reads the current of every
rail segment.

3 Keep-outs
===========

Every cell abuts every other in every flip, because the rails, NWell and pSD
edges are at one height in every cell and all other layers keep out of the
cell's margins. The keep-outs are given in the following table.

=========================================  ===================================
Layer                                      Distance from the edge
=========================================  ===================================
Activ, side edges                          0.24 um
GatPoly, Cont, Metal1, Via1, Metal2,       0.12 um
side edges
Activ, bottom edge                         0.11 um
N+ Activ outside NWell, bottom edge        0.18 um
NFET gate, bottom edge                     0.30 um
Activ, top edge                            0.24 um
P+ Activ and PFET gate, top edge           0.31 um
GatPoly and Cont, bottom and top edges     0.09 um
Via1, bottom and top edges                 0.11 um
Metal2, bottom and top edges               0.105 um, or on the edge for VSS
                                           and VDD Metal2 on a Metal2 track
pSD, bottom edge                           0.155 um
Resistor implants, side and bottom edges   0.155 um
SalBlock, side edges                       0.21 um
Opening of the NWell band's pSD, side      0.31 um
edges, and top edge over a tie
Resistor implants, NWell band's pSD        0.31 um, so y = 4.31 um at most
                                           for a resistor below the band
Resistor implants in the NWell band, top   0.31 um
edge
Resistor implants in the NWell band, side  0.62 um
edges
SalBlock of an rppd, top edge              0.21 um
EXTBlock of an rppd, top edge              0.155 um
NWell below the band, side edges           0.31 um
=========================================  ===================================

The bottom and top keep-outs come from mirrored rows. Two cells meet across
the VSS rail bottom edge to bottom edge, so every layer keeps half of its
spacing from that edge (Activ half of Act.b). A tap's substrate-tie pSD
keeps half of pSD.b (0.155 um) from the edge, because the mirrored row may
hold a tap at any offset. When the two ties' pSD met at the edge, a tap
flipped beside another left a pSD neck of 0.04 um (pSD.a) in the abutment
check of the first buffer's run. N+ Activ keeps 0.18 um and an NFET gate
0.30 um from the edge, which is pSD.d and pSD.j from a tie's pSD drawn to the
edge, so both hold with margin. The NWell ends
at the top edge of a block's top row, so the NWell tie keeps NW.e (0.24 um)
from it, P+ Activ keeps NW.c (0.31 um) and a PFET gate keeps pSD.i
(0.30 um).

A resistor's pSD, nSD and EXTBlock keep half of pSD.b and EXTB.b from the
side and bottom edges, as the tie's pSD does, and its SalBlock keeps half of
Sal.b from the side edges. Two resistors in abutting cells then keep their
spacings, and a tie or an N+ Activ in a neighbour stays clear of EXTB.c and
pSD.d. The NWell band's pSD must neither merge with a resistor's implants
(Rhi.b) nor come nearer to them than EXTB.c, so the implants of a resistor
below the band end short of it, and around a resistor in the band the band's pSD
is opened up through the top edge (section 5). A mirrored row's pSD then runs
up to the shared edge, which is why the implants keep a whole pSD.b from the
top edge. From a side edge they keep pSD.b for the opening and pSD.a for the
band's pSD left beside it, which must stand on its own where the neighbour
holds an opening too.

The opening over the tap's NWell tie keeps pSD.d (0.18 um) from the tie and
leaves the band's pSD 0.31 um (pSD.a) wide at both side edges and along the
top edge. It never reaches an edge, so the tap meets every cell of its own
row and of the mirrored row at any offset. An opening that ran through the
top edge could not do so. Cells move in whole sites of 0.48 um, so the facing
edges of two such openings across a shared VDD edge come within 0.24 um of
each other at some offset, and pSD.a and pSD.b each ask 0.31 um. In whole
signoff runs the tap's first opening, across its whole width, failed the
abutment check where two taps met corner to corner. An opening that kept
pSD only at the side edges failed it where a tap stood over another one
site along (a pSD neck of 0.14 um) and where a tap met the resistor opening
of ``ipcalm_rbias_1`` (a notch of 0.18 um). Two resistor openings can still
meet in this way, and no check covers every offset of two cells with a
resistor in the band.

4 Taps
======

No logic cell holds a tie. ``ipcalm_tap_1`` is 8 sites (3.84 um) wide and
holds a substrate tie under VSS, an NWell tie under VDD and a MOS capacitor
from VBN to VSS. It draws no Metal2 and no Via1, so its free width of 3.60 um
inside the side keep-outs takes the three Metal2 straps of a tap column. VDD
and VSS are each 1.20 um wide with at least 2 x 3 Via1 cuts on every rail of
their net, and VBN is 0.48 um wide between them with one Via1 on every bias
rail. Taps stand at both ends of every row and in aligned columns every 52
sites (24.96 um), so no device lies more than 13 um from a tie (rules LU.a
and LU.b allow 20 um).

The straps keep the wide-metal spacing M2.e (0.24 um) from each other, so
together they take 3.36 um and leave 0.12 um inside each side keep-out. They
are placed as given in the following table, in the tap's own coordinates.

=====  ========  ================  ==========================================
Strap  Width     x                 Landing on every rail of its net
=====  ========  ================  ==========================================
VDD    1.20 um   0.24 to 1.44 um   2 x 3 Via1 cuts on the VDD rail
VBN    0.48 um   1.68 to 2.16 um   one Via1 cut on the bias rail
VSS    1.20 um   2.40 to 3.60 um   2 x 3 Via1 cuts on the VSS rail
=====  ========  ================  ==========================================

Every landing is centred on its strap and its rail. The three columns of a
2 x 3 array keep V1.b (0.22 um), but the two rows are 0.32 um apart, because
the kit's technology LEF asks 0.29 um of any cut with three neighbours within
0.311 um, and the block's power script keeps to it. The array is then
1.01 x 0.70 um, inside a 1.20 um strap and a 1.00 um rail.
``gen/check/landing.py`` builds a column of four taps in alternating rows with
the three straps and every landing, and runs the kit's default and maximal
DRC decks on it. Neither deck checks the spacing between two Metal2 lines
wider than 0.39 um. The default deck's M2.e misses such a gap, and the
maximal deck has no M2.e, so the strap spacing is held only by construction
and by the study's test of the strap edges.

The tap's parts are placed as given in the following table.

====================  =======================================================
Part                  Placement
====================  =======================================================
Substrate tie         P+ Activ, y = 0.185 to 0.485 um, contacted by the VSS
                      rail, pSD from 0.155 um
NWell tie             N+ Activ, x = 0.49 to 3.35 um and y = 6.77 to
                      7.07 um, joined to the VDD rail by a Metal1 tab, pSD
                      opened over x = 0.31 to 3.53 um and y = 6.59 to
                      7.25 um
MOS capacitor         two horizontal gates of W 2.65 um and L 1.0 um above
                      the bias rail, gate on VBN through a GatPoly contact
                      under the rail, source on VSS through an N+ tongue
                      under the rail
====================  =======================================================

5 Resistors
===========

A high-resistance poly resistor (rhigh) stands in a resistor row, either below
the NWell band or in it. Each segment is a vertical GatPoly stripe whose body lies under PolyRes
and SalBlock, with a contacted head at either end. Segments are joined in
series by Metal1 bars over their heads, alternately at the top and at the
bottom, and never by bent poly, because the kit's LVS adds to the length of
every bend. The nets between segments carry the device's name and a count
(``r_top_1``, ``r_top_2``) and need no routing. The first end is the lower
head of the first segment. The last end is the lower head of the last segment
for an even number of segments, and its upper head for an odd number.

A resistor is written in the symbolic source with the keys in the following
table.

=========  ==================================================================
Key        Value
=========  ==================================================================
row        a row of kind ``r``, whose ``y`` is the bottom of the lower heads
type       ``rhigh``
column     poly-grid column of the SalBlock's left edge
w          segment width, at least 0.50 um
l          body length of one segment, at least 0.96 um
fingers    segments in series
ends       the nets of the first and the last end
=========  ==================================================================

The drawn geometry is given in the following table, with the rule that each
value meets. Values marked exact are both the minimum and the maximum.

========================  ===================================================
Item                      Value
========================  ===================================================
Segment pitch             w + 0.18 um (Gat.b), 0.68 um at w = 0.50 um
Head                      0.43 um of GatPoly past the body: the contact row
                          0.20 um from SalBlock (Rhi.d, exact), a 0.16 um
                          contact, 0.07 um of GatPoly past it (Cnt.d)
Stripe height             l + 0.86 um
Head contacts             as many as fit 0.07 um inside the stripe, centred
                          (one at w = 0.50 um)
PolyRes                   each body, exact
SalBlock                  the bodies' height, exact, and 0.20 um past the
                          outer stripes (Sal.c)
pSD, nSD and EXTBlock     one box 0.18 um past every stripe and head
                          (Rhi.b, Rhi.c, Rhi.e)
Joint                     Metal1 bar over both heads' contacts, 0.05 um past
                          them (M1.c1)
End                       Metal1 over the head, run inward over the body to
                          hold the pad of a Via1 on the nearest track (track 4
                          or above) and 0.09 um2 (M1.d)
Lowest row                y = 1.11 um, for 0.22 um from the head Metal1 to the
                          bias rail (M1.e)
Highest implant edge      the NWell band's keep-out (section 3), so y + l is
                          at most 3.27 um for a resistor below the band
Bodies in the NWell band  wholly at y = 4.62 um or above, so the lowest row in
                          the band is y = 4.19 um and the lower heads may
                          reach below the NWell
Band pSD                  opened around the implants by the keep-out of
                          section 3 and from there up through the top edge,
                          as rectangles, with any piece narrower than pSD.a
                          opened too
Upper heads               Metal1 up to y = 6.84 um, M1.e below the VDD rail
========================  ===================================================

A resistor takes ceil(fingers x (w + 0.18 um) / 0.51 um) columns, so the next
resistor of its row may start on the column where it ends. Resistors of one
row whose stripes stand less than 0.82 um apart share one stack of implants
and SalBlock, which needs one body length for all of them. The generator
refuses a resistor whose stack comes closer than pSD.d to Activ, pSD.j to a
gate, Sal.d to other GatPoly or Activ, Sal.e to a contact, or 0.31 um to
other implants, and one whose Metal1 comes closer than M1.b to Metal1 of
another net. It also refuses P+ Activ within 0.49 um (pSD.b and pSD.c) and a
PFET gate within 0.61 um (pSD.b and pSD.i) of the implants of a resistor in
the NWell band or of the opening above them, because a nearer PMOS loses the
band's pSD over its drain. Outside the NWell the lower heads of such a
resistor keep pSD.d and pSD.j from NMOS devices as in the lower band. Every
refusal names its rule.

The schematic gives each resistor as one rhigh of the total body length
(``XR1 VDD VREF VSS rhigh w=0.5u l=8u`` for four segments of 2 um), because
sign-off LVS merges series segments by adding l and compares w and l within
1%. The bulk is VSS below the NWell band and VDD in it, where the NWell is the
bulk. LVS does not compare the bulk terminal. Magic extracts each segment as
an rhigh of the drawn body length, with its bulk on the substrate or on the
NWell.

5.1 P+ poly resistor
--------------------

A p+ poly resistor (rppd) stands in the NWell band under the band's own pSD,
which needs no opening. Its two horizontal legs are joined by one bend at the
right, a U folded once as the kit's rppd with b = 1 and ps = 0.18 um (Gat.b),
and both heads stand at the left. The body lies under PolyRes, SalBlock and
EXTBlock. It is written with the keys of an rhigh, except that it takes no
``fingers``, and its keys are given in the following table.

=========  ==================================================================
Key        Value
=========  ==================================================================
row        a row of kind ``r``, whose ``y`` is the bottom of the lower leg
type       ``rppd``
column     poly-grid column of the strap lane, the device's left edge, which
           lies on the side keep-out (x = 0.12 um) at column 0
w          leg width, at least 0.50 um (Rppd.a)
l          length of one leg from the SalBlock edge to the bend, the PCell's
           l, at least 0.50 um
ends       the nets of the lower and the upper head
=========  ==================================================================

The drawn geometry is given in the following table.

========================  ===================================================
Item                      Value
========================  ===================================================
Legs                      w high, ps = 0.18 um apart, each l + w long from
                          the SalBlock edge to the bend's outer edge
Bend                      w wide, joining the legs across ps
Head                      0.43 um of GatPoly left of the SalBlock edge: the
                          contact column 0.20 um from it (Rppd.c, exact), a
                          0.16 um contact, 0.07 um of GatPoly past it
Head contacts             as many as fit 0.07 um inside the leg, centred
                          (one at w = 0.50 um)
PolyRes                   the legs and the bend right of the SalBlock edge
SalBlock                  from the SalBlock edge to 0.20 um past the bend,
                          and 0.20 um above and below the legs (Sal.c)
EXTBlock                  the SalBlock's box, stretched left to 0.18 um past
                          the heads (Rppd.d)
GatPoly                   y = 4.42 to 7.15 um, so that the SalBlock keeps
                          0.21 um (half of Sal.b) from the top edge
Below the band            NWell under the body from its bottom to 4.62 um,
                          and pSD under the EXTBlock, where the GatPoly
                          starts below 4.62 um
Strap lane                0.34 um left of the contact column, for a Metal1
                          strap and its M1.b
========================  ===================================================

A head on VDD rises on Metal1 straight into the VDD rail, or, where another
head stands above it, runs left into the strap lane and up to the rail. A head
on any other net drops straight to y = 4.54 um, where its Metal1 covers
track 11, or, where another head stands below it, leads right over the body
and drops there, 0.18 um right of the contact column. Metal1 may cross a body,
so two loads stacked in the band reach the VDD rail and the cell below it
without Metal2.

The SalBlock and the EXTBlock keep half of their spacing from the top edge,
like every other layer there. Drawn up to the edge, the loads of two buffers
that met across a VDD edge in the routed block left a neck of 0.06 um of
EXTBlock (EXTB.a) and 0.28 um of SalBlock (Sal.a), and no placement of the
SalBlock's ends avoids such necks at every offset. The GatPoly then ends at
7.15 um, and the four legs of two loads, 2.54 um high, start at 4.61 um,
0.01 um below the NWell band. The lower load's body therefore stands on an
NWell of its own below the band and its stack on pSD of its own, as the
following table gives for the buffer.

========================  ===================================================
Shape                     y (um)
========================  ===================================================
Lower load, legs          4.61 to 5.11 and 5.29 to 5.79
Upper load, legs          5.97 to 6.47 and 6.65 to 7.15
SalBlock and EXTBlock     4.41 to 5.99 and 5.77 to 7.35, which overlap
NWell below the band      4.61 to 4.62, under the lower load's body
pSD below the band        4.41 to 4.62, under the lower load's EXTBlock
========================  ===================================================

The Sal.d spacing of the SalBlock, which reaches Sal.c below the body, keeps
N+ Activ NW.d from that NWell and pSD.d from that pSD, and with a gate's
endcap keeps an NFET gate pSD.j from it. The generator refuses an rppd
narrower than Rppd.a, one whose GatPoly leaves the room from 4.42 to 7.15 um
(naming the band's edges), a signal head under the VDD rail (M1.e), and an
rppd that comes closer than Rppd.b to an opening of the band's pSD, Rppd.c or
Sal.e to a contact, EXTB.b or EXTB.c to another implant, Sal.b or Sal.d to
unrelated SalBlock, GatPoly or Activ, or M1.b to Metal1 of another net.

The schematic gives each load as the PCell would, with its leg length
(``XR_L1 VDD Y_N VDD rppd w=0.5u l=3.55u b=1 ps=0.18u``). Magic measures the
body along its middle as 2 (l + w) + ps, 8.28 um for these legs, and signoff
matches it against the schematic's b and ps within 2w for the bend and writes
the PCell's l, b and ps into the extracted netlist. The kit's model then adds
2/kappa x w + ps for the bend. The bulk is the NWell.

6 Cell wiring
=============

Devices stand on a poly grid of 0.51 um, which is not the Metal2 pitch. Their
supply connections are drawn with the devices. A tail (an NMOS on VBN) takes
each gate finger down to a GatPoly contact under the bias rail, an NMOS
diffusion on VSS reaches the VSS rail through an N+ tongue under the bias
rail where a contact fits, and a PMOS diffusion on VDD runs its Metal1 strip
up into the VDD rail. The load gates reach VSS through the router's Metal2.
A MOS capacitor (``moscap``) takes its gate to the bias rail and its source
to VSS through a tongue. Its source may instead be on a net of its own, such
as a resistor in series with the capacitor, and then the router reaches the
Metal1 that joins its strips.

Every other connection is made by the router (``gen/src/router.cpp``) on the
tracks of section 1: Metal1 runs along the horizontal tracks 3 to 16, Metal2
along the vertical tracks, and Via1 joins them where they cross. A device
strip is reached along a Metal1 track from the nearest Metal2 track on either
side, or straight where the track crosses it. Pins are placed first, and the
Metal2 tracks over each pin are dearer for every other net, so that they stay
free where another route exists. The wiring rules are given in the following
table.

=====================================  =======================================
Item                                   Value
=====================================  =======================================
Metal1 wire                            0.16 um on its track
Metal1 around a cut                    0.29 x 0.21 um, endcaps along the
                                       track, upright on the first and last
                                       Metal2 track (side keep-out)
Metal2 wire                            0.20 um on its track
Metal2 around a cut                    0.20 x 0.29 um
Two nets on one Metal2 track           one free track between them, because
                                       two pads on neighbouring tracks are
                                       0.13 um apart (M2.b)
Cut onto the VSS or VDD rail           0.205 um inside the cell's edge, on
                                       Metal2 that runs to the edge
Metal1 to the bias net                 0.22 um (M1.e), so no cut on track 3
Short Metal2                           stretched to 0.144 um2 (M2.d)
Cut on a strip between other nets      on the strip, at most 0.145 um from
                                       its centre, with an upright Metal1 pad
                                       and a Metal2 jog to a track within
                                       0.28 um
=====================================  =======================================

Nets are routed in order of span, and every pass reroutes every net with the
cost of shared tracks raised, until no track is shared (negotiated
congestion). A net that cannot reach one of its pieces stops the build with
the cell, the net and the place of that piece.

A strip that stands between two strips of other nets one poly pitch away
takes a cut along a Metal2 track only where the track passes within 0.105 um
of its centre, because the poly pitch (0.51 um) and the Metal2 pitch
(0.48 um) drift apart by 0.03 um a column. Where no such cut leads anywhere,
the cut is placed on the strip itself, leaning towards the nearer track as
far as its upright pad keeps M1.b from the neighbours, and a Metal2 jog along
the Metal1 track joins it to that track. The jog claims the Metal2 and Metal1
nodes of other nets that it comes too close to, and pays for them in the
negotiation, so that the net holding them gives way. Two cuts of one net on
neighbouring tracks of a side column, whose upright pads stand 0.13 um apart,
are joined by a Metal1 bridge, because DRC does not know nets.

7 Checks
========

``gen/check/template.py`` checks every number of this template on every
generated GDS and LEF, and ``gen/src/rules.hpp`` holds the same numbers for
the generator. A test keeps the two equal. Below the NWell band the check
accepts pSD only at a substrate tie of a tap or as a resistor stack, where
pSD, nSD and EXTBlock are identical, hold PolyRes and no Activ, and keep out
of the NWell band's keep-out. In the band it accepts an opening of the pSD
only over a tap's NWell tie or around a resistor stack whose SalBlock and
PolyRes lie wholly in the NWell. An opening around a stack runs up through
the top edge, one over a tie stops 0.31 um below it, and both keep 0.31 um
from the side edges. An rppd stack is EXTBlock over a PolyRes body in the
band with no nSD. Its GatPoly lies from y = 4.42 to 7.15 um, its body on
NWell, the pSD holds its GatPoly by Rppd.b, its SalBlock keeps 0.21 um and
its EXTBlock 0.155 um from the top edge, and only under its body may NWell,
and under its stack pSD, lie below the band.
