=============
Design review
=============

1 Findings on the plan
======================

The plan of the library was reviewed before any design work for ordinary
operation, for limits and mode changes, and for the budgets. Each finding is
given in the following table with the case that failed, its severity, the fix
taken into the plan, and the test or run that covers it. Where that test does
not exist yet, the row names the step of the order of work that builds it, and
signoff/pending holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At a swing of VDD/4 the lower pair of a two-level cell steers only 78
       to 93% at the slow corner, and a chain of AND2 cells loses its level by
       the fourth stage.
     - high
     - Swing of VDD/3, lower pairs sized from a steering bench with inputs at
       the weakest guaranteed levels, steer_pct rows of at least 95%.
     - Row and2_steer on the extracted ipcalm_and2_1 (95.96% typical, 95.25%
       slow), and the six-stage chain bench ``bench/and2_steering.sp`` at
       the slow corner, whose sixth stage swings 0.333 V through A and
       0.334 V through B. Row dlat_steer comes with step 6 (pending).
   * - R2
     - Ideal output levels given to signoff fail the logic check of every cell,
       because a real high output sits 7.7 mV below VDD at the slow corner.
     - high
     - Inputs driven at VDD - 0.03 V and VDD - 0.30 V, outputs judged against
       VDD - 0.05 V and VDD - 0.25 V.
     - signoff logic on ipcalm_buf_1 passes at both corners with the levels
       of ipcalm_buf_1's ``levels`` in signoff/ipcalm.toml, and the
       characteriser drives its inputs at the same levels. signoff logic on
       ipcalm_and2_1 passes at both corners with the same levels.
   * - R3
     - Liberty delays taken at the pair crossing differ by 7 to 12% from the
       single-ended delays that signoff re-simulates.
     - high
     - Every arc measured on each single-ended pin and edge at the thresholds
       written in the file, crossing delay kept for delay_ps only.
     - signoff arcs on ipcalm_buf_1 at both corners, with loads of 2 to
       60 fF. Thresholds are shares of each pin's own swing (doc/liberty.rst,
       section 2), and the fault ``char_swap_edges`` shows the check catching
       rise and fall tables filed under the other edge.
   * - R4
     - A power-grid via stack over a logic cell meets its Metal2 jumpers and
       shorts VBN to VSS.
     - high
     - Straps only over tap columns, the tap keeps its Metal2 free, and a
       project check lists every power-grid via inside an instance other than
       a tap.
     - The tap holds no Metal2 and no Via1, held by the template check and its
       case ``tap_metal2`` and by the generator test Build.TapKeepsTemplate,
       which also covers the router (diffusion-joined nets are not routed).
       The via-location check on the routed block comes with step 4
       (pending).
   * - R5
     - A full-size replica draws 164 uA at the fast corner, and 10 pF of rail
       needs 130 to 170 ns of slewing, so the current and start-up limits fail.
     - high
     - Rail load from 20 fF to 30 pF, start-up within 1 us, amplifier current
       sized from the start-up charge. The replica was first cut to one
       quarter size, which B5 showed does not track a cell, and now runs at
       half current from series pairs of unit devices (C1).
     - Rows rbias_phase_margin, rbias_startup and rbias_idd, run by signoff
       with ``bench/rbias.sp`` on the extracted ipcalm_rbias_1 at both
       corners with 20 fF and 30 pF: at least 62.8 degrees, at most 759 ns
       and 93.7 uA. See also findings B5, C1 and E1 to E6.
   * - R6
     - OpenROAD's tapcell leaves the first 25 um of a row without a tie, so a
       row-end device lies more than 20 um from a substrate tie.
     - high
     - Taps at both ends of every row and in aligned columns, placed by the
       block's own script.
     - Kit DRC of the routed block and the tie-distance check with a case just
       past 20 um (step 4, pending).
   * - R7
     - The stage budgets with a 1.5 times tolerance add up to 79 minutes while
       each passes, and 5 x 5 constraint tables take about 28 minutes.
     - high
     - No timed test, stage times printed and held to 60 minutes at review,
       3 x 3 constraint tables.
     - .ci/run and ``make test`` print each stage's time, and the
       characteriser prints its runs, run time and core-minutes for each
       corner. The buffer's two corners take 6 ngspice runs, 1.4
       core-minutes, 22 s on 8 cores and 39 s on 2. The whole CI run took
       258 s on 8 cores and 373 s pinned to 2 cores. The estimate for the
       whole library at two corners, about 106 core-minutes, is on the
       pending list (plan:char:library_budget). See also finding S4.
   * - R8
     - A 2 um tail carries 20% less at 0.20 V than at 0.38 V, and two-level
       tails sit below the replica's.
     - medium
     - Tail sized for a saturation voltage below 0.15 V, itail_ratio rows
       between 0.95 and 1.05.
     - Row buf_itail_ratio, run by signoff with ``bench/buf.py`` on the
       extracted ipcalm_buf_1 and ipcalm_rbias_1: 0.9955 at the typical and
       0.9899 at the slow corner. The later cells' rows come with them. See
       also finding B5.
   * - R9
     - The latch's second-method check compares clock-to-Q plus setup (64 ps)
       with a minimum D-Q of 31.9 ps, a factor of 2 apart on a correct latch.
     - medium
     - The latch's minimum D-Q is compared with the Liberty D-to-Q arc.
     - The clocked-storage study's comparison test with a doubled value
       (step 8, pending).

