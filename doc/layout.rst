.. ============================================================================
.. layout.rst  Section layout generator and its area model
.. ============================================================================

Section layout generator
========================

1. Design
---------

A section's layout is drawn by ``bidpoly.layout.section`` from the same
sizes record (``bidpoly.section.Sizes``) that its circuit is built from. The
generator builds the circuit first and places what it holds by role: the
npn pair of every role in the record with its rppd halves and its tail, the
load, load master, feedforward and VBP devices of each side, and the
single-ended common-mode amplifier of each path. A device that the circuit
gains is placed without a change to the generator, as long as its name
follows the circuit's pattern (a side device ends in its path and side,
a core device in its path and a number).

One cell holds the I path. The Q path is the same cell mirrored about the
block axis, so the two halves are mirror images by construction. Inside a
half the + side (u < 0) is drawn as the mirror image of the - side. The
crossover cell on the block axis joins each path's Z tracks to the other
path's Kb feeds and crosses the Q path's. A block (cs1) adds the bias cell,
placed once, with the IBA, IBB and NREF masters and the IREF resistor. The
sections of lf4 have no bias cell.

Every coordinate follows from the footprints below it. Nothing is placed
at a fixed height, and a change of one size moves only what lies above it.

The generator is held in three modules. ``bidpoly.layout.floorplan`` holds
the floorplan rules, the device footprints, the stack of a half and the
Metal3 column allocator, which the floorplan uses to clear the columns of
the npn rows. ``bidpoly.layout.routing`` routes a floorplan, and its
``plan`` returns the half of least area that routes, kept per record.
``bidpoly.layout.section`` draws the half, the crossover and the bias cell
from that plan, and holds the variant cells and their side exempt tables.

2. Floorplan
------------

The half is a stack of full-width slices, from the bottom up, listed below
with their heights in cs1, as ``bidpoly.layout.area.model`` gives them.

.. list-table::
   :header-rows: 1

   * - Slice
     - Contents
     - Height in cs1
   * - bias cell
     - masters in one NMOS row, IREF resistor pair on the axis, their tracks (block only)
     - 9.08 um
   * - array and NMOS rows
     - capacitor array with the NMOS rows and their tracks beneath it, VSS Metal4 shield
     - 36.40 um
   * - Z and feed tracks
     - FP, ZP, ZN and FN on Metal2, the crossover on the block axis
     - 3.26 um
   * - npn rows
     - every pair of a side in one row, its rppd halves upright beside each npn
     - 20.52 um
   * - midpoint tracks
     - the RE midpoint of each pair, and the sense line of the common-mode loop
     - 2.64 um
   * - PMOS rows
     - common-mode amplifier on the path axis, loads and masters beside it
     - 21.94 um
   * - PMOS tracks
     - PG, CS, VBP, VREF and the amplifier's own nets
     - 5.52 um

The capacitor array of a path is a checkerboard of R rows and C columns of
square units, C even, so that the mirror image of a Z+ unit is a Z- unit.
R C is twice the units per Z node. With R even the two nodes share one
centroid. With R odd, which an odd unit count forces, their centroids stand
p / (2 R) apart across the path axis, p being the unit pitch. The generator
plans every shape that the unit count allows, with the amplifier's rows at
the bottom or at the top of the NMOS and PMOS rows, ranks the plans by area
and keeps the first that routes. Only when none routes is the half made
wider than its array, by 8, 16 or 24 um. It chose the shapes below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units per Z node
     - Unit side
     - Array (R x C)
   * - sec_cs1
     - 4
     - 12.9 um
     - 2 x 4
   * - sec_lf4_first (g = 0.7654)
     - 3
     - 12.82 um
     - 1 x 6
   * - sec_lf4_inner (g = 1.8478)
     - 8
     - 12.27 um
     - 2 x 8
   * - sec_lf4_last (g = 0.7654)
     - 3
     - 12.785 um
     - 1 x 6

