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
exempt cell is removed first, at any depth. For cs1 that is cs1_xover, the
crossover on the block axis whose two sides differ by design.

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

The layout of cs1 places cs1_half at x = -42 um (I path) and the same cell
mirrored at x = +42 um (Q path). The block axis is x = 0.

2. Exempt regions
-----------------

Inside a half the + side (u < 0) is drawn as the mirror image of the -
side, except where one of two buses drawn across the whole half is picked
by a via, and in the single-ended common-mode amplifier on the path axis.
The strip of the block axis that holds the IREF resistor and the port pins
also falls inside each half's span. These places are declared in one table,
SIDE_EXEMPT in bidpoly/layout/cs1.py, beside the floorplan constants it is
written from. A row is a box in half coordinates, u from the path axis and
y up, and it exempts that box and its mirror image in both halves. The
regions were found by running the check with no table and drawing one box
around each feature that differed. A difference inside two boxes is
counted once, against the first row.

The table holds the regions below, in um.

.. list-table::
   :header-rows: 1

   * - Name
     - u
     - y
     - Reason
   * - z_line_1 to z_line_4
     - 4.3 to 4.7, 10.3 to 10.7, 19.3 to 19.7, 25.3 to 25.7
     - 41.8 to 43.2
     - capacitor line via lands on the ZP or the ZN bus
   * - z_trunk
     - 16.3 to 16.7
     - 41.8 to 43.2
     - Z trunk via lands on its own side's Z bus
   * - kb_feed
     - 12.5 to 12.9
     - 81.3 to 82.5
     - Kb base via lands on the FP or the FN feed
   * - ne_strap
     - 5.35 to 5.85
     - 60.18 to 61.04
     - gate-drain strap on the NE diode of the mirror only
   * - ne_drop
     - 4.4 to 4.8
     - 116.69 to 117.09
     - NE line meets the error pair drain, PG line does not
   * - pg_tap
     - 4.4 to 4.8
     - 120.7 to 121.1
     - PG line meets the PG track, NE line does not
   * - pair_drain
     - 6.6 to 7.0
     - 116.69 to 124.1
     - error pair device on IREF drains to VSS
   * - pair_gates
     - 7.4 to 7.8
     - 112.1 to 114.5
     - error pair gates, IREF on one side and MKA on the other
   * - mka_jog
     - 0.4 to 7.8
     - 114.1 to 114.5
     - MKA jog from the pair gate to the path axis
   * - mka_drop
     - 0.4 to 0.8
     - 93.8 to 114.5
     - MKA drop to the Ka RE midpoint
   * - rref
     - 41.3 to 42.0
     - 95.39 to 102.61
     - IREF resistor on the block axis
   * - rref_wiring
     - 41.8 to 42.0
     - 80.54 to 112.5
     - NREF and IREF drops and the VDD and IREF pins on the block axis
   * - pin_ibb, pin_iba, pin_vss
     - 41.9 to 42.0
     - 52.64 to 52.84, 61.64 to 61.84, 123.8 to 124.0
     - IBB, IBA and VSS pins on the block axis

Note that the u = 41.3 to 42.0 rows also exempt their mirror image at the
outer edge of each half, u = -42.0 to -41.3, where only the ends of the
horizontal rails and tracks lie.

3. Running the check
--------------------

The check is run by ``make symmetry``, which builds build/gds/cs1.gds first
when it is out of date and then runs the command below. CI runs the same
target after the layout is built, and a failing check fails CI.

::

   python3 -m bidpoly.layout.symmetry build/gds/cs1.gds --top cs1 --axis 0 \
       --path-axis -42 --path-axis 42 --exempt-cell cs1_xover \
       --exempt-table bidpoly.layout.cs1:SIDE_EXEMPT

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
half), an axis off the database grid, a path axis on the block axis, and a
layout with nothing to compare, either once the exempt cells are removed or
inside the span of a half.

4. Result on cs1
----------------

The result below was made by ``make symmetry`` on the working tree of
commit 9ea8924 with the check and its table added, before they were
committed. Both comparisons pass on the 32 layers of the file, with
cs1_xover (one instance) removed. The area each region absorbed is the
same in both halves and is given below.

.. list-table::
   :header-rows: 1

   * - Region
     - Absorbed per half (um2)
   * - z_line_1 to z_line_4
     - 0.4644 each
   * - z_trunk
     - 0.4944
   * - kb_feed
     - 0.4944
   * - ne_strap
     - 0.5682
   * - ne_drop
     - 0.6244
   * - pg_tap
     - 0.2622
   * - pair_drain
     - 5.3026
   * - pair_gates
     - 0.7344
   * - mka_jog
     - 4.6722
   * - mka_drop
     - 13.1966
   * - rref
     - 31.8246
   * - rref_wiring
     - 7.7342
   * - pin_ibb, pin_iba, pin_vss
     - 0.0400 each

Without the table the block comparison still passes and the two side
comparisons fail on 15 layers each. Without removing cs1_xover the block
comparison fails.