2 Findings of the second review
===============================

A second reading of the plan raised four cases. Each was run in the shortest
simulation that shows it where a simulation serves. The results are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The VSS drop along rails and straps of a large bias region reaches a far
       tail but not the replica, and every bench uses one common VSS. The
       study ``bench/studies/vss_drop.sp`` (mos_tt at 1.20 V and 25 C, and the
       same deck with mos_ss at 1.08 V and 125 C) holds a drive 1 tail's gate
       fixed and raises its source: the tail loses 0.65 to 0.67% per mV at the
       typical corner and 0.49 to 0.50% per mV at the slow corner (bulk on the
       local VSS), less than the 1% per mV of the case but enough that 8 to
       10 mV costs the 5% that itail_ratio allows.
     - high
     - A region is limited by the VSS difference between its replica and any
       tail as well as by its VBN load. The difference must stay below 3 mV,
       checked at the fast and at the slow corner, and TopMetal1 stripes
       re-feed the straps (C3).
     - The VSS-difference check on the routed block (step 7, pending row
       plan:block:vss_difference).
   * - S2
     - The loop corrects the replica's own swing exactly, so the replica's
       mismatch passes to every cell of its region. The first form of the
       study ``bench/studies/replica_mismatch.sp`` used the kit's mismatch models
       (``mos_tt_mismatch``, 100 samples, seed 1, and the same deck with
       ``mos_ss_mismatch`` at 1.08 V and 125 C). The quarter-size
       replica half-cell at fixed VBN swings 0.403 V with a sigma of 38.2 mV
       at the typical corner and 0.363 V with 40.1 mV at the slow corner. A
       full-size half-cell gives 25.7 and 24.5 mV. Three sigma of the replica
       alone spans about 0.11 V against the 0.30 to 0.48 V row.
     - high
     - The replica is built from whole unit devices of a drive 1 half-cell
       (C1), and the locked row rbias_cell_swing holds the swing of a drive 1
       half-cell on the replica's VBN between 0.30 and 0.48 V at three sigma
       over 100 mismatch samples.
     - ``bench/rbias.sp`` prints the swing of a drive 1 half-cell on the
       extracted replica's VBN for each of signoff's 100 samples. With the
       PMOS loads the row missed at the typical corner (0.321 to 0.533 V at
       three sigma). ``bench/replica_mismatch.py`` splits the spread by
       device at the typical and the slow corner (doc/rbias.rst, section 4).
   * - S3
     - A drive 4 flip-flop needs about 28 um of gates and cannot fit between
       tap columns, which leave 21.16 um.
     - medium
     - The template limits a cell to 44 sites (21.12 um) and the generator
       refuses a wider source. Drive 4 sequential cells are built from drive 1
       latches and a scaled output buffer.
     - The generator test Reader.RefusesCellWiderThanTapGap (cases ``too_wide.sym`` and ``widest.sym``) and the template number max_sites.
   * - S4
     - Characterising every cell in CI breaks the 60 minute limit once the
       flip-flop is added: 3 x 3 constraint tables take about 10 minutes per
       sequential cell at two corners, 15 at three.
     - high
     - First answered by characterising outside CI with committed input
       hashes. That was replaced (C2): CI characterises every cell in full on
       every landing, drive 4 sequential cells are not built, and constraint
       points step the data-to-clock offset across clock cycles.
     - Stage 3 time printed by .ci/run, with the characteriser (step 3,
       pending).