Routing uses one direction per layer. Tracks run across on Metal2 in the
four bands of the stack, every connection rises or falls to its track on a
Metal3 column, Metal4 carries the shield and the Z lines, Metal5 is the
bottom plate and TopMetal1 the grounded top plate. Each Metal3 column is
placed by an allocator that keeps columns whose y spans meet 0.62 um apart,
checks each side column against its own mirror image, and reserves 3.1 um
at the block axis for the crossover, the bias risers and the IREF riser.
A MOS device wider than 6 um (NMOS) or 8 um (PMOS) per finger, or longer
than a row, is drawn as parallel pieces, which LVS merges. Finger widths are
rounded to the 5 nm grid (20.56 um in 5 fingers is drawn as 5 x 4.11 um).
A gate column lands on the gate strap 0.4 um inside a finger of at least
0.8 um, or at the centre of an inner source region, which sends no strip up
to the drain bus; the error pair's 0.5 um fingers are reached there. A
diode-connected device gets one column, from its gate strap through its
drain bus (where it lands a second via) to its track.
Rows are filled first fit by decreasing length. When the pairs of a side do
not fit one npn row, the next row is shifted until its columns clear those
that the row below sends down.

3. Levers of the area budget
----------------------------

The levers of architecture section 4.2 that a single section can take are
all taken, and the kit's DRC refused none. The table lists each with what
the deck asked of it.

.. list-table::
   :header-rows: 1

   * - Lever
     - Taken as
     - Rules that shaped it
   * - NMOS rows under the MIM arrays, VSS Metal4 shield under the Z plates
     - every NMOS row lies under the array, wiring under it on Metal1 to
       Metal3, the shield is one VSS Metal4 plane with a slot around each Z line
     - M4.f (0.6 um from a line over 5 um wide along 10 um): slots 1.5 um
       wide. Slt.c.M4 (no Metal4 wider than 30 um without a slit): the shield
       is cut 1.5 um back from each half's edge. M5.f (the same for Metal5):
       units 1.8 um apart and 1.2 um from the Metal5 ring
   * - dummies on the array's outer edge only
     - a ring of 2 um dummy strips round each path's array, none between units
     - MIM.b, M5.f
   * - packed npn rows
     - all pairs of a side in one row, rppd upright beside its npn
     - EXTB.c (0.31 um from EXTBlock to pSD): 3.85 um from rppd body to npn origin
   * - bias masters in a cell of their own, placed once per block
     - ``sec_cs1_bias`` below the halves, risers up the block axis
     - none
   * - one array per path across the sections
     - not taken: the generator draws one section; an lf4 block that abuts
       its sections' arrays is not drawn yet
     - none
   * - shorter tails
     - a sizing choice, drawn as the record gives it
     - none

A scratch cell with a 12.9 um unit over an sg13_hv_nmos, a slotted VSS
Metal4 shield between them and a Z line through the slot was clean in DRC
and LVS before the generator was written (``signoff run`` of a scratch
configuration with ``--only drc,lvs``).

4. Area
-------

The area by function of the drawn cells is listed below, from
``make sections`` and ``python3 -m bidpoly.layout.area
build/sections/sections.gds`` at commit 0fa52b6. Each point of the box
counts once, in the first function of the order bias, tails, other NMOS,
npn, loads, capacitors, wiring, so the NMOS under the array count as
devices. Wiring is the four track bands, and empty is what no function
covers.

.. list-table::
   :header-rows: 1

   * - um2
     - sec_cs1
     - sec_lf4_first
     - sec_lf4_inner
     - sec_lf4_last
   * - capacitors
     - 2,097
     - 1,610
     - 4,023
     - 1,531
   * - npn and rppd
     - 802
     - 799
     - 772
     - 1,075
   * - tails
     - 1,214
     - 1,049
     - 1,989
     - 1,232
   * - other NMOS
     - 1,290
     - 1,289
     - 2,101
     - 1,242
   * - loads and other PMOS
     - 743
     - 730
     - 919
     - 711
   * - bias cell devices
     - 742
     - 0
     - 0
     - 0
   * - wiring
     - 1,672
     - 2,685
     - 2,505
     - 2,928
   * - empty
     - 3,850
     - 5,299
     - 6,800
     - 4,959
   * - total
     - 12,410
     - 13,462
     - 19,108
     - 13,678
   * - NMOS under the array
     - 2,310
     - 2,156
     - 3,681
     - 2,220

cs1 is 137.20 x 90.45 um, 12,410 um2, under its stretch row area_stretch
of 15,000 um2 and 41 % below the hand floorplan's 21,041 um2. The empty
third is the strips next to the devices at the ends of each row, the 3.1 um
kept free at each side of the block axis, and the npn row, whose rppd
halves stand 14 um tall beside npn transistors 7 um tall. sec_lf4_inner is
the widest section, 244.72 um, as wide as its 2 x 8 array. Every half of
the sized lf4 cells is as wide as its array.

