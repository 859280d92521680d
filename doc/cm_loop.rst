.. ============================================================================
.. cm_loop.rst  Common-mode loop margins of the sections
.. ============================================================================

Common-mode loop margins
========================

1. Design
---------

Each path of a section holds its Z nodes at their common mode with one loop
(doc/cs1.rst, section 1). The loop senses the RE midpoint of the loss pair
(of the next coupling pair in an inner section), compares it with the
reference in an sg13_hv_pmos error pair, and drives the gate of the PMOS
loads through mirrors of gain 1.25 from both drains. Its loop gain is

    T(s) = cm_gain load_ratio gm / (s C_Z) x P(s)

where gm is the transconductance of one error-pair device, C_Z the
capacitance of one Z node and P(s) the poles that follow. The Z node is
the dominant pole, and the loop crosses unity near
cm_gain load_ratio gm / (2 pi C_Z). The next poles lie at the load gates
(the master's 1 / gm over the gates of the loads and the master), at the
mirror diodes and at the sense node, whose source is the emitter
resistance of the sensed pair. At the lowest IBA that pair carries well
under a microampere and the sense pole comes down, so the least margin is
found there.

cs1 as first signed off crossed unity at 24 to 36 MHz with 21 to 29 degrees
of margin, and the lf4 end section, with the same error pair on about half
of the Z capacitance, had between 0 and 16 (design review R12). The loop is
now compensated in two steps.

- The poles after the Z node are moved up. The loads and the error
  amplifier's mirrors are drawn at L = 1 um instead of 2 um with the same
  W / L, which takes a quarter of the gate capacitance at the same current,
  and the error pair at L = 0.5 um. The mirrors have two fingers each.
- The error pair of every section is sized from the section's own MIM
  capacitance per Z node for a crossing at CM_UNITY = 30 MHz, at the
  nominal IBA and IBB and the typical corner (bidpoly/section.py,
  compensate). The current of each pair device follows from the VBP copies
  of the record, and the width from an EKV fit of sg13_hv_pmos at
  L = 0.5 um, which agrees with ngspice within 5 % from 2 to 50 uA and
  W = 1.5 to 48 um. A pair narrower than six fingers of 0.5 um keeps its
  W / L on longer fingers.

The sizes that the rule gives for the variant cells of make sections-check
are listed below, the lf4 sections as the size command wrote them, with the
error-pair current at the block's nominal IBA and IBB. They are design
values of the records, not measurements.

.. list-table::
   :header-rows: 1

   * - Cell
     - MIM per Z node
     - Error-pair current
     - Error pair
     - Loads
   * - sec_cs1 (cs1)
     - 1007 fF
     - 23.5 uA
     - 9.18 / 0.5 um, 6 fingers
     - 8.0 / 1 um, 2 fingers
   * - sec_lf4_first
     - 746 fF
     - 22.4 uA
     - 7.8 / 0.5 um, 6 fingers
     - 7.4 / 1 um, 2 fingers
   * - sec_lf4_inner
     - 1822 fF
     - 33.3 uA
     - 24.36 / 0.5 um, 12 fingers
     - 13.87 / 1 um, 2 fingers
   * - sec_lf4_last
     - 742 fF
     - 22.4 uA
     - 3.18 / 0.5 um, 6 fingers
     - 7.4 / 1 um, 2 fingers

The same transconductance sets the loop's DC error. A residual current I
at a Z node needs I / (cm_gain load_ratio gm) at the sense, which is
I / (2 pi f_u C_Z) for a crossing at f_u, so the margin rows and the
z_cm_error row pull C_Z and f_u in opposite directions. cs1 keeps
10 mV of the 50 mV row (section 5). The lf4 end section has half of cs1's
capacitance and takes the input pins' DC, whose feedforward holds only the
middle of the 0 to 10 uA range, so its error is about twice cs1's. In
design runs on the schematic of the draft sec_lf4_first at C0 = 0.7 pF with
the bias masters of the block (scripts not kept), it read about 66 mV at
the slow corner when sized for 30 MHz, and 44 mV when sized for 45 MHz,
which after extraction left it 4 degrees short of the margin row. The lf4
sizing settles it by choosing each section's crossing from 25 MHz up for
the Z error and holding the margins on the loop with its drawn wiring
(doc/sizing.rst, section 3). The sized first section crosses at 37.5 MHz
with 746 fF per Z node, and its loads feed forward 4.73 uA of the input DC,
which centres its error over the input range.

The records of lf4's inner and last sections also lost their copy of the
middle of the input range (dc_mid = 0). They take no input DC, and the
earlier records fed 5 uA forward that no current matched.

2. Loop-gain bench
------------------

The bench cm_loop measures each path's loop gain without opening the DC
loop. ``python3 -m bidpoly.cm_loop run`` copies the cell's netlist
(schematic or extracted) and moves the gate of every sg13_hv_pmos finger on
the sense net to a net of its own, joined to the sense net by a 0 V source
VLOOP. A current source ILOOP enters the sense side. The deck, rendered
from bidpoly/templates/cm_loop.sp.j2, then runs two AC sweeps per path
and point, from 10 kHz to 10 GHz with 40 points per decade:

- voltage injection, VLOOP = 1: Tv = -v(sense) / v(gate);
- current injection, ILOOP = 1: Ti = -(1 + i(VLOOP)) / i(VLOOP).

The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's double
injection), which neither the source impedance of the sense node nor the
gate's load changes.

