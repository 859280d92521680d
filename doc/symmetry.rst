.. ============================================================================
.. symmetry.rst  Layout symmetry check of cs1
.. ============================================================================

Layout symmetry check
=====================

1. Comparison
-------------

A complex section is only as good as the match between its I and Q paths and
between the + and - sides of each path. The layout check
``bidpoly.layout.symmetry`` holds the drawn geometry to that match. It reads
the GDS with klayout.db, flattens the top cell and compares every layer and
datatype in the file, pin layers included, with its own mirror image. Texts
are left out. Shapes are merged per layer before the comparison, so only
the drawn area counts and not how it is cut into shapes. Every instance of an
exempt cell is removed first, at any depth. For cs1 these are cs1_xover, the
crossover on the block axis whose two sides differ by design, and cs1_bias,
the bias cell placed once below the halves, whose IREF resistor pair is
wired differently left and right of the axis.

Two comparisons are made.

* Block. The whole layout is compared with its mirror image about the
  block axis. This holds the I half against the mirrored Q half and every
  shape on the axis against itself. It holds the same whether the halves
  are one cell placed twice or drawn flat.
* Side. For each half, the shapes inside its span [a - d, a + d] are
  compared with their mirror image about the path axis a, where d is the
  distance from a to the block axis. Differences are counted inside the
  span only, and the exempt regions of section 2 are taken out.

A difference is printed as *extra* when it is drawn at that place but not at
the mirror position, and as *missing* when it is drawn only at the mirror
position. A single change to one half therefore shows up in the block
comparison and in the side comparison of that half, and the other half's
side comparison still passes. A change drawn inside cs1_half itself appears
in both halves, so it breaks the two side comparisons and not the block.

The layout of cs1 is drawn by the section generator
``bidpoly.layout.section`` from the sizes record ``bidpoly.section.CS1``
(doc/layout.rst). The half cell cs1_half is 68.6 um wide. It is placed with
its path axis at x = -34.3 um (I path), and the same cell mirrored at
x = +34.3 um (Q path). The block axis is x = 0, and the block measures
137.2 x 99.6 um with the bias cell below y = 0. The path axes are computed
by ``symmetry_args`` in the generator from the planned width of the half
cell, and are not retyped anywhere.

2. Exempt regions
-----------------

Inside a half the + side (u < 0) is drawn as the mirror image of the -
side, except in three kinds of places. A Metal3 column or a Z line that
meets one of two tracks drawn across the whole half (ZP and ZN, or the feeds
FP and FN) lands on the track of its own side, so its mirror image lands on
the other track. The single-ended common-mode amplifier sits on the path
axis. The port pins of the block sit on the block axis, which is the edge
of each half's span.

The generator writes the table of these places from its own plan of the
half, so it follows the floorplan when a size changes. The table of cs1 is
``bidpoly.layout.section:SIDE_EXEMPT_CS1``, which
``bidpoly.layout.section.exempt_for(bidpoly.section.CS1)`` returns. A row is
a box in half coordinates, u from the path axis and y up, and it exempts
that box and its mirror image in both halves. A difference inside two boxes
is counted once, against the first row. The rows are sized as follows.

* pick_N. 0.5 um wide, centred on the column or Z line, from 0.25 um below
  the lower of its two tracks to 0.25 um above the higher.
* core_DEVICES_N. Each device of the single-ended common-mode amplifier,
  0.2 um past its ends and from 1.5 um below its origin to 1.3 um above its
  fingers, which holds its tap or rail strap, gate strap and drain bus. A
  device and its twin across the path axis share one row.
* core_NETS_N. The Metal3 columns that the amplifier draws once, grouped by
  their distance from the path axis, 0.3 um to each side of the column and
  0.3 um past its ends. A column on the path axis, or one with a twin of the
  same net and span across it, is its own mirror image and gets no row.
  Rows that lie wholly inside an earlier row are left out.
* pin_NAME. The 0.1 x 0.2 um half of a pin that lies inside the half.

The rows and reasons below are those that ``make symmetry`` printed, in um.