5. Area model
-------------

``bidpoly.layout.area.model`` gives a section's width and height from the
sizes record without drawing. It runs the generator's floorplan, which takes
every footprint from the primitives themselves (drawn once into a scratch
layout) and the npn13G2 footprint from a table that the generator holds
against the kit's PCell each time it draws. The height is the sum of the
slices of section 2 and the width twice the half's. The model and the drawn
box agree as listed below (``tests/test_area.py``).

.. list-table::
   :header-rows: 1

   * - Record
     - Model
     - Drawn
     - Error
   * - sec_cs1
     - 12,375 um2
     - 12,410 um2
     - -0.28 %
   * - sec_lf4_first
     - 13,413 um2
     - 13,462 um2
     - -0.36 %
   * - sec_lf4_inner
     - 19,047 um2
     - 19,108 um2
     - -0.32 %
   * - sec_lf4_last
     - 13,629 um2
     - 13,678 um2
     - -0.36 %
   * - cs1 at 5 units (1 x 10)
     - 23,037 um2
     - 23,116 um2
     - -0.34 %
   * - cs1 at 6 units (3 x 4)
     - 14,112 um2
     - 14,147 um2
     - -0.24 %

The drawn box is 0.25 um taller than the model, where the output columns
end on the top edge. The limit is 5 %, and ``python3 -m bidpoly.layout.area
GDS`` exits with status 1 past it and 2 on a record or file it cannot read.
At 5 units per node the array leaves two rows of four for one row of ten,
and at 6 it takes a third row of four. Drawing a variant cell takes 58 to
75 ms and the model 13 to 20 ms (``benches/bench_layout.py``, best of
three, each planning afresh). A plan is kept per record, so a record that
is modelled again costs nothing.

6. Symmetry and balance
-----------------------

Every variant cell passes the check of doc/symmetry.rst, with its
crossover (and for cs1 its bias cell) as exempt cells and its own exempt
table, ``bidpoly.layout.section:SIDE_EXEMPT_<CELL>``, computed from the
floorplan. ``python3 -m bidpoly.layout.section GDS`` runs the check on each
variant and prints the command it ran. The table holds three kinds of
regions, which follow.

.. list-table::
   :header-rows: 1

   * - Kind
     - Region
     - Reason
   * - pick_N
     - 0.5 um wide, over the Z or feed tracks
     - a column or Z line lands on the track of its own side
   * - core_nmos, core_pmos, core_risers
     - the amplifier's devices and tracks, a 1.55 um column on the path axis
     - single-ended common-mode amplifier, its risers and its sense line
   * - pin_*
     - 0.1 x 0.2 um on the block axis
     - port pins of the global nets

The parasitic balance of doc/balance.rst, on the netlist of ``signoff
extract signoff/sections.toml``, gives the figures below (``make
sections-balance``). The lf4 netlists are renamed from ZIP to IIP and so on
first, because the command reads the Z nodes under their cs1 names.

.. list-table::
   :header-rows: 1

   * - Figure
     - sec_cs1
     - sec_lf4_first
     - sec_lf4_inner
     - sec_lf4_last
     - Limit
   * - z_side_pct
     - 0.155 %
     - 0.170 %
     - 0.098 %
     - 0.167 %
     - 1 %
   * - z_path_pct
     - 0.013 %
     - 0.015 %
     - 0.007 %
     - 0.015 %
     - 1 %
   * - kb_feed_pct
     - 0.010 %
     - 0.017 %
     - 0.007 %
     - 0.017 %
     - 0.5 %

The feed tracks lie outside the Z tracks, in the order FP, ZP, ZN, FN.
With the feeds inside, the ZN track of the I path had both of the Q path's
nodes beside it, and z_side_pct of path I was 1.17 % in cs1 and 2.64 % in
the lf4 end section.

7. Sign-off
-----------

``make sections-check`` draws sec_cs1 and every distinct section of the
sized lf4 (first, inner and last, from build/lf4/sizes.toml) into
build/sections, signs them off with ``signoff run signoff/sections.toml
--only drc,lvs,pex,spec,rebuilt``, and runs the symmetry check, the area
command and the balance. At commit 0fa52b6 DRC found nothing in the
four cells and LVS matched all four (87, 84, 86 and 96 devices after
merging). The schematics in views/sections are written by
``bidpoly/layout/sections_top.py`` from the circuit and renewed with
``make sections-views``.

