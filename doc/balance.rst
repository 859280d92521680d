.. ============================================================================
.. balance.rst  Parasitic balance of the Z nodes of cs1
.. ============================================================================

Parasitic balance of the Z nodes
================================

1. Figures
----------

The four Z nodes of cs1 (IIP, IIN of the I path and IQP, IQN of the Q path)
carry the integrating capacitors, so any capacitance that differs between them
acts on the section like a G mismatch and leaks the image into the passband.
``bidpoly.balance`` reads the extracted netlist of the cell and reduces its
capacitors to three figures.

The capacitance C(net) of a Z node is the sum of its cap_cmim units and of
every extracted capacitor from it to any other net, all other nets being
taken as AC ground. C(a, b) is the extracted capacitance between two nets.
The figures are defined as follows, with every mean taken over the values
compared.

::

   z_side_pct  = max over paths of 100 |C(Z+) - C(Z-)| / mean
   Cdm         = (C(Z+) + C(Z-)) / 2 + C(Z+, Z-)
   z_path_pct  = 100 |Cdm(I) - Cdm(Q)| / mean
   Cx          = (C(IIP,IQP) + C(IIN,IQN) - C(IIP,IQN) - C(IIN,IQP)) / 2
   kb_feed_pct = 100 |Cx| / mean of C over the four Z nodes

Cdm is the capacitance of one side seen by a differential signal, since the
capacitor between Z+ and Z- counts twice for it. The Kb base feeds of each
path are wired to the other path's Z nodes, so in the extracted netlist they
belong to those nets. What they and the crossover add between the paths is
the coupling matrix C(IIx, IQy). A differential Q voltage drives a current
s Cx v_Q into the I integrator, and the same term, with the same sign, drives
s Cx v_I into the Q integrator. The Kb couplings have opposite signs in the
two integrators, so Cx does not cancel against them. At wc each Kb pair sees
a relative error of magnitude Cx / C, of opposite sign in the two paths.

Transistor capacitances come from the device models, not from the
extraction, and the figures leave them out. The collector-base capacitance
of the four Kb transistors adds equally to two same-side and two crossed
couplings, because the Q path's bases are crossed, so it cancels in Cx.

The command prints the figures below, each as "name = value". Every other
line starts with "balance:" and carries the capacitances behind the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - z_side_pct
     - %
     - Z+ against Z- in the worse path
   * - z_path_pct
     - %
     - differential-mode capacitance of the I path against the Q path
   * - kb_feed_pct
     - %
     - net coupling Cx between the paths over the mean node capacitance

2. Limits
---------

The side and path figures are held at 1 % and kb_feed_pct at 0.5 %, so that
each allows an image rejection of 52 dB or better. A relative error d of one
Kb pair gives an image
leak of about d / 4, which is an IRR of about 52 dB at d = 1 %. The three
figures reach the section with different weights. A side imbalance d raises
the differential-mode capacitance of its path by d / 2 only. A path imbalance
d is an error d of that path's integrator. The coupling Cx gives the two Kb
pairs errors of Cx / C with opposite signs, which leaks like one pair off by
2 Cx / C. The table below lists the result for a figure of 1 %, solved on a
four-node model of one section at fc = 50 MHz and bw = 22 MHz with a
common-mode loop (``tests/test_balance.py``).

.. list-table::
   :header-rows: 1

   * - Figure at 1 %
     - Equivalent error of one Kb pair
     - IRR
   * - z_side_pct
     - 0.5 %
     - 58 dB
   * - z_path_pct
     - 1 %
     - 52 dB
   * - kb_feed_pct
     - 2 %
     - 46 dB

A bound of 1 % on kb_feed_pct would allow 6 dB more leak than the other two
figures, so its row holds it at 0.5 %.

3. Capacitor model
------------------

The cap_cmim capacitance is taken from the PDK when the command runs. The
model card cmim_core in ``capacitors_mod.lib`` gives CJ and CJSW, and CJ names
the parameter cap_carea, which is read from the section cap_typ of
``cornerCAP.lib``. The subcircuit cap_cmim scales w and l by its parameter sf.
A unit then has the capacitance below, with m the instance multiplier.