.. list-table::
   :header-rows: 1

   * - Name
     - u
     - y
     - Drawn there
     - Reason printed
   * - pick_1
     - 5.37 to 5.87
     - 37.47 to 38.59
     - Ka collector column
     - via lands on the Z or feed track of its own side
   * - pick_2
     - 6.67 to 7.17
     - 37.47 to 38.59
     - Ka base column
     - via lands on the Z or feed track of its own side
   * - pick_3
     - 15.47 to 15.97
     - 37.47 to 38.59
     - output pair base column
     - via lands on the Z or feed track of its own side
   * - pick_4
     - 23.97 to 24.47
     - 37.47 to 38.59
     - Kb collector column
     - via lands on the Z or feed track of its own side
   * - pick_5
     - 25.27 to 25.77
     - 36.85 to 39.21
     - Kb base column, on the FN or the FP feed
     - via lands on the Z or feed track of its own side
   * - pick_6 to pick_9
     - 1.45 to 1.95, 16.15 to 16.65, 2.10 to 2.60, 16.80 to 17.30
     - 37.47 to 38.59
     - Z lines of the four capacitor units
     - via lands on the Z or feed track of its own side
   * - pick_10
     - 21.92 to 22.42
     - 37.47 to 38.59
     - load drain column
     - via lands on the Z or feed track of its own side
   * - core_mnei1_1 to core_mpdi2_6
     - 0.22 to 19.00
     - -0.10 to 7.70 and 63.02 to 73.82
     - the amplifier's NMOS mirrors, error pair and PMOS mirror, one row each
     - single-ended common-mode amplifier devices and their straps
   * - core_nd_pd_7 to core_pg_17
     - 0.32 to 18.38
     - 5.43 to 89.48
     - the NE, ND, PD, PG, MKA and VREF columns drawn once
     - column of NET, drawn on one side only
   * - pin_iba, pin_ibb, pin_nref
     - 34.20 to 34.30
     - 29.70 to 29.90, 30.32 to 30.52, 30.94 to 31.14
     - IBA, IBB and NREF pins on the GA, GB and GR tracks
     - IBA pin on the block axis, and likewise for IBB and NREF
   * - pin_iref
     - 34.20 to 34.30
     - 87.22 to 87.42
     - IREF pin on the VREF track
     - IREF pin on the block axis
   * - pin_vdd
     - 34.20 to 34.30
     - 63.51 to 63.71
     - VDD pin on the PMOS rail
     - VDD pin on the block axis
   * - pin_vss
     - 34.20 to 34.30
     - 18.10 to 18.30
     - VSS pin on the TopMetal1 plate
     - VSS pin on the block axis

Note that the pin rows also exempt their mirror image at the outer edge of
each half, u = -34.3 to -34.2, where only the ends of tracks and plates
that run the full width of the half lie.

The core rows cover the amplifier's own devices and columns only. A side
device's twin left out of cs1_half (MP0, MPC or MTB) fails the check, which
tests/test_symmetry.py holds.

3. Running the check
--------------------

The check is run by ``make symmetry``, which builds build/gds/cs1.gds first
when it is out of date. It takes the options from
``bidpoly.layout.section.symmetry_args(bidpoly.section.CS1)`` and runs the
command below. CI runs the same target after the layout is built, and a
failing check fails CI.

::

   python3 -m bidpoly.layout.symmetry build/gds/cs1.gds --top cs1 --axis 0 \
       --path-axis -34.3 --path-axis 34.3 --exempt-cell cs1_xover \
       --exempt-cell cs1_bias --exempt-table bidpoly.layout.section:SIDE_EXEMPT_CS1

Every input is given on the command line. Its options are the following.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - GDS
     - layout to check
   * - --top CELL
     - cell that is flattened and compared
   * - --axis X
     - block axis in um, on the database grid
   * - --path-axis X
     - path axis of one half in um, given once per half
   * - --exempt-cell NAME
     - cell left out of both comparisons, may be repeated
   * - --exempt-table MODULE:NAME
     - exempt-region table, a tuple of (name, u0, y0, u1, y1, reason)

The check prints every exempt cell with the number of instances removed,
and every exempt region with its reason and the area of difference it
absorbed in each half, so that an exemption in use is visible. It then
prints one line for each comparison. A comparison that fails lists, for
each differing layer, the number and area of its differences and the first
six as um boxes, lowest x first. The last line reads ``symmetry: PASS`` or
``symmetry: FAIL in`` followed by the comparisons that failed.

The exit status is 0 on a pass and 1 on a failure. The check stops with
status 2 and one line on stderr when it cannot run: a missing or unreadable
GDS, a top cell or an exempt cell that is not in the file, a malformed
option or table (a row that is not six fields, a name used twice, an empty
reason, corners that are not numbers in order, a box that reaches past a
half), a table module that cannot be imported or lacks the table, an axis
off the database grid, a path axis on the block axis, and a layout with
nothing to compare, either once the exempt cells are removed or inside the
span of a half. A table written for a wider section is refused for this
reason (the pin rows of the draft sec_lf4_first at C0 = 0.7 pF ended at
u = 42.88 um).

4. Result on cs1
----------------

The result below was made by ``make symmetry`` on the working tree after
commit 75a66d9, with the core rows written per device and per column, before
it was committed. Both comparisons pass on the 32 layers of the file, with
cs1_xover and cs1_bias (one instance each) removed. Every region absorbed
the same area in both halves, and every one absorbed some. The areas are
given below.

.. list-table::
   :header-rows: 1

   * - Region
     - Absorbed per half (um2)
   * - pick_1 to pick_4, pick_10
     - 0.8364 each
   * - pick_5
     - 1.5804
   * - pick_6 to pick_9
     - 1.6208 each
   * - core device rows, 6 rows
     - 0.3102 to 69.1242, 142.19 in all
   * - core column rows, 11 rows
     - 0.8664 to 16.4742, 80.94 in all
   * - pin_iba, pin_ibb, pin_nref, pin_iref, pin_vdd, pin_vss
     - 0.0400 each

The left-out runs below were made before the core rows were tightened, on
the GDS of commit dbe6502's working tree.

The same command was run on the same GDS with one input left out, to show
what each exemption holds back. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Left out
     - Block
     - Each side
   * - exempt table
     - pass
     - fails on 13 layers
   * - cs1_xover
     - fails on 5 layers
     - fails on 5 layers
   * - cs1_bias
     - fails on 3 layers
     - fails on 15 layers

The crossover and the bias cell both lie across the block axis, inside the
span of each half, so either one left in also breaks the side comparisons.
