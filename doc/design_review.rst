.. ============================================================================
.. design_review.rst  Findings of the design review and their cover
.. ============================================================================

Design review table
===================

1. Findings of the plan review
------------------------------

The design review of the plan raised the findings R1 to R8 before any
design work. They are kept here with the test or run that now covers each.
A finding whose covering test does not exist yet says so, and its part is
listed in signoff/pending. Severity is the review's.

The table below gives each finding, its failing case, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 35

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The IRR figure took the average path's response at -f, so an I/Q
       mismatch that moves the image into the wanted band was invisible
       (69.8 dB read against a true 27.9 dB).
     - IRR(f) is the lesser of abs(Y_I,A) / abs(Y_I,B) and
       abs(Y_Q,A) / abs(Y_Q,B), and leak_db reports the image moved to +f
       (bidpoly/measure.py).
     - tests/test_measure.py: a mismatch leak lowers the figure, unequal I
       and Q ratios are taken in both orders, a response mirrored to -f
       gives a negative IRR. tests/test_g_section.py: on the ideal section
       with one Kb 10 % high, leak_db is 32.5 dB against 32.0 dB from the
       hand estimate 4 / d. The [[fault]] q_kb_strong of signoff/cs1.toml
       gives both Kb tails of the Q path one finger more (1.25 times the
       tail, about 17 % more G through the degeneration), in the circuit and
       in a Q half of its own in the layout, and the own row leak_floor
       (ac50.leak_db at least 40 dB at every corner) fails on it with 27.4
       to 28.6 dB (sign-off run at commit 4e3a425). The clean cs1 meets
       leak_floor and leak_floor_mc (the same bound over 40 mismatch
       samples). For lf4 the [[fault]] q_kb_strong of signoff/lf4.toml
       gives section 1's Q-path Kb tails gates 1.2 times shorter, in the
       circuit and in a Q half of its own in the layout, and must fail
       irr50 on the extracted block, which it does with 27.2 to 28.2 dB
       (signoff run of 2026-12-24 on the working tree after commit 5987a72).
   * - R2
     - high
     - With RE I = 2 VT no current reaches 70 MHz at the slow corner, since
       G never exceeds 2 / RE.
     - cs1 starts from RE I0 = 0.7 VT at fc = 50 MHz: the Kb halves are
       825 ohm at 11 uA and the Ka and output halves 3.75 kOhm at 2.5 uA.
       IBB runs from 5 to 80 uA.
     - The range bench at every corner in the cs1 sign-off (rows
       fc_tune_low and fc_tune_high), and the op bench at both ends of
       both ranges. tests/test_size.py gives the inner Kb pair of the sized
       lf4 an RE 0.1 % above the 2/RE ceiling of the slow 70 MHz need with
       the model's 30 % margin, which the sizing refuses, and 0.1 % under
       it, which it does not refuse for the ceiling.
   * - R3
     - high
     - Each collector drives its own grounded capacitor, so a node
       integrates at 2 i_c / (v_d C), twice the plan's first value.
     - G = 2 i_c / v_d = 1 / (VT / I + RE / 2) everywhere, and the currents
       of cs1 were set with it.
     - tests/test_g_section.py holds a fully differential G-element section
       (a capacitor from each side to ground) against sqrt(1 + 4 (fc /
       fm0)^2) within 0.1 dB, fc within 0.5 % and bw within 1 %. The
       transistor-level section is held against the same closed form by the
       rows irr_closed_form and irr_closed_form_mc after extraction.
       bidpoly/synth.py maps the leapfrog ladder with gm = G = w0 C0, and
       tests/test_ideal_gm.py runs fully differential G-element fixtures of
       one section and of lf4 (each G written as two elements of G / 2, one
       per side) in ngspice with the two-run IRR method. They meet the
       closed forms and the numpy response within 1e-8 dB, against a bound
       of 0.5 dB, at fc = 50 MHz, the wide-IF and the low-IF case, and a
       writer with full G per side fails them. The [[fault]] ka_kb_swapped
       swaps Ka and Kb in the mapping and must fail those tests. The
       non-ideal model, which uses the same G, predicts the extracted
       transistor-level cs1 within 1.5 % in fc at typ and slow
       (doc/model.rst), where a factor of 2 in G would show as one of 2.
   * - R4
     - high
     - One tail k times too wide moves a split-tail pair's G by at most
       4/3, which cannot take the bandwidth below 20 MHz.
     - The Ka fault is planted in the IBA master mirror.
     - The [[fault]] iba_master_wide of signoff/cs1.toml draws every quarter
       of the IBA master 1.3 times wide (5.2 um instead of 4 um) in the
       circuit and the layout, so every IBA tail carries 0.77 times its
       design current. It fails the row bw_tune_high with 34.99 MHz at the
       slow corner against at least 36 MHz. For lf4 the [[fault]]
       iba_master_wide of signoff/lf4.toml draws the IBA master 1.25 times
       wide; fc follows the Kb pairs on IBB, so after the fc search the
       bandwidth falls to about 22.05 / 1.25 = 17.6 MHz, and the fault must
       fail bw50 on the extracted block, which it does with 18.1 to 18.7 MHz
       against at least 20 MHz (the same run).
   * - R5
     - medium
     - With Kb inverted there are no passband edges, the search measures
       fail and the run is void instead of failing irr50.
     - The tuning search in the testbenches ends after a fixed number of
       steps (9 bisection steps in cs1's decks, at most 6 secant steps in
       lf4's) and always writes its runs. bidpoly.measure falls back to the
       requested fc +/- bw / 2 when no -3 dB edges are found, prints every
       figure with edges_found = 0, and the decks write their
       single-frequency runs only when both edges were found.
     - tests/test_measure.py (fallback window used and flagged, edges at the
       sweep ends). tests/test_ac50_bench.py runs the committed ac50 bench on
       an ideal stand-in for cs1 with the cross-coupling inverted: the
       search ends after its steps and bidpoly.measure prints every figure
       with edges_found = 0, an irr_min of -4.6 dB and fc far from 50 MHz,
       so the rows fail rather than the run. The [[fault]]
       kb_sign_inverted of signoff/cs1.toml crosses the I path's Kb bases
       instead of the Q path's, in the circuit and in the crossover alike,
       so LVS still matches. The search then finds no passband at +50 MHz,
       ac50 prints fc_mhz = 1 and irr_min_db = -10.0 dB at typ, and the row
       fc50_centre fails by its figure at every corner. The row
       irr_closed_form has no value on that circuit, because the bandwidth
       has no edges, so it is not the row that the fault names. For lf4 the
       same patch, with the netlist, benches and layout rebuilt from the
       committed sizes record, must fail irr50 by its figure on the
       extracted block, which it does with -39.1 to -23.1 dB (the same run).
   * - R6
     - medium
     - The tune command accepted requests with no tuning solution.
     - Requests past the slow-corner reach of G(I) or below --irr at the
       lower band edge are refused.
     - The size command (bidpoly size) refuses a
       bandwidth whose prototype image rejection at the lower band edge is
       below --irr with one line and writes nothing. For the fourth-order
       Butterworth at fc = 50 MHz and 35 dB the limit is 50.17 MHz, and
       tests/test_synth.py tries 1 % on each side of it and the review's
       case (fc = 35.4 MHz, bw = 50 MHz, 18.1 dB), and tests/test_size.py
       the command with 35 malformed requests and objectives.
       The command also refuses an fc or bandwidth that G(I) cannot reach
       at the slow corner with a margin of 30 %, or that needs a negative
       tail current (bidpoly/model.py, check_reach). The margin comes from
       the extracted cs1 (doc/model.rst). tests/test_model.py tries each
       limit just past and just inside, and tests/test_size.py the command's
       check at 73.5 and 74.5 MHz. The tune command (bidpoly tune,
       doc/tune.rst) makes both checks on the sized block and refuses with
       one line, leaving the case unwritten. Its reach check names the
       least-reaching section's figure, and tests/test_tune.py tries each
       limit 0.1 % past and inside and a request far past it.
   * - R7
     - low
     - R_Z left out the base current G / beta of the pairs that read a
       node, worth a Q of 30 at the slow corner.
     - Beta goes into the device tables and 1/R_Z.
     - bidpoly/model.py puts G / beta of every pair that reads a node into
       1/R_Z, with beta from the device tables of bidpoly/tables.py.
       tests/test_model.py holds the term's sense (lower beta or more
       reading pairs lower R_Z). With the extracted wiring, the model
       predicts the extracted cs1 within 1.5 % in fc, 2.1 % in bandwidth
       and 0.35 dB in IRR(fc) at typ and slow, where R_Z falls from 1.2
       MOhm to 0.52 MOhm (doc/model.rst).
   * - R8
     - low
     - A 150 mV swing switches the pairs off.
     - Full scale is 30 mV peak per Z node.
     - Not built yet: the twotone bench belongs to lf4.