3 Findings while building the template
=======================================

Building the template and the tap, and a review of the resulting changes to
the template, gave the findings in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Metal1 carries at most 1 mA per um of width by the kit's technology
       LEF, so a 0.44 um rail carries 0.44 mA. A CML cell draws its tail
       current all the time, and three drive 1 cells in each of the two rows
       beside a strap (600 uA) already exceed it, long before the VSS drop of
       S1 matters.
     - high
     - VSS and VDD rails 1.00 um wide (1.00 mA) and at most 20 uA of tail
       current per site at the fast corner, so a full 44-site gap in two rows
       puts 0.88 mA into either end of a rail (C5). The tap keeps a landing
       for two 1.5 um straps with 2 x 4 Via1 cuts on each rail.
     - The template check on every cell (rail items, cases
       ``vss_rail_narrow``, ``vdd_rail_narrow``, ``vss_rail_down``,
       ``vdd_rail_up``), signoff drc, lvs and abutment on ipcalm_tap_1, and
       the kit DRC of a strap landing on a column of taps
       (``gen/check/tests/test_landing.py``, with a case 5 nm under V1.b).
       The tail current per site (pending row plan:bench:tail_per_site, from
       the buffer) and the routed block's rail-current check (pending row
       plan:block:rail_current_check, step 7).
   * - B2
     - Rows alternate, so two cells meet bottom edge to bottom edge across the
       VSS rail. The first abutment run put the tap's substrate tie 0.10 um
       from its mirror (Act.b and pSD.b failed).
     - high
     - Bottom and top keep-outs in the template, ties inside the cell, and
       the tie's pSD run down to the edge so that mirrored ties merge.
     - signoff abutment on ipcalm_tap_1 and the template check's cases
       ``activ_bottom_0105`` and ``nactiv_bottom_0175``.
   * - B3
     - A P+ Activ 0.24 um below the top edge misses NW.c (0.31 um) where the
       NWell ends at a block's top row, and a PFET gate misses pSD.i
       (0.30 um). An NFET gate 0.18 um above the bottom edge misses pSD.j
       (0.30 um) from a mirrored tie's pSD.
     - medium
     - P+ Activ and PFET gates keep 0.31 um from the top edge, NFET gates
       0.30 um from the bottom edge.
     - The template check's cases ``pactiv_top_0305`` and
       ``ngate_bottom_0295``, each with a passing case at the limit.
   * - B4
     - Layers kept only inside the cell outline can meet a mirrored cell's at
       less than their spacing, for example two Metal2 jumpers 0.10 um apart.
     - low
     - Half-spacing keep-outs at the bottom and top edges for GatPoly, Cont,
       Via1 and Metal2, except supply Metal2 that ends on the edge on a Metal2
       track over a via to its rail.
     - The template check's cases ``gatpoly_top_0085``, ``cont_bottom_0085``,
       ``via1_bottom_0105``, ``metal2_bottom_0100``,
       ``metal2_off_track_on_edge`` and the passing ``metal2_vss_on_edge``.
   * - B5
     - The quarter-size replica does not track a drive 1 cell. In the
       first form of ``bench/studies/replica_mismatch.sp``, at the typical
       corner, the quarter replica needs VBN of 0.637 V and 34.8 uA for a
       swing of VDD/3, against 0.538 V and 87.5 uA for a full half-cell, so
       four replicas draw 139 uA
       where one cell draws 87.5 uA. The narrow load conducts about 1.6 times
       more per um of width than the full one.
     - high
     - The replica is built from whole unit devices of a drive 1 half-cell at
       its own gate lengths, at half current from series pairs (C1), and
       tracks a drive 1 cell within 2% of tail current at every corner.
     - ``bench/tests/test_rbias_fast.py`` holds a drive 1 half-cell on the
       extracted replica's VBN within 2% of twice the replica's current at
       the typical, slow and fast corners (-0.74, -1.26 and -0.88%), and the
       itail_ratio rows (step 3 on, pending).
   * - B6
     - 25 um is no whole number of sites, so the 44-site limit holds only for
       a fixed column pitch.
     - medium
     - Tap columns stand every 52 sites (24.96 um).
     - The template number tap_pitch_sites. The block's tapcell script comes
       with step 4.

