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
cell, and are written nowhere by hand.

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
* core_nmos and core_pmos. From the path axis to 0.5 um past the
  amplifier's outermost device. core_nmos runs from 0.4 um below those
  devices to the top of the NMOS track band, and core_pmos from the bottom
  of the midpoint track band to the top of the PMOS track band.
* core_risers. From the path axis to u = 1.55 um, from the bottom of the
  NMOS track band to the top of the PMOS track band.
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
   * - core_nmos
     - 0 to 7.12
     - 0.44 to 34.84
     - amplifier NMOS devices, their columns and the NMOS tracks
     - single-ended common-mode amplifier devices and their tracks
   * - core_pmos
     - 0 to 19.30
     - 60.73 to 89.88
     - amplifier PMOS devices, their columns and the PMOS tracks
     - single-ended common-mode amplifier devices and their tracks
   * - core_risers
     - 0 to 1.55
     - 27.79 to 89.88
     - NE, ND and PD risers and the sense line
     - common-mode amplifier risers and sense line on the path axis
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

The core rows are wider than the amplifier. core_pmos spans every PMOS row
out to the amplifier's outermost device (MPD at u = 16.12 um), so it also
covers both twins of the side devices MP0 and MPC in the upper PMOS row and
the inner edge of the loads. core_nmos covers the first 7 um of the tails
MTB, MOU and MFB, which start next to the path axis. A difference between
the + and - sides inside these boxes is not seen by the side comparison. A
twin of MP0 or MPC left out of cs1_half passes the check, which
tests/test_symmetry.py holds as a listed miss, while a twin of MTB left out
fails it on the part of the tail outside core_nmos.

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
reason (the pin rows of sec_lf4_first end at u = 42.88 um).

4. Result on cs1
----------------

The result below was made by ``make symmetry`` on the working tree after
commit dbe6502 with the generated layout, before it was committed. Both
comparisons pass on the 32 layers of the file, with cs1_xover and cs1_bias
(one instance each) removed. Every region absorbed the same area in both
halves, given below.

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
   * - core_nmos
     - 56.1100
   * - core_pmos
     - 166.9330
   * - core_risers
     - 0.0800
   * - pin_iba, pin_ibb, pin_nref, pin_iref, pin_vdd, pin_vss
     - 0.0400 each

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