::

   C = m (CJ W L + 2 CJSW (W + L)),   W = w / sf,  L = l / sf

The values read from the PDK are listed below. They give 251.679 fF for a
12.9 x 12.9 um unit, which ngspice reproduces to 1e-5 for that unit and for
a 4 x 39.7 um dummy in ``tests/test_balance.py``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - CJ (cap_carea)
     - 1.5e-15 F
     - cornerCAP.lib, cap_typ
   * - CJSW
     - 40e-18 F
     - capacitors_mod.lib, cmim_core
   * - sf
     - 1e-6 m
     - capacitors_mod.lib, cap_cmim

The typical values are used at every corner. A cap corner scales every unit
by the same factor (0.9 or 1.1), which moves each figure by about a tenth of
its value and leaves the figures of cs1 far from their limits. The
temperature coefficients act alike on every unit and are left out.

4. Command and input
--------------------

The command reads the netlist of one cell and runs as below.

::

   python3 -m bidpoly.balance NETLIST [--cell CELL] [--models DIR]
                                      [--z-nets I+,I-,Q+,Q-] [--hold]

The options are listed below.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--cell``
     - cs1
     - subcircuit that is read
   * - ``--models``
     - ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models``
     - folder of the kit's model files
   * - ``--z-nets``
     - IIP,IIN,IQP,IQN
     - the four Z nets in the order I+, I-, Q+, Q-
   * - ``--hold``
     - off
     - exit with status 1 when a figure is above its bound

The section cells of lf4 name their Z nets ZIP, ZIN, ZQP and ZQN, and are
read without renaming as below.

::

   python3 -m bidpoly.balance build/extracted/sec_lf4_first.spice \
       --cell sec_lf4_first --z-nets ZIP,ZIN,ZQP,ZQN

The order of ``--z-nets`` decides which two nets form the I path and which
net of a path is Z+. The printed lines carry the given names. The list must
hold exactly four names separated by commas, none of them twice, and a name
must not contain a blank, "=" or a parenthesis.

With ``--hold`` the figures are printed first. When z_side_pct or z_path_pct
is above 1 % or kb_feed_pct is above 0.5 % (the bounds of section 2), one
line on stderr names every such figure with its value, and the exit status is
1. The unrounded figure is compared, and a figure equal to its bound passes.
Without ``--hold`` the exit status does not depend on the figures, because
sign-off judges them by its own rows.

Only the lines between ``.subckt CELL`` and its ``.ends`` are read. Lines
starting with + continue the previous line, and text after " $" or " ;" is a
comment. Net names are compared without regard to case. A capacitor line must
read ``Cname NET1 NET2 VALUE``, and a cap_cmim instance may carry w, l and m
only. Values are plain numbers or carry one of the suffixes f, p, n, u and m.
A capacitor between two pins of one net holds no charge and is skipped. Other
devices are skipped, apart from other capacitor subcircuits (cap_*), which
stop the command.

The command prints one line to stderr and exits with status 1 for every one
of these inputs:

- a netlist or model file that is missing or unreadable,
- no ``.subckt`` of the cell, two of them, or no ``.ends``,
- a dot command inside the subcircuit,
- a capacitor or cap_cmim line that cannot be parsed, or a capacitor
  subcircuit other than cap_cmim,
- a negative or non-finite value, or a cap_cmim size that is not positive,
- a Z net that is absent, or one without cap_cmim units,
- a ``--z-nets`` list that is not four distinct net names,
- a cmim_core card without CJ or CJSW, or with a parameter that the formula
  of section 3 leaves out (NARROW, for example),
- a cap_carea that is not a plain number in cap_typ, or a cap_cmim subcircuit
  that does not scale cmim_core by l/sf and w/sf with scale=1.

Sign-off runs the command once on the extracted netlist, as the bench balance
with the rows z_side_balance, z_path_balance and kb_feed_balance.

5. Extraction of cs1
--------------------