4 Findings of the change review
===============================

The rails and the replica were changed after B1 and B5, together with the
power grid and the characterisation in CI, and the change was reviewed
before it was built. Its findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A replica made of a whole drive 1 half-cell draws 150 uA at the fast
       corner at the reference swing (172 uA when sized for 100 uA typical),
       over the rbias cell's 150 uA limit before its amplifier is counted.
     - high
     - The replica runs at half current from series pairs of unit devices
       (two loads and two tails in series), which keeps a full half-cell's
       device area and matching. Its tracking of a drive 1 cell is held
       within 2% of tail current at every corner.
     - Row rbias_idd at both signoff corners (93.7 and 66.8 uA), and
       ``bench/tests/test_rbias_fast.py`` at the fast corner (143.2 uA) with
       the tracking of R5 and B5.
   * - C2
     - Full characterisation of six sequential cells at three corners needs
       180 core-minutes of constraint runs, past the 120 of stage 3.
     - high
     - No drive 4 latch or flip-flop. Each constraint point is one transient
       whose data-to-clock offset steps across successive clock cycles, with
       bisection only in the cycle that first fails. A core-minute budget for
       the whole library is replaced by measured figures as cells are added.
       Nothing is taken from a cache.
     - Stage 3 time printed by .ci/run and the characteriser's cost per cell
       and corner (step 3, pending row plan:char:characteriser).
   * - C3
     - A 1.5 um strap carries 3 mA, which feeds three rows at full density,
       and straps fed only from the block edge give 28 mV of VSS difference
       in a 30-row region.
     - high
     - Horizontal TopMetal1 stripes re-feed every tap column at least every
       six rows, the size of a bias region comes from a worked voltage-drop
       budget, and the 3 mV limit is checked at the fast and the slow corner.
     - The routed block's rail-current and VSS-difference checks (step 7,
       pending rows plan:block:topmetal_stripes, plan:block:region_budget,
       plan:block:rail_current_check and plan:block:vss_difference).
   * - C4
     - At 20 uA a site a drive 4 flip-flop needs 45 to 52 sites, over the
       44-site limit, and the limit was first to be checked at step 9.
     - medium
     - Latches and flip-flops are built at drives 1 and 2 only. Every cell's
       bench runs a fast-corner operating point and prints its tail current
       per site, from the buffer on.
     - ``bench/tests/test_buf_fast.py`` runs ``bench/buf_fast.sp`` on the
       extracted ipcalm_buf_1 at mos_ff, 1.32 V and -40 C and holds its tail
       current to 20 uA per site (16.4 uA on 9 sites with the ideal VBN
       fixture), with ``bench/tests/test_rail.py`` for the limit itself, and
       the generator test Reader.RefusesCellWiderThanTapGap. Later cells
       bring their own fast-corner bench.
   * - C5
     - Rails first widened to 0.90 um carry 0.90 mA, so a full gap's 0.88 mA
       leaves 2%, which a replica that sets the swing at 0.48 V (9% more
       current) uses up.
     - medium
     - Rails 1.00 um wide, which leaves exactly M1.e (0.22 um) to the bias
       rail and 0.26 um from a track-16 wire to the VDD rail.
     - The template check's rail items (cases ``vss_rail_narrow``,
       ``vdd_rail_narrow``, ``vss_rail_down``, ``vdd_rail_up``) and its bias
       space item (cases ``bias_space_0215``, ``bias_pad_down`` and the
       passing ``bias_space_0220``), and the routed block's rail-current
       check (step 7, pending).

5 Findings of the routed block change review
============================================