2. Cases from the second review
-------------------------------

A second reading of the plan raised three cases. Each was checked on cs1,
and each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Finding
     - Resolution in cs1
   * - 1
     - No gating row came from a transient, so an unstable common-mode loop
       would pass every .op and .ac row.
     - The tran bench starts cs1 from a 0.5 us supply ramp, then steps the
       DC current of every input by 10 uA and the I input differentially by
       1 uA, at both ends of the IBB range and at every corner. Own rows
       in signoff/cs1.toml require the common-mode drift before the first
       step to stay under 1 mV. The ringing rows first looked 0.8 us after
       each step and read exactly 0, which R12 below showed to be blind to
       a poorly damped loop. They now hold the overshoot and the ringing
       left 100 ns after it (doc/cm_loop.rst, section 4), and the loop's
       margins are measured by the cm_loop bench.
   * - 2
     - The inputs had no defined DC current, while the planned mixer sinks
       one.
     - Each input pin of cs1 sinks 0 to 10 uA DC, which the section's own
       PMOS loads supply. The common-mode amplifier's tail carries a fixed
       part from IREF for that range. The op bench runs both ends, and own
       rows hold fc = 50 MHz and the IRR closed form at 10 uA. lf4's op and
       cm_loop benches run both ends. Both pins of a pair must sink the same
       DC, because a difference is a DC input signal that spoils the image
       rejection.
   * - 3
     - A layout whose I half is the exact mirror of its Q half gives both
       cross-couplings the same sign, so the correct circuit can never pass
       the planned symmetry check.
     - The two halves of cs1 are one cell placed twice, the second mirrored.
       The Q path's Kb bases are crossed in one crossover on the block axis,
       whose two sides differ only in their straps. The symmetry check
       (bidpoly/layout/symmetry.py, doc/symmetry.rst) removes that cell
       and the bias cell, holds the whole layout against its mirror image
       about the block axis, and holds the + and - sides of each half
       against each other outside the regions of one table, which the
       section generator writes from its plan with a reason for each row. CI runs it with make symmetry, and the faults
       q_cap_shorted_symmetry and q_shape_moved must fail it. The
       crossover's effect on the Z nodes is held after extraction by the
       balance rows of signoff/cs1.toml (doc/balance.rst).