The layout of cs1 is drawn by the section generator
(``bidpoly/layout/section.py``) from the sizes record CS1 of
``bidpoly/section.py``. The figures below were computed on 2026-12-23 from
the GDS that ``make layout`` built from the working tree after commit
dbe6502, with the generator's files not yet committed and the Kb pair's
re_l at 5 um. It was extracted with ``signoff extract signoff/cs1.toml cs1``
and read with the command below.

::

   python3 -m bidpoly.balance build/extracted/cs1.spice --cell cs1

The node capacitances are listed below.

.. list-table::
   :header-rows: 1

   * - Node
     - cap_cmim (4 units)
     - Extracted
     - C(net)
   * - IIP
     - 1006.716 fF
     - 154.929 fF
     - 1161.645 fF
   * - IIN
     - 1006.716 fF
     - 155.951 fF
     - 1162.667 fF
   * - IQP
     - 1006.716 fF
     - 156.085 fF
     - 1162.801 fF
   * - IQN
     - 1006.716 fF
     - 154.486 fF
     - 1161.202 fF

The couplings between the Z nodes are listed below. The Z band of each half
holds its two Z tracks between the two feed tracks, and every track runs
across the half. In the I half the feeds IQP and IQN lie beside IIP and IIN,
and in the Q half the feeds IIN and IIP lie beside IQP and IQN. Each cross
coupling is therefore about 10 fF. The Q half is the I half mirrored, and
its neighbours are crossed where those of the I half are of the same side,
so every coupling inside the halves cancels in Cx. What is left of Cx comes
from the crossover (section 6) and from shapes next to the block axis.

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance
   * - C(IIP, IIN)
     - 34.342 fF
   * - C(IQP, IQN)
     - 34.328 fF
   * - C(IIN, IQP)
     - 10.044 fF
   * - C(IIN, IQN)
     - 10.010 fF
   * - C(IIP, IQN)
     - 9.876 fF
   * - C(IIP, IQP)
     - 9.681 fF
   * - Cx
     - -0.114 fF

The figures of this extraction are listed below, with the IRR that each
alone would allow by the weights of section 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - IRR
   * - z_side_pct
     - 0.1376 % (path Q, I 0.0880 %)
     - 1 %
     - 75 dB
   * - z_path_pct
     - 0.0141 %
     - 1 %
     - 89 dB
   * - kb_feed_pct
     - 0.0098 %
     - 0.5 %
     - 86 dB

6. Crossover hand estimate
--------------------------

The crossover cell on the block axis (``crossover()`` with the table
``XOVER_LINKS`` in ``bidpoly/layout/section.py``) joins each path's Z tracks
to the other path's feed tracks. Each link runs on Metal3 from a track of the
Z band to another and jogs to the cell's edge at x = 2.5 um on Metal2,
except the IIP link, whose jog runs on Metal4. The links are listed below,
with the track heights of ``plan(CS1).bands["z"]``.

.. list-table::
   :header-rows: 1

   * - Net
     - Link x
     - Left track
     - Right track
     - Jog
   * - IIP
     - -1.86 um
     - I.ZP, 37.72 um
     - Q.FN, 38.96 um
     - Metal4
   * - IQP
     - -0.62 um
     - I.FP, 37.10 um
     - Q.ZP, 37.72 um
     - Metal2
   * - IIN
     - 0.62 um
     - I.ZN, 38.34 um
     - Q.FP, 37.10 um
     - Metal2
   * - IQN
     - 1.86 um
     - I.FN, 38.96 um
     - Q.ZN, 38.34 um
     - Metal2

On Metal2 the IQP wire of the Q.ZP track runs from its link at x = -0.62 um
to the right edge, between the IIN jog on the FP track below and the IIN
wire on the ZN track above. This makes C(IIN, IQP) the largest cross
coupling of the crossover. For two facing edges on one metal, Magic adds the
sidewall coupling below, with c and the offset from ``defaultsidewall`` in
the PDK's Magic tech file, L the common run and s the gap. An edge couples
only to the nearest facing edge within the side halo of 8 um.