The reader (bidpoly/cm_loop.py) unwraps the phase from the first frequency,
where it must lie within 90 degrees of 0, and gives per point the DC loop
gain, the unity-gain frequency, the phase margin (least over every unity
crossing) and the gain margin (least over every crossing of an odd
multiple of 180 degrees). A sweep that never crosses unity, whose phase
never reaches -180 degrees, or whose phase at 10 kHz is past 90 degrees
fails the bench. The figures are printed per path and over both paths:
dc_gain_db (least), fu_mhz (greatest), pm_deg and gm_db (least).

The points are the nominal IBA and IBB and both ends of both ranges (IBB
5 to 80 uA at IBA 10 uA, IBA 3 to 60 uA at IBB 22 uA), each without input
DC and, where the inputs land on the section, with 10 uA drawn from every
input. A section variant is run at its lf4 operating point: the bias masters
of the block are placed in the bench, the neighbours' and output collector
pins are held at 1.6 V, and copies of the neighbours' coupling tails draw
their collector DC from the Z nodes.

3. Second method
----------------

The margin is held against a transient step by tests/test_cm_loop_method.py
on the cs1 schematic at typ. A 1 mV step in VLOOP of the I path makes the
sense node answer with -T / (1 + T). For a loop gain with two poles this is
a second-order response of damping zeta, with

    PM        = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))
    overshoot = exp(-pi zeta / sqrt(1 - zeta^2))
    f_ring    = f_u sqrt(1 - zeta^2) / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)

The test takes zeta from the bench's phase margin at the nominal point and
holds the measured overshoot within 0.08 of the prediction and the ring
frequency, from the first two maxima, within 10 %. It also checks that a
unity-gain frequency twice or half as high, or a phase margin of the other
sign or taken from 180 degrees, would miss those tolerances. The figures
below come from a run of the test on the tree of commit 2579147.

.. list-table::
   :header-rows: 1

   * - Loop
     - PM
     - f_u
     - Overshoot, predicted
     - Overshoot, measured
     - Ring, predicted
     - Ring, measured
   * - cs1 before compensation
     - 20.4 deg
     - 27.4 MHz
     - 0.563
     - 0.592
     - 27.8 MHz
     - 29.0 MHz
   * - cs1 compensated
     - 69.8 deg
     - 28.5 MHz
     - 0.016
     - 0.012
     - 
     - one maximum only

4. Settling rows
----------------

The tran bench starts cs1 from zero supply, then steps the DC of every input
by 10 uA (common mode) and the I input by 1 uA (differential), at both ends
of the IBB range. bidpoly/settling.py reads each response and takes its
settled level as the mean of the last tenth of the window. The first swing
is the extreme from that level on the side where the response first passes
half of its largest swing, the overshoot is the extreme past the level
after it (none below 0.1 % of the first swing), and the ringing is the
largest swing from 100 ns after the overshoot to the end. Both are given as
shares of the first swing.

The rows of signoff/cs1.toml bound the common-mode overshoot at 0.2 (a
second-order loop with 45 degrees of margin overshoots by 0.23) and both
ringing figures at 0.01. The differential overshoot belongs to the section
itself, exp(-pi bw / (2 fc)), and is bounded at 0.85. The figures of the
signed-off cs1 are in doc/cs1_results.rst. In a design run of the same deck
on the schematic at typ (not kept), cs1 before compensation overshot by
0.96 and 1.04 at the two ends. tests/test_tran_bench.py holds the
figures against the hand values of RLC tanks standing in for cs1.

5. Results
----------

The rows of cs1 after extraction are in doc/cs1_results.rst. The variant
cells are held by make sections-check, whose table below is generated from
its sign-off run by the datasheet generator.

.. include:: sections_results.rst

6. Area
-------

The compensation costs no area. The shorter loads and mirrors and the
smaller error pairs shrink the drawn boxes, as listed below (drawn by the
section generator, before at commit 69f52ad, after at commit 4e3a425, the
lf4 cells then being the draft records at C0 = 0.7 pF).

.. list-table::
   :header-rows: 1

   * - Cell
     - Before
     - After
   * - cs1
     - 137.20 x 99.61 um, 13,666 um2
     - 137.20 x 90.45 um, 12,410 um2
   * - sec_lf4_first
     - 171.52 x 77.82 um, 13,348 um2
     - 187.52 x 70.22 um, 13,168 um2
   * - sec_lf4_inner
     - 129.48 x 108.47 um, 14,044 um2
     - 129.48 x 97.27 um, 12,594 um2

7. Guard
--------

The fault cm_unsized of signoff/cs1.toml makes compensate() return the
record unchanged, so every section keeps the unsized 30 / 0.5 um error pair
of the Sizes record. The circuit and the layout follow alike and LVS still
matches. The row cm_phase_margin must fail on it by its figure.
