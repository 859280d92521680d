.. ============================================================================
.. lf4.rst  Datasheet of the fourth-order complex IF filter
.. ============================================================================

lf4 fourth-order complex IF filter
==================================

1. Design
---------

lf4 is a fourth-order Butterworth polyphase IF filter on IHP SG13G2, a
leapfrog ladder of four complex sections sized for a 50 MHz centre and a
22 MHz bandwidth. Each section is a pair of cdta paths, I and Q, with Z+
and Z- integrating nodes loaded by cap_cmim units and sg13_hv_pmos current
sources, as in cs1 (doc/cs1.rst). Coupling pairs carry each section's Z
voltages to its neighbours' Z nodes, a next pair crossed (+gm) and a prev
pair straight (-gm), and a Kb cross-coupling pair in every section shifts
the lowpass prototype to +fc. The input currents land on section 1's Z
nodes and section 4's output pair drives the output pins.

The size command chose the sections from the request (order 4, Butterworth,
fc 50 MHz, bandwidth 22 MHz, least area). Its record views/lf4/sizes.toml
gives C0 = 1.0 pF, a Kb degeneration of RE I / VT = 0.35 and IBB = 18 uA at
the nominal point, with 746 fF of MIM on each Z node of the end sections and
1,822 fF on the inner ones (views/lf4/report.md).

IBA sets the loss and coupling pairs and so the bandwidth, and IBB sets the
Kb pairs and so fc. The nominal currents of section 2 are the 50 MHz point
of the sized schematic, not of the drawn block, whose wiring adds to the
Z-node capacitance. fc is set by scaling IBA and IBB together, as the fc50
bench does (section 4), which holds the ratio of bandwidth to fc nearly
fixed, and the bw50 row of section 5 holds only for currents set that way.
Raising IBB alone moves fc and leaves the bandwidth where IBA holds it, so
the band narrows against fc. With IBA near its nominal value the extracted
block's bandwidth is below the 20 MHz of bw50 at typ and slow, as the row
wide_if_start_bw of section 5 shows at the wide-IF case's currents (IBA
12.25 uA).

2. Pins
-------

The block has the pins below, in the order of the lf4 subcircuit.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - IIP, IIN, IQP, IQN
     - current input
     - differential I and Q signal currents into section 1's Z nodes. Each
       pin may sink 0 to 10 uA DC, the same on both pins of a pair. A
       difference between them is a DC input signal and fails the image
       rejection.
   * - OIP, OIN, OQP, OQN
     - current output
     - section 4's output pair collectors, held at 1.5 to 2.0 V by the load
   * - IBA
     - current input
     - tuning current of the loss and coupling pairs, 3 to 60 uA, 12.0 uA
       at the sized schematic's 50 MHz point. fc is set by scaling IBA and
       IBB together (section 1).
   * - IBB
     - current input
     - tuning current of the Kb pairs, 5 to 80 uA, 17.9 uA at the sized
       schematic's 50 MHz point. Raising IBB alone narrows the band against
       fc.
   * - IREF
     - current input
     - 10 uA reference of the common-mode loops
   * - VDD, VSS
     - supply
     - 3.3 V +/- 10 %

3. Floorplan
------------

``bidpoly layout build/lf4`` draws the block from the size command's record
(doc/layout.rst, section 8). The four sections are stacked in ladder order
over the bias cell, each with its I half left of the block axis and its Q
half right, 209.84 x 370.33 um in all. The couplings run between adjacent
sections inside each half, the crossed ones in a declared crossover region
of the channel between them, and strips along both outer edges carry the
bias lines, VDD and VSS. The table below splits the drawn box by function.

.. include:: lf4_area.rst

4. Testbenches
--------------

The benches run on the extracted netlist of the drawn block, at typ, slow
and fast, and set a nodeset of the sixteen Z nodes at the common mode that
the sizing predicts. Every bench sinks the same DC from all four inputs.
Nets inside a section are read as the extraction names them (x1/n of the
schematic as x1_n).

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - fc50
     - IBA and IBB on a common scale, searched by secant steps on a coarse
       sweep until fc = 50 MHz, then the passband, IRR and supply current
       from 500-point sweeps; 40 mismatch samples at typ
   * - range
     - fc and IRR at both ends of the IBB range with IBA at the block's ratio
   * - wide_if, low_if
     - the tuning cases' currents alone, then the fc search of fc50 on the
       case's fc (57.3 and 35.4 MHz)
   * - op
     - Vce, Vbc, tail margin and Z common-mode error of every section at both
       ends of both ranges and of the input DC range, with the outputs held
       at 1.6 V. The output pair's Vce follows the output voltage, so it is
       0.4 V higher at the 2.0 V top of the output range.
   * - tran
     - start-up of the four loops from zero supply and the common-mode and
       differential steps
   * - cm_loop
     - phase and gain margin of every section's common-mode loops, cut at
       the error pair's gate, over the tuning and input DC ranges
   * - balance
     - Z-node capacitance balance of every section from the extracted
       capacitors

5. Performance
--------------

The results below are generated from the sign-off report by
``python3 -m bidpoly.datasheet`` (``make datasheet``).

.. include:: lf4_results.rst

cm_overshoot_low is missed after extraction at typ and fast. The size
command holds the overshoot bound of 50.8 degrees on the loop as the
schematic has it, while the drawn wiring leaves the least loop margin of
the block at 48.3 degrees, and the row stays in signoff/pending until a
re-size holds the bound on the loop with the drawn wiring.

6. Guards
---------

Planted faults in signoff/lf4.toml must each fail the check named, in a
copy of the project rebuilt from the committed sizes record:

.. list-table::
   :header-rows: 1

   * - Fault
     - Must fail
   * - Kb cross-coupling sign inverted (kb_sign_inverted)
     - irr50, by its figure
   * - IBA master 1.25 times wide (iba_master_wide)
     - bw50
   * - Q-path capacitor unit of section 1 shorted (q_cap_shorted)
     - LVS, and the symmetry check (q_cap_shorted_symmetry)
   * - cap_cmim spacing cut (mim_spacing_cut)
     - DRC
   * - Q-path Kb pair of section 1 20 % too strong (q_kb_strong)
     - irr50
   * - one shape of section 2's Q half moved, LVS-clean (q_shape_moved)
     - the symmetry check
   * - Ka and Kb swapped in the section mapping (ka_kb_swapped)
     - the closed-form tests of tests/test_ideal_gm.py
