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

The command reads the netlist of one cell and runs as below. The option
``--models`` points to another folder of model files, and the default is
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models``.

::

   python3 -m bidpoly.balance NETLIST [--cell cs1] [--models DIR]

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
- a cmim_core card without CJ or CJSW, or with a parameter that the formula
  of section 3 leaves out (NARROW, for example),
- a cap_carea that is not a plain number in cap_typ, or a cap_cmim subcircuit
  that does not scale cmim_core by l/sf and w/sf with scale=1.

Sign-off runs the command once on the extracted netlist, as the bench balance
with the rows z_side_balance, z_path_balance and kb_feed_balance.

5. Extraction of cs1
--------------------

The extraction of ``signoff run signoff/cs1.toml`` at commit 9ea8924 in
/work/main, 2026-12-23, gives the node capacitances below. The run folder was
emptied by a later run before the command was complete, so the figures were
computed on a second extraction of the same layout, made in a scratch folder
with the run's Magic commands. Its Z-node capacitances match the run's
netlist in every printed digit. The netlist that the later run
(``--only faults``) wrote for its clean copy gives the same figures.

.. list-table::
   :header-rows: 1

   * - Node
     - cap_cmim (4 units)
     - Extracted
     - C(net)
   * - IIP
     - 1006.716 fF
     - 84.858 fF
     - 1091.574 fF
   * - IIN
     - 1006.716 fF
     - 87.606 fF
     - 1094.322 fF
   * - IQP
     - 1006.716 fF
     - 86.872 fF
     - 1093.588 fF
   * - IQN
     - 1006.716 fF
     - 84.319 fF
     - 1091.035 fF

The couplings between the Z nodes are listed below. The largest single
difference between the sides is the NREF track of row NA, which runs beside
the FEED_P track of each half and adds 7.75 fF to IIN and to IQP only.
Couplings to VSS and across the crossover offset most of it, leaving 2.7 fF
between the sides of the I path and 2.6 fF in the Q path.

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance
   * - C(IIP, IIN)
     - 26.024 fF
   * - C(IQP, IQN)
     - 26.097 fF
   * - C(IIN, IQN)
     - 3.100 fF
   * - C(IIN, IQP)
     - 1.448 fF
   * - C(IIP, IQP)
     - 0.404 fF
   * - C(IIP, IQN)
     - 0.329 fF
   * - Cx
     - 0.863 fF

The figures of this extraction are listed below, with the IRR that each
alone would allow by the weights of section 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - IRR
   * - z_side_pct
     - 0.2514 % (path I, Q 0.2337 %)
     - 1 %
     - 70 dB
   * - z_path_pct
     - 0.0503 %
     - 1 %
     - 78 dB
   * - kb_feed_pct
     - 0.0790 %
     - 1 %
     - 68 dB

The crossover cell alone, extracted with its four nets labelled, gives a Cx
of 0.858 fF, so the crossover sets nearly all of Cx. Its IIN link has the IQN
link 0.7 um away and the IQP link 1.7 um away, and this asymmetry is the
source.

6. Crossover hand estimate
--------------------------

The crossover links of ``XOVER`` in ``bidpoly/layout/cs1.py`` run between the
Z buses and the Kb feeds of the two halves. The IIN link (x = 1 um) and the
IQN link (x = 2 um) are neighbours on Metal4, and their parallel run sets
most of C(IIN, IQN). For two facing edges on one metal, Magic adds the
sidewall coupling below, with c the coefficient of ``defaultsidewall``, L the
common run and s the gap.

::

   C = c L / (s + offset)

The tech file gives c = 49.526 aF and an offset of 0.004 um for Metal4. The
installed Magic (8.3.629) leaves the offset out. Two parallel Metal4 lines
of the link geometry extract at exactly c L / s (2745.16 aF), so the offset
is dropped from the estimate. It would change the result by 0.6 % only.
Magic couples an edge only to the nearest facing edge within the side halo
of 8 um, so a third line placed between two lines leaves them uncoupled.

The geometry is taken from the generator's constants and is listed below.
Wires are 0.3 um wide and reach 0.15 um past their end points.

.. list-table::
   :header-rows: 1

   * - Link
     - x
     - From y
     - To y
   * - IIN (I.ZN to Q.FP)
     - 1.0 um
     - 43.0 um
     - 81.5 um
   * - IQN (I.FN to Q.ZN)
     - 2.0 um
     - 43.0 um
     - 82.3 um

The common run is L = 38.8 um (42.85 to 81.65 um) and the gap is
s = 1.0 - 0.3 = 0.7 um. The estimate and the extracted values are compared
below.

.. list-table::
   :header-rows: 1

   * - Value
     - C(IIN, IQN)
     - Estimate over it
   * - hand estimate, c L / s
     - 2.745 fF
     - 1
   * - crossover cell alone, extracted
     - 2.950 fF
     - 0.93
   * - whole cs1, extracted (run of section 5)
     - 3.100 fF
     - 0.89

The rest comes from the 0.4 um via pads at the link ends, which stand up to
0.1 um closer, from the Metal3 jogs and, for 0.15 fF, from the halves. The
test ``tests/test_balance.py`` computes the estimate from ``XOVER``, the wire
width of ``bidpoly/layout/draw.py`` and the coefficient in the PDK's Magic
tech file, and holds it within 0.75 to 1.33 times the extracted 3.100 fF,
which a factor of 2 in either direction fails.