The order of work was changed so that the routed block is built from the
buffer, tap, replica bias and fill cells before the AND2 and the latch, and
pin access was redefined so that Metal2 of the pin's own net blocks a point.
The change was reviewed before it was built. Its findings are given in the
following table, with the runs of the routed block (block/, built by ``make``)
that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - pdn removes VBN straps over the tap columns as floating and draws no
       VBN shape, because the bias rails are cell pins, so only the replica's
       own row is biased and the routed LVS fails.
     - high
     - The block's own power script (block/platform/straps.tcl) draws a
       0.48 um VBN strap in every tap column after pdngen, with one Via1 on
       every bias rail.
     - signoff routed on the eight-row block (LVS, 299 devices match), and
       the fault ``tests/faults/block_drop_vbn_cut.patch``, which leaves out
       the fourth row's VBN cuts and must fail the routed LVS.
   * - D2
     - pdn puts 2 x 3 Via1 cuts on a 1.5 um strap landing, TopMetal1 is
       vertical in the kit, and a third strap did not fit beside two 1.5 um
       straps.
     - medium
     - Landings of 2 x 3 cuts on 1.20 um VDD and VSS straps on Metal2 and
       Metal4, TopMetal1 vertical over the columns (VDD and VSS on alternate
       columns) and re-feed stripes on TopMetal2. pdngen connects only
       crossing layers and puts 2 x 2 cuts on a 1.20 um strap, so it draws
       the Metal1 follow-pins only and straps.tcl draws the rest.
     - The strap landing study for the three-strap column
       (``gen/check/tests/test_landing.py``, with cases 5 nm under V1.b and
       M2.b, and two 5 nm under M2.e that the kit's decks miss, listed as
       such), signoff routed (kit DRC clean), the via-location check of the
       block, and the rail-current check of step 7 (pending).
   * - D3
     - Fill cells drawn with rails and bias rail only leave a 0.48 um notch
       in the NWell band (NW.b) and untie the wells beyond a gap.
     - medium
     - Fill cells carry NWell and pSD across their whole width.
     - signoff drc of ipcalm_fill_1, _2 and _4, the template check's fill
       cases (``tests/cases/template_fill/``), and signoff routed with 101
       fill cells in the block, and signoff abutment beside every row cell.
       The abutment sample with the fill cells found a pSD checkerboard where
       two taps met corner to corner across a VDD edge, and the tap's opening
       now keeps 0.31 um of pSD at its side and top edges.
   * - D4
     - Up to 1,450 ipcalm_fill_4 cells in a region add about 7 pF to the
       30 pF at which the replica is benched.
     - medium
     - fill_cbias row and a region VBN-load sum against 30 pF.
     - Row fill_cbias passes at 34.2 fF typical and 32.8 fF slow (signoff
       spec on the fill bench). At that value a region full of fill_4 would
       add about 48 pF, not 7 pF, so the region budget of step 7 must count
       each fill_4 at its measured capacitance (pending row
       plan:block:region_budget).
   * - D5
     - CI characterised every cell before it routed the block, so a later
       cell's failure stopped CI before the central cells and the block were
       judged.
     - medium
     - CI characterises the central cells, routes the block, then
       characterises the later cells, and runs signoff whole last.
     - ``make`` runs and times stages 1 to 5 in that order, and ``make
       test`` runs the tests and then signoff whole, as printed by .ci/run.

6 Findings of the replica bias layout review
=============================================

The resistors and the compensation capacitor of ipcalm_rbias_1 do not both fit
in the lower band beside its NMOS devices, so the template was changed to let
an rhigh stack stand in the NWell band, with the band's pSD opened around it.
The change was reviewed before it was built, with probe cells run through the
kit's DRC, LVS and abutment. Its findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A divider split between the two bands, with one resistor in segments
       and two whole, puts 320 Ohm of heads more in one leg. The swing error
       rose from 1.60 to 4.81% typical and 8.04% fast.
     - high
     - The three divider resistors stand in one stack with equal segments
       (three of 1.86 um each), and the schematic gives each its total
       length.
     - Row rbias_swing_error on the extracted netlist at both corners (2.49
       and 0.45%). The generator does not refuse unequal divider segments by
       itself.
   * - E2
     - A band opening left closed at the top leaves a 0.16 um strip of band
       pSD (pSD.a), and a stack 0.155 um from a side edge fails pSD.b
       against a neighbour.
     - medium
     - The band pSD is opened through the top edge over a stack, whose
       implants keep 0.31 um from the top edge and 0.62 um from a side edge.
     - Template cases at 0.305 and 0.31 um from the top and 0.615 and 0.62 um
       from a side (``tests/cases/template_rhigh_band/``), and signoff drc
       and abutment on ipcalm_rbias_1.
   * - E3
     - A PMOS drain 0.18 um from a stack in the band loses its pSD and fails
       pSD.i, pSD.f, pSD.g, Sal.d, Cnt.g1 and Cnt.g2.
     - medium
     - P+ Activ keeps 0.49 um and a PFET gate 0.61 um from a band stack's
       implants, and the generator refuses anything closer.
     - Generator cases one grid step inside each limit
       (``gen/tests/resistor_test.cpp``).
   * - E4
     - The generator refused implants above y = 4.31 um and the template
       check reported every band opening outside a tap.
     - medium
     - Both recognise a stack in the band by nSD and EXTBlock over PolyRes and
       accept an opening only around one.
     - Template cases for a stack in the band, an opening with no stack and a
       body crossing y = 4.62 um.
   * - E5
     - LVS compares a resistor by its two ends only, so a wrong bulk or a
       body across the NWell edge passes.
     - low
     - The schematic gives VDD as the bulk of every resistor in the band, and
       the template check holds every band body wholly inside the NWell.
     - The template case of a body at 4.615 um, and the test of
       ``bench/tests/test_rbias.py`` that reads every rhigh bulk of the
       extracted netlist as VDD.
   * - E6
     - A band segment holds at most 1.86 um of body, and the lower heads'
       implants keep NFET gates under a stack below y = 3.71 um.
     - low
     - Both costs counted in the floorplan: the capacitor's gate is 2.0 um
       long under the stack, and the amplifier's rows keep their gates low.
     - Rows rbias_phase_margin and rbias_startup on the extracted netlist.

