.. ============================================================================
.. sizing.rst  Least-area sizing of lf4 and its writers
.. ============================================================================

Sizing of lf4
=============

1. Design
---------

``bidpoly size`` turns a request (prototype, order, fc, bandwidth and the
prototype's image rejection at the lower band edge) into the sized block and
writes it: the sizes record of every section and of the bias cell
(sizes.toml), an xschem schematic and symbol of each cell, the hierarchical
netlist that xschem writes from the top schematic, the testbenches fc50,
range, op, tran and cm_loop, the prototype and mapping (synthesis.toml) and
the sizing report (report.md). The lf4 result is committed under views/lf4
and benches/lf4 and rebuilt by ``make views``. signoff/lf4.toml holds the
committed copies equal to the rebuilt ones.

The step makes no SPICE run. Every figure comes from the non-ideal model
(doc/model.rst) on the device tables of the typ, slow and fast corners, from
the I/Q mismatch model (bidpoly/mismatch.py), from the common-mode loop
model (bidpoly/cm_model.py) and from the area model of the section
generator (bidpoly/layout/area.py).

2. Candidates
-------------

A candidate fixes four choices. Everything else follows from rules and
trims, so that every candidate is a complete block.

.. list-table::
   :header-rows: 1

   * - Choice
     - Values tried
   * - unit capacitance C0 (total capacitance of a Z node over g_k)
     - 0.6 to 1.0 pF in steps of 0.1 pF
   * - degeneration RE I / VT of the Kb pairs at the nominal point
     - 0.35, 0.5, 0.7
   * - nominal IBB before the typical-corner trim
     - 12, 15, 18 uA
   * - scale of every tail's W and L by section (matching area)
     - seven sets, from 1 everywhere to 2 on sections 1 and 2

The rules below complete a candidate.

- IBA follows IBB at the ratio 0.67 at every point, so that a common scale
  tunes fc and IBA stays inside its 3 to 60 uA range over the whole IBB range
  of 5 to 80 uA.
- The coupling, loss and output pairs run at RE I = 0.7 VT (architecture
  3.1). Their G is w0 C0 and the Kb pairs' G is 2 pi fc C_k, both solved for
  the tail current on the npn table at typ.
- Tails are 8 um long at scale 1, in fingers of at most 4 um, and their
  W / L against the masters gives the current. RE is drawn in two halves of
  rppd at the kit's typical sheet resistance.
- The MIM array of each Z node holds g_k C0 less the device capacitance
  that the model finds on the node at typ (design review R11), in units no
  larger than cs1's.
- The end sections' Ka gives up their own 1 / (R_Z gm), which predistorts
  the terminations for the loss of the PMOS loads and the bases, and a
  common scale of every IBA pair puts the bandwidth at the request at typ.
  These trims take three passes.
- Loads, VBP copies and feedforward follow the DC that each Z node carries,
  the feedforward counting the neighbours' coupling tails
  (bidpoly/lf4.py, incoming_widths). Only the first section feeds forward
  the middle of the input DC range.
- Each section's error pair is sized (section.compensate) for the least
  loop crossing from 30 to 60 MHz whose Z common-mode error at the slow
  corner, where the loop model finds it largest, stays within 45 mV.

The trims depend on C0, the Kb degeneration and IBB only, so they are taken
once for each of these 45 electrical candidates and shared by the seven
matching sets, and spread over the cores.

3. Constraints
--------------

Every candidate is held to the constraints below on the model, at the
corner given. The bounds are the rows of the specification and of
signoff/lf4.toml, with the allowances stated where a model's accuracy asks
for one.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Bound
     - Corners
     - Source of the figure
   * - IBA inside its range at both IBB ends
     - 3 to 60 uA
     - all
     - the ratio
   * - reach of 70 MHz with the model's 30 % G margin (R6)
     - pin current at most the top of its range
     - slow
     - model.check_reach
   * - bandwidth at fc = 50 MHz
     - 22 MHz (trimmed) at typ, at least 21 MHz elsewhere
     - all
     - model with the pin currents searched for fc = 50 MHz
   * - IRR over the passband
     - at least 35 dB
     - all
     - model, the filter's own image
   * - supply current (R13)
     - at most 6 mA
     - all
     - every branch of the written circuit by its mirror ratio
   * - fc at the ends of the IBB range
     - at most 30 MHz at 5 uA, at least 70 MHz at 80 uA
     - all
     - model
   * - IRR at both range ends
     - at least 35 dB
     - all
     - model
   * - npn Vce, Vbc and tail Vds - Vdsat at the range tops
     - 1.5 V, 0.3 V, at least 100 mV
     - all
     - Z common mode from the reference and the sensed Vbe
   * - IRR over the passband at 3 sigma of mismatch (R15)
     - at least 30 dB
     - typ
     - mismatch model with the kit's coefficients and the npn offsets
   * - leak of the worst single element at 3 sigma
     - at least 40 dB below the wanted output
     - typ
     - mismatch model
   * - loop phase and gain margin of every section (R12)
     - at least 46 deg and 10 dB
     - all
     - loop model over the points of the cm_loop bench
   * - Z common-mode error of every section
     - at most 45 mV
     - all
     - loop model over the same points

The loop model read the phase margin of the section variants' loop-gain
benches up to 0.9 degrees high and their gain margin 0.2 to 0.9 dB low
(tests/test_cm_model.py), so the phase margin is held with one degree more
than the row and the gain margin as it stands. The Z error keeps 5 mV of the
50 mV row. The mismatch model forms its 3 sigma figure from the first-order
sensitivities of run B and from the npn area offsets, which reach the Z nodes
as DC through the filter and compress the pairs that read them
(bidpoly/mismatch.py, irr_offsets). It agreed with ngspice within 1 dB for
one pair off by 1 % and for 10 mV in one base (tests/test_mismatch.py).

4. Search
---------

The area of every candidate comes from the section generator's area model.
The block is as wide as its widest section and as high as the sections, the
bias cell and an estimated routing band of 6 um between adjacent sections
stacked. The candidates are then judged in the order of their area, in
batches of one per core, until two pass. The first is the winner and the
second the runner-up. The report names the constraint with the least share
of its bound left (the binding one) of both, and what failed on each
candidate of less area. A candidate whose model cannot be evaluated (a
device outside its table, a loop that the model cannot bias) is refused with
that reason, and one that the generator cannot draw is left out.
tests/test_size.py holds this search against brute force on a small grid and
checks each refusal of the command.

5. Result for lf4
-----------------

The sizing of the request in the README, committed as views/lf4/report.md
and written by ``make lf4-views``, chose
C0 = 0.8 pF, a Kb degeneration of 0.35 and the matching scale 1 on every
section, with nominal currents of 11.96 uA (IBA) and 17.85 uA (IBB). Twelve
of the 315 candidates were judged. The report gives the sizes, every
constraint with its model figure and the area by part. The figures below
are taken from it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - block area (model), 178.30 um wide
     - 66,522 um2
   * - sections 1 to 4
     - 13,520, 17,214, 17,214 and 13,745 um2
   * - bias cell and routing estimate
     - 1,619 and 3,209 um2
   * - supply current at fc = 50 MHz
     - 1.05 to 1.73 mA (fast to slow)
   * - IRR over the passband at 3 sigma
     - 40.6 dB
   * - binding constraint
     - bandwidth at slow, 21.34 MHz against 21 MHz
   * - runner-up
     - Kb degeneration 0.5, 66,880 um2, binding on the phase margin at fast

The candidates of less area at C0 = 0.7 pF failed on the loop's phase
margin or on the Z error of section 1, whose residual of 5 uA of input DC
over its smaller capacitance needs a faster loop. The phase margin bound
of 51 degrees comes from the common-mode overshoot rows. One block sized
with a bound of 46 degrees (C0 = 0.7 pF, IBB 18 uA, 63,209 um2) met every
other row on the schematic but read 0.249 of common-mode overshoot at the
fast corner at a model margin of 47.1 degrees. An earlier one (C0 = 0.7 pF,
IBB 15 uA) read 0.191 at 50.05 degrees. Both runs were made outside the
repository and are not kept.

The same area model gives 69,221 um2 for the draft records of
section.lf4_section at C0 = 0.7 pF, whose first section is widened to
187.5 um. The draft read 64.5 to 75.0 mV of Z common-mode error on its
schematic, against the 50 mV row.

The matching scale stays at 1 on every section. Section 1 holds 99.8 % of
the IRR variance in the mismatch model, as R15 says, but at 3 sigma the
image stays 40.6 dB down with the smallest tails, against the 30 dB row,
and the schematic's worst of 40 samples is 45.5 dB. The 39.95 and 37.03 dB
quoted for the draft in the sizing issue did not come back: signoff's
mismatch runs of the schematic of lf4.draft() gave 46.41 dB (seed 7) and
47.43 dB (seed 20261224) as the worst of 40 samples.

In the lf4 sign-off run that doc/sizing_results.rst names, every row that
the schematic can show is met at every corner. The tightest are the Z common-mode error (46.9 mV at slow against 50 mV, the
model 40.8 mV), the common-mode overshoot at the low end of IBB (0.169 at
fast against 0.2) and the bandwidth (21.07 MHz at slow against 20 MHz).

6. Model against the schematic
------------------------------

``make lf4-compare`` sets the report's predictions beside the figures of
the last ``signoff run signoff/lf4.toml`` on the schematic, with the
tolerances fc 3 % (at both ends of the IBB range, where the pin currents
are fixed), bandwidth 5 %, supply current 10 % and IRR 3 dB. The loop
margins are shown without a tolerance. A comparison outside its tolerance is
printed in CI and must be named as compare:ROW/CORNER, with its figures, in
the bidpoly:proof row of signoff/pending, whose key is on the locked list. A
named one that comes back inside fails the step, and so does one that is
outside and not named.

.. include:: sizing_results.rst

7. Time
-------

benches/bench_size.py prints the sizing time with the tables cached, the
number of candidates judged and the time of one fc50 bench of the written
block at typ through signoff sim, so that the ratio can be read. A run on
8 cores at commit eb047de, with the tables cached and no other job on the
machine, gave the figures below. The sizing is far from the seconds that
the plan foresaw, because each of the 45 electrical candidates takes about
6 core-seconds of model solves for its trims, and each judged candidate
about 20 more for its loop and mismatch figures at three corners.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds (wall)
   * - trims of 45 electrical candidates
     - 36.2
   * - area of 315 candidates
     - 6.7
   * - judging 12 candidates
     - 29.3
   * - sizing in all
     - 72.3
   * - one fc50 bench at typ, no mismatch samples
     - 29.7

The sizing takes 2.4 times one fc50 bench of the block.