3. Findings of the review of cs1 as built
-----------------------------------------

A review of cs1 as built, composed into a schematic lf4, raised R9 to R11.
The table below gives each with its present cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 35

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R9
     - medium
     - The common-mode loop of one PMOS pair with 1:1 mirrors, about
       16 kOhm of common-mode resistance, lets the Z nodes sag by 0.16 V
       at the slow corner with 10 uA of input DC, and the inner sections
       of lf4 into the Kb tails' triode edge.
     - bidpoly/section.py draws the loop anew. The loads' master gets a
       feedforward of the DC that each Z node carries, through NMOS copies
       of the IBA and IBB tails and of the middle of the input DC range,
       and the error pair's two drains drive the master through NMOS and
       PMOS mirrors of gain 1.25, so only the residual is corrected. The
       error pair's tail scales with IBA and IBB as before.
     - The op bench prints z_cm_error_mv (the sensed RE midpoint less the
       reference, which is the Z common mode less its target one Vbe above
       the reference), tail_margin_mv (least Vds - Vdsat of any pair tail,
       from replicas of each tail in the bench) and vbc_max_v at the
       nominal point and both ends of both ranges, each without and with
       10 uA of input DC. Own rows z_cm_error (50 mV), tail_margin (100 mV)
       and hbt_vbc (0.3 V) hold them at every corner, and z_cm_shift
       records the shift against the nominal point. tests/test_op_bench.py
       holds tail_margin_mv, vbc_max_v and z_cm_error_mv against the
       devices' own operating points in a second ngspice run. The hand
       layout's loop missed z_cm_error with 163 mV at slow after
       extraction. cs1 drawn with the new loop meets every R9 row at
       typ, slow and fast after extraction (doc/cs1.rst, section 6).
   * - R10
     - high
     - lf4 drawn the cs1 way is at the binding area limit.
     - The section layout is drawn by bidpoly/layout/section.py from the
       sizes record that the circuit is built from, rows stacked from what
       lies below, with every NMOS row under the capacitor array over a VSS
       Metal4 shield, dummies on the array's outer edge only, packed npn
       rows and the bias masters in a cell placed once (doc/layout.rst).
     - cs1 is drawn by the generator in 12,410 um2, under its stretch row
       of 15,000 um2, and signed off with every row met. make
       sections-check holds cs1 and an end and an inner section of lf4 at
       C0 = 0.7 pF (13,168 and 12,594 um2) to DRC, LVS, the loop margins,
       the symmetry check, the parasitic balance and the area model, which
       agrees with the drawn box within 0.36 % (tests/test_area.py). The
       lf4 block is drawn by bidpoly/layout/block.py in 77,710 um2 against
       the core_area row of 100,000 um2, and its area model agrees with the
       drawn box within 0.12 % (tests/test_block.py, doc/layout.rst,
       section 8). The stretch row of 60,000 um2 is missed. The lever of
       one array per path across the sections is not taken.
   * - R11
     - low
     - cs1's IBA to IBB ratio leaves lf4's bandwidth under 20 MHz after
       extraction.
     - The tune command solves IBA and IBB from the model.
     - Partly: the sizing step takes the device capacitance of every Z
       node out of its MIM and trims the coupling G for 22 MHz at typ, and
       the lf4 schematic reads 21.07 to 21.98 MHz (doc/sizing_results.rst).
       The tune command solves IBA and IBB for the wide-IF and low-IF
       cases at typ (doc/tune.rst), and the wide_if and low_if benches
       hold the result on the schematic, with the start point's fc and
       bandwidth as rows of their own. The cases are solved on the
       schematic view. On the extracted lf4, bw50 reads 21.12 to 22.40 MHz
       (doc/lf4_results.rst). The cases' currents alone land 22 % low in fc
       on the extracted block, because the tune command reads the wiring of
       the variant cells and not of the block, and the search closes the
       rest (signoff/pending, bidpoly:tune).