Before the cells were drawn from the sized block, the same steps were run
in a scratch folder on 16 more records, the four ladder places (first,
inner, last and single) of ``lf4_section`` at C0 = 0.4, 0.5, 0.7 and
1.0 pF. These and the three variant cells of that time, 19 in all, were
clean in DRC and matched in LVS,
every one passed the symmetry check, the model was within -0.35 % of every
drawn box, and the worst balance figures were z_side_pct 0.351 %,
z_path_pct 0.033 % and kb_feed_pct 0.037 %. Six of them needed a half wider
than its array and one of them two npn rows.

8. Block
--------

``bidpoly/layout/block.py`` draws lf4 from the size command's record
(``bidpoly layout build/lf4``, which writes build/lf4/lf4.gds and then runs
the symmetry check on the flattened block). The section generator is split
by concern: ``floorplan.py`` stacks the rows and bands of a half,
``routing.py`` places its Metal3 columns and chooses the plan of least area
that routes, and ``section.py`` draws the halves, the crossover and the
bias cell.

The four sections are stacked on the block axis in ladder order, section 1
at the bottom over the bias cell, each with its I half left of the axis and
its Q half right. Every section is planned at one half width, so that the
path axes of all sections line up and the side check runs on the flat
block. The block takes the natural width of one of its sections and plans
the others at it; of the two natural widths of the sized lf4 (97.52 and
122.36 um per half) the narrower gives the least area, with the inner
sections' arrays drawn as 4 x 4 units in place of 2 x 8. A half wider than
its array by 5 um or more carries the Metal5 ring and the TopMetal1 plane
past the array only as a 10 um bar, because a solid plane that wide would
need slits (Slt.c.M5, Slt.c.TM1).

The couplings between sections run in the halves. Each plan of a ladder
section reserves Metal3 lines for them after its own routing, mirrored
about the path axis: a landing from the top edge down to the Z tracks
(first and inner sections), a landing from the bottom edge up to the Z
tracks (inner and last sections), and a line through the whole section
that carries its prev pair's collectors down to the section below (inner
and last sections). The reservation is the same in the variant cells of
``make sections-check``, which do not draw the lines. A channel between
two sections joins the lines on Metal2 tracks: the prev coupling straight,
the next coupling crossed (P to N) on two tracks of its own, which is the
declared crossover region of each half, and the prev pair's collectors
back into its own through line. Stubs of different nets in a channel must
stand a column pitch apart, which the planner checks. The bias cell sits
under section 1 with its risers to that section's tracks, and strips of
Metal3 lines along both outer edges join the GA, GB, GR, VREF and VDD
tracks of every section, beside a TopMetal1 VSS strap that meets each
section's plane. Every port is labelled on metal in the top cell: the
inputs on the Z columns of section 1, the outputs on the collector columns
of section 4, and IBA, IBB, IREF, VDD and VSS on the block axis of
section 1.

The area model of the block is the drawn box of the plan, the two strips
beside the common width times the stacked sections, channels and bias
cell. It gives 77,804 um2 against the drawn 77,710 um2 (+0.12 %,
tests/test_block.py holds it within 5 %). The size command's own estimate
of 78,687 um2 takes every section at its natural width with a 6 um routing
band between sections and is within 1.3 % of the drawn box. The core_area
row (at most 100,000 um2) is met and the stretch row of 60,000 um2 is not.
The table below splits the drawn box by function, generated from the GDS
by ``python3 -m bidpoly.layout.block area``.

.. include:: lf4_area.rst

Devices cover about 40 % of the box. What holds the block above
60,000 um2 is the routing between and around the devices: the bands of
horizontal tracks in every section (four bands a section, each up to
7 um tall and as wide as the block), the space that the planner leaves
between rows for the Metal3 columns, and the inner sections, whose 4 x 4
arrays fill 66 of the 97.5 um of each half, so that their NMOS rows beside
the arrays leave part of the 106 um tall sections empty. The channels and
strips add 10 %. Sharing one array per path across sections and packing
the npn rows, the levers of section 3 not yet taken, act on the first and
last of these.