The review also proposed to bench the loop with the two taps that every
replica bias cell's rows hold, which would free capacitor area. It was not
taken, because the specification's rows hold the phase margin and the
start-up with 20 fF on VBN.

7 Findings of the resistor load change review
=============================================

The loads of every logic cell and of the replica were changed from triode
PMOS devices to rppd poly resistors, and the change was reviewed before it
was built, with schematic decks at the three corners on the extracted
replica. Its findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With rppd loads an AND2 driven on its lower input and a latch from its
       clock are still asymmetric, so single-ended arcs do not add up on
       their paths.
     - high
     - The whole-path check compares OpenSTA with ngspice on chains of
       extracted cells, and the AND2 takes one dummy device under B_N, which
       brought the Y to Y_N spread of a schematic AND2 chain from 37.3 to
       6.5 ps (6 um upper and 4 um lower pair, typical). The latch has no
       place for a dummy pair and keeps a spread of 19.7 ps typical and
       24.9 ps slow.
     - ``char/paths.py`` in ``make test`` on buffer chains of six stages at
       fanouts 1 and 3 and on AND2 chains of six stages driven through A and
       through B, both edges, both corners (doc/liberty.rst, section 5).
       OpenSTA overstates every buffer path and misses six of eight by 5.6
       to 16.4%, and every AND2 path through A by 7 to 27%, because the
       tables' input levels and pin capacitances differ from a chain's.
       Through B three of four paths pass and the slow rising path is
       understated by 6.2%.
       Each miss is listed on the pending list, and the latch's paths join
       with step 6. The skew study is ``make headroom`` (doc/headroom.rst,
       section 3).
   * - F2
     - The higher slow-corner tail current lowers the two-level tail node,
       and a schematic AND2 of a 4 um lower and 2 um upper pair steered 80%.
     - high
     - No plain AND2 size reaches 95% at both corners (8/8 gives 95.8 and
       94.6%). With one dummy device under B_N a 6 um upper and 4 um lower
       pair steers 96.0% typical and 95.3% slow, which the AND2 of step 5
       takes. An ideal 0.30 V shift of the lower inputs steers 97 to 99% but
       starves the slow tail.
     - The headroom table and the steering sweep of ``make headroom``
       (doc/headroom.rst, sections 1 and 2), with the driver's tests in
       ``bench/tests/test_headroom.py``; row and2_steer and the six-stage
       chain come with step 5 (pending).
   * - F3
     - With rppd loads the replica settles to a higher VBN at the slow corner,
       and the amplifier of the PMOS-load replica took 1174 ns to settle
       within 1% with 30 pF on VBN, past the 1000 ns of rbias_startup.
     - high
     - The amplifier was resized: pair 1.3/0.5 (one finger on REP, two on
       VREF), mirror 1.2/0.2 with a ratio of 2, tail 1.0/0.55 at about 20 uA
       from its resistor-fed diode, capacitor 8.2/2.42.
     - Rows rbias_startup and rbias_phase_margin, run by signoff on the
       extracted ipcalm_rbias_1 at both corners with 20 fF and 30 pF
       (doc/rbias.rst, section 3), and at the fast corner by
       ``bench/tests/test_rbias_fast.py``.
   * - F4
     - The three-sigma window of a drive 1 half-cell on the replica held at
       the typical corner only, and a drive 1 cell drew 3.4% less than twice
       the replica's current at the slow corner, not the 2% the plan
       claimed.
     - high
     - rppd loads in the cell and the replica, the amplifier pair and its
       mirror at about three and four times their finger area. The divider
       keeps its area, because four times its area does not fit in the NWell
       band beside the rppd loads and the mirror (plan:rbias:divider_area).
       The fast-corner window stands on the pending list with its figures.
     - Row rbias_cell_swing, 100 samples at the typical and the slow corner
       on the extracted cell, and ``bench/replica_mismatch.py``, which splits
       the spread by device at both corners and checks the root-sum-square of
       the parts against the whole (doc/rbias.rst, section 4). Tracking is
       printed at three corners by ``bench/tests/test_rbias_fast.py``, where
       the slow corner's -3.6% is a listed miss (plan:rbias:slow_tracking).
   * - F5
     - Two 0.5 x 8 um loads with their heads do not fit in a 9-site cell, and
       a bent resistor may extract up to 2 w longer for each bend.
     - medium
     - Each load is one U of two 3.55 um legs and one bend (b = 1, ps =
       0.18 um), the same in the buffer and in both replica loads, and the
       buffer is 11 sites wide. Magic measures each load at 8.28 um, and
       signoff extracts it with the schematic's l, b and ps.
     - signoff drc, lvs, pex and abutment on ipcalm_buf_1 and
       ipcalm_rbias_1, and the test of ``bench/tests/test_buf.py`` that holds
       the extracted load's resistance (4.11 kOhm) within 3% of its drawn
       squares (4.22 kOhm).