::

   C = c L / (s + offset)

The tech file gives c = 40.981 aF and an offset of -0.033 um for Metal2, and
c = 37.679 aF and -0.045 um for Metal3. Pairs of parallel lines extracted by
the installed Magic (8.3.629) show that it cuts the offset to whole 10 nm
steps toward zero (-0.03 um on Metal2, -0.04 um on Metal3 and 0 on Metal4).
The estimate keeps the tech file's values, which changes it by about 1 %.

Wires are 0.3 um wide and reach 0.15 um past their end points, and via pads
are 0.4 um square. Tracks are 0.62 um apart, so the gap is 0.32 um between
wires and 0.27 um between a pad and a wire. The runs between IIN and IQP are
listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Metal
     - L
     - s
     - C
   * - IIN jog on FP under IQP on ZP, x = 0.82 to 2.65 um
     - Metal2
     - 1.83 um
     - 0.32 um
     - 261.3 aF
   * - IIN wire on ZN over IQP on ZP, x = -0.42 to 0.42 um
     - Metal2
     - 0.84 um
     - 0.32 um
     - 119.9 aF
   * - via pads of IIN (x = 0.62 um on FP and ZN) and IQP (x = -0.62 um on ZP)
     - Metal2
     - 3 x 0.40 um
     - 0.27 um
     - 207.5 aF
   * - IQP and IIN links with their pads
     - Metal3
     - 1.02 um
     - 0.84 to 0.94 um
     - 46.1 aF
   * - total
     -
     -
     -
     - 634.8 aF

In the whole cs1, C(IIN, IQP) is 10.044 fF and is set by the tracks of the
Q half, so the crossover cell was extracted alone. The cell cs1_xover was
copied from the GDS of section 5, flattened, labelled with its four nets on
Metal3 and extracted in a scratch folder with the Magic commands that
``signoff extract`` uses. Its couplings are listed below.

.. list-table::
   :header-rows: 1

   * - Nets
     - Crossover alone
     - Whole cs1
   * - C(IIN, IQP)
     - 0.723 fF
     - 10.044 fF
   * - C(IIN, IQN)
     - 0.547 fF
     - 10.010 fF
   * - C(IIP, IQN)
     - 0.313 fF
     - 9.876 fF
   * - C(IIP, IQP)
     - 0.211 fF
     - 9.681 fF
   * - Cx
     - -0.139 fF
     - -0.114 fF

The crossover alone gives a Cx of -0.139 fF against -0.114 fF for the whole
cell, so it sets most of Cx. The estimate and the extracted value are
compared below.

.. list-table::
   :header-rows: 1

   * - Value
     - C(IIN, IQP)
     - Estimate over it
   * - hand estimate, sum of c L / (s + offset)
     - 0.635 fF
     - 1
   * - crossover cell alone, extracted
     - 0.723 fF
     - 0.88

The rest of the extracted value comes from couplings that the estimate leaves
out. The IIN link crosses over the IQP track (Metal3 over Metal2), the IQP
wire on FP faces the IIN wire on ZN two tracks up where the ZP track is empty
(x = -1.66 to -0.82 um), and the FP wires of the two nets face each other end
to end across the axis. The estimate counts only edges that face across
neighbouring tracks or links, and it leaves out the area coupling of the
Metal4 jog over the IQN track, so it reaches 0.44 of the extracted
C(IIP, IQN).

The test ``tests/test_balance.py`` builds the wires and pads of the crossover
from ``XOVER_LINKS``, the Z band of ``plan(CS1)``, ``EDGE_RESERVE`` and the
wire and pad sizes of ``bidpoly/layout/draw.py``, and checks them against the
shapes that ``crossover()`` draws. It sums c L / (s + offset) with the
coefficients of the PDK's Magic tech file, requires C(IIN, IQP) to be the
largest cross coupling in both the estimate and the extraction, and holds the
estimate within 0.75 to 1.33 times the extracted 0.723 fF, which a factor of
2 in either direction fails.