4. Findings of the review of the step to lf4
--------------------------------------------

A review of the changed plan, with a schematic lf4 composed from the section
records, raised R12 to R16. The table below gives each with its present
cover. Runs named there are in doc/cm_loop.rst, doc/cs1_results.rst and
doc/sections_results.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 35

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R12
     - high
     - cs1's common-mode loop had 21 to 29 degrees of phase margin, the lf4
       end section 0 to 16, and a schematic lf4 oscillated near 38 MHz.
       The tran rows looked 0.8 us after each step and read 0.
     - The loads and the error amplifier's mirrors are drawn at L = 1 um
       and the error pair at 0.5 um, and the error pair of every section is
       sized from its own MIM capacitance for a crossing at 30 MHz
       (bidpoly/section.py, compensate). The tran rows hold the overshoot
       and the ringing 100 ns after it.
     - The cm_loop bench (bidpoly/cm_loop.py, double injection at the error
       pair's gate) with the rows cm_phase_margin (45 degrees) and
       cm_gain_margin (10 dB) on cs1 after extraction at every corner
       (52.4 and 13.1 at worst), and on the variant cells of make
       sections-check, every distinct section of the sized lf4, at their
       lf4 operating point (doc/sections_results.rst).
       tests/test_cm_loop_reader.py holds the reader,
       tests/test_cm_loop_method.py holds the margin against a transient
       step (overshoot within 0.08 and ring frequency within 10 % of the
       second-order relation), tests/test_settling.py and
       tests/test_tran_bench.py the tran figures. The [[fault]] cm_unsized
       fails cm_phase_margin with 36.4 degrees. For lf4 the loop model of
       bidpoly/cm_model.py, with the wiring that the section generator
       draws (doc/cm_wiring.rst), lets the sizing choose each section's
       crossing and hold the bounds of R19. The lf4 schematic's figures
       are in doc/sizing_results.rst. The extracted lf4 does not exist yet.
   * - R13
     - low
     - The supply budget of the plan was about three times low.
     - The sizing step takes its current from the circuit it writes.
     - bidpoly/size.py adds every branch of the written circuit by its
       mirror ratio. For lf4 it predicts 1.05 to 1.73 mA, and the schematic
       draws 1.12 to 1.80 mA (idd50, within 6.1 %). cs1 draws 0.49 mA at
       most at 3.3 V.
   * - R14
     - low
     - A transient of the extracted lf4 overruns its CI budget.
     - The tran bench gets its own budget, and margins come from the cheap
       loop-gain bench.
     - The lf4 tran bench on the schematic took 64 to 69 s per corner, and
       the spec check of the whole lf4 run on the schematic, with 40
       samples, 286 s on 8 cores and 382 s in CI at commit fade8a2, where
       all of .ci/run took 19.2 minutes. On the extracted lf4 of
       2026-12-24 the spec check took 1,332 s on 8 cores (119 CPU-minutes,
       the three loop-gain runs up to 698 s each), before the fc searches
       became secant steps on a coarse sweep and the loop-gain deck ran its
       sections side by side. The KLU solver took about a fifth off each run
       but lost the operating point of one mismatch sample in CI, so the
       decks keep ngspice's default solver. The whole cs1 sign-off with its nine faults (eight since ka_kb_swapped moved to lf4)
       took 3 min 20 s on 8 cores (about 18 core-minutes, the spec check
       124 s and the faults 83 s of it) at commits 2579147 and 4e3a425, and
       make sections-check about 1 minute.
   * - R15
     - medium
     - The image-rejection budget sits in section 1, which uniform sizing
       starves.
     - The sizing step spends matching area on sections 1 and 2, and the
       layout gives them its best matching.
     - The mismatch model (bidpoly/mismatch.py) with the kit's coefficients
       and the npn offsets puts 99.8 % of the IRR variance of the sized lf4
       in section 1. At 3 sigma the image stays 40.6 dB down with the
       smallest tails, so the sizing chose no extra matching area; the
       schematic's worst of 40 samples is 45.5 dB. In the lf4 block,
       sections 1 and 2 sit next to the bias cell, where their tails are
       nearest the masters, and every section's I and Q halves are mirror
       images at one height, so a vertical gradient moves I and Q alike. A
       gradient across the block axis is not cancelled, because the
       floorplan keeps each path in its own half. The extracted block's
       worst of 40 samples is 46.0 dB (the same run), and the capacitance balance of
       section 1 is z_side_pct 0.258 %, z_path_pct 0.017 % and kb_feed_pct
       0.013 %.
   * - R16
     - medium
     - The lf4 operating point failed to converge in one mismatch sample.
     - Every lf4 bench sets a .nodeset of the sixteen Z nodes.
     - Every lf4 bench sets the nodesets at the Z common mode that the
       sizing predicts (tests/test_lf4_benches.py). Every operating point of
       the lf4 schematic runs still takes gmin stepping, and none of them,
       the 40 samples included, failed to converge. The cs1 and variant
       benches converge without nodesets. The extracted lf4's runs of
       2026-12-24, the 40 samples included, all converged with the same
       nodesets.


5. Findings of the review of the hand-over views and the sizing
---------------------------------------------------------------

A review of the hand-over views and of the sizing for every order raised
R17 to R21. The table below gives each with its present cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 35

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R17
     - high
     - The Verilog-A model would take C per Z node from sizes.toml, which
       holds the MIM alone, and so miss the Z-node wiring.
     - The model takes C per Z node and the wiring part of 1/R_Z from the
       extracted netlist, where the balance bench reads them.
     - Not written yet (signoff/pending, bidpoly:views). The tune command
       reads the Z-node wiring of the extracted section cells in the same
       way (doc/tune.rst).
   * - R18
     - medium
     - Model and extracted block cannot agree on IRR at the 70 dB level,
       which residual layout imbalance moves by 2 to 5 dB.
     - The model's IRR is compared on the filter's own image, and the
       mismatch part goes to the model's I/Q gain error.
     - Not written yet (signoff/pending, bidpoly:proof).
   * - R19
     - high
     - A phase-margin bound taken from the crossing corners cannot be
       formed, and an overshoot-only bound could fall below the 45 degree
       and 10 dB rows.
     - The rows' 45 degrees and 10 dB stay the floor, raised by the loop
       model's error against a committed loop-gain run and by what a
       committed overshoot run needs, at typ, slow and fast.
     - doc/cm_wiring.rst (``python3 -m bidpoly.cm_wiring``) holds the loop
       model with the drawn wiring against the extracted section cells'
       loop-gain benches; it read the margins at most 0.91 degrees and
       0.30 dB high, so the sizing holds 46.0 degrees and 10.3 dB.
       doc/overshoot.rst (``python3 -m bidpoly.overshoot``) sets the
       overshoot of nine re-compensated lf4 schematics beside the model's
       margin and gives 50.8 degrees for the overshoot rows. Both bounds
       are in bidpoly/size.py and held against the two tables by
       tests/test_size.py (doc/sizing.rst, section 3). The crossing
       corners are reported after sign-off (doc/crossings.rst).
   * - R20
     - medium
     - A 100-times speed figure for the Verilog-A model cannot be met on
       the whole fc50 bench, which re-reads the kit's libraries at every
       reset.
     - The speed is the analysis time of one 500-point sweep against the
       extracted netlist's.
     - Not written yet (signoff/pending, bidpoly:views).
   * - R21
     - medium
     - The 10 s budget did not hold for the full grid.
     - The budget is the size command as it searches, in order of area
       with an early stop, under 80 core-seconds, with the SPICE cost of
       the same candidates printed beside it.
     - benches/bench_size.py prints the sizing's wall time beside one fc50
       bench (doc/sizing.rst, section 7), not yet its core-seconds. The
       sizing is far above the budget (signoff/pending, bidpoly:proof).
