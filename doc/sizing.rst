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
   * - loop phase and gain margin of every section (R12, R19)
     - at least 45.1 deg and 10 dB (first), 47.6 deg and 10.4 dB (inner),
       45 deg and 10 dB (last)
     - all
     - loop model with the drawn wiring, over the points of the cm_loop bench
   * - loop phase margin of every section for the overshoot rows (R19)
     - at least 50.8 deg
     - all
     - loop model without wiring, over the same points
   * - Z common-mode error of every section
     - at most 45 mV
     - all
     - loop model over the same points and the low end of the IBB range

The loop margins are bounded from two committed runs (R19). The margin
rows of the extracted section cells are held on the loop model with the
capacitance that the section generator draws on every node of the loop
(bidpoly/layout/wiring.py). doc/cm_wiring.rst, generated by ``python3 -m
bidpoly.cm_wiring``, sets it beside the extracted cells' loop-gain benches
at typ, slow and fast. The least margins over the points, which the rows
hold, read up to 0.01 degrees high on sec_lf4_first, 2.53 degrees and
0.40 dB high on sec_lf4_inner (at slow), and low on sec_lf4_last, so each
kind of section has the rows' 45 degrees and 10 dB raised by its own cell's
error, as the table above gives.
doc/overshoot.rst, generated by ``python3 -m bidpoly.overshoot``, runs nine
variants of lf4 whose error pairs are compensated at 0.7 to 1.4 times their
crossings through the tran bench on the schematic at the same corners,
beside the model's margin without wiring. The first section's overshoot at
the low end of IBB reaches 0.2 at 50.2, 50.5 and 50.8 degrees of that
margin at fast, typ and slow, so the schematic's loop is held at
50.8 degrees. The overshoot of the extracted block follows its loop with
the wiring, which the sized block holds lower (section 5); it is judged
when the block is laid out. tests/test_size.py holds both
bounds equal to what the two tables give. The Z error keeps 5 mV of the
50 mV row. It is taken also at the low end of the IBB range with IBA at
the block's ratio, as the op bench runs it, where the first section's error
is largest. The top end is left to the op bench, because there the model
reads the inner sections' error 18 mV above the bench at slow (63.5 against
45.0 mV). The first section's loads feed forward the input DC that centres
its Z error over the input range at slow, not the middle of the range,
because the error swings further above than below. The mismatch model forms its 3 sigma figure from the first-order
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
and written by ``make lf4-views``, chose C0 = 1.0 pF, a Kb degeneration of
0.35 and the matching scale 1 on every section, with nominal currents of
11.98 uA (IBA) and 17.89 uA (IBB). Every one of the 378 candidates was
judged, because no other candidate met every constraint, so there is no
runner-up. The report gives the sizes, every constraint with its model
figure and the area by part. The figures below are taken from it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - block area (model), 244.72 um wide
     - 78,687 um2
   * - sections 1 to 4
     - 16,829, 19,047, 19,047 and 17,138 um2
   * - bias cell and routing estimate
     - 2,222 and 4,405 um2
   * - supply current at fc = 50 MHz
     - 1.21 to 2.07 mA (fast to slow)
   * - IRR over the passband at 3 sigma
     - 40.8 dB
   * - crossings of the common-mode loops, sections 1 to 4
     - 37.5, 32.5, 32.5 and 25 MHz
   * - input DC fed forward by section 1's loads
     - 4.73 uA
   * - binding constraint
     - Z error at slow, 44.41 mV against 45 mV

The margins cost 12,165 um2, 18 % of the 66,522 um2 that the sizing chose
when it held them on the schematic's loop alone (C0 = 0.8 pF). That block's
first section read 36.6 degrees and 8.87 dB after extraction at fast
(make sections-check at commit b2b7946). Its error pair had to cross at
42.5 MHz to keep the Z error of the input DC within 45 mV over 593 fF, and
the drawn wiring on the load gates (77 fF) and on the sense pair's emitters
(17 fF) took 16 degrees at the low end of IBA. At C0 = 0.9 pF the first
section still reads 39.3 degrees with the wiring, and at 1.1 pF the inner
sections need a 40 MHz crossing for their Z error at the top of IBB and read
42.3 degrees, so C0 = 1.0 pF is the one value that holds every section. The
smaller candidates failed on the first section's phase margin, and some at
1.1 pF and with matching scales could not be biased by the loop model at
slow. The sized block's least margins with the drawn wiring are
45.83 degrees and 10.86 dB (section 1 at fast), and 55.2 degrees without
it (the overshoot bound).

The matching scale stays at 1 on every section. At 3 sigma of the kit's
mismatch the image stays 40.8 dB down with the smallest tails, against the
30 dB row.

In the lf4 sign-off run that doc/sizing_results.rst names, every row that
the schematic can show is met at every corner. The tightest are the Z
common-mode error (45.0 mV at slow against 50 mV, the model 44.4 mV) and
the bandwidth (21.41 MHz at slow against 20 MHz). The common-mode overshoot
at the low end of IBB fell from 0.169 to 0.072 at fast, and the worst IRR
of the 40 mismatch samples is 49.7 dB.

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

The sizing takes 2.4 times one fc50 bench of the block. Since the loop
margins are held with the drawn wiring, only one candidate meets every
constraint, so all 378 are judged. ``make lf4-views`` of the re-sized block
on this machine's 8 cores took 12.5 minutes, 128 s of trims and 742 s of
search (R21, signoff/pending).