8 Findings of the replica bias change review
============================================

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ff, 1.32 V, 125 C, outside the corner table, the swing error was
       9.80% and the supply current 172.1 uA.
     - low
     - Series replica switches, a longer MN_A1, an rhigh-fed bias: 6.08%
       and 146.5 uA.
     - ``bench/tests/test_rbias_crossings.py``, 6.08% listed.
   * - G1
     - At the same crossing the swing error is 8.3% with typical and 10.6%
       with wcs resistors.
     - low
     - None; a second stage needs current and start-up room that the
       replica lacks.
     - ``bench/tests/test_rbias_crossings.py``, both listed.
   * - G2
     - Start-up with 30 pF at ss, 1.08 V, 125 C: 987 ns, and 22 of 60
       mismatch samples past 1000 ns.
     - medium
     - Bias PMOS widened to 0.34 um: 868 to 947 ns.
     - rbias_startup, signoff and crossings; not under mismatch.
   * - G3
     - Phase margin with 20 fF is 61.4 degrees at sf, wcs, 1.32 V, -40 C.
     - low
     - None needed; rbias_phase_margin's limit holds.
     - Not run in CI; the crossings' least margin is 63.2 degrees.
   * - G4
     - Tracking reaches -1.86% at ss, 1.08 V, -40 C, which
       ``bench/tests/test_rbias_fast.py`` does not run.
     - low
     - None needed; within 2%.
     - ``bench/tests/test_rbias_crossings.py``.
   * - G5
     - The architecture's section 2.4 names one replica switch, a
       resistor-fed diode and a plain capacitor, not the cell as built.
     - low
     - Replica bias, section 1, describes the cell as built.
     - rbias_startup from a 10 ns VDD ramp only.
   * - G6
     - MN_A1 and MN_A2 differ in length and are not interleaved, so a
       gradient adds offset.
     - low
     - None; interleaving needs a routed AMP_TAIL in a full lower band.
     - Not benched; the mismatch bench samples random mismatch only.

9 Findings of the AND2 crossings bench
======================================

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The 6/4 AND2 steers 89.6 to 93.7% at five 125 C crossings outside the
       corner table.
     - low
     - None; it steers 95.96, 95.25 and 95.40% at the three corners.
     - ``bench/tests/test_and2_crossings.py``, the five as listed misses.
