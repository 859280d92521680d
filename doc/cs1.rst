.. ============================================================================
.. cs1.rst  Datasheet of the first-order complex section
.. ============================================================================

cs1 first-order complex section
===============================

1. Design
---------

cs1 is one first-order complex section of a current-mode polyphase IF
filter on IHP SG13G2. It holds two cdta paths, I and Q. Each path has two
integrating nodes, Z+ and Z-, each loaded by 1 pF of cap_cmim to VSS and an
sg13_hv_pmos current source. The current inputs land directly on the Z
nodes, which are the pins IIP, IIN, IQP and IQN.

Every transconductance is an npn13G2 differential pair with split
sg13_hv_nmos tails and an rppd degeneration resistor between the emitters,
so its transconductance is G = 2 i_c / v_d = 1 / (VT / I + RE / 2). Each
path has three pairs: a loss pair (Ka) whose collectors sit on its own
bases, an output pair that drives the output pins, and a cross-coupling pair
(Kb) that reads the other path. The I path's Kb pair adds -Kb G v_Q and the
Q path's adds +Kb G v_I, which places the single pole at +j wc:

    wc  = Kb G / C            (set by IBB)
    wm0 = Ka G / C            (set by IBA; the -3 dB bandwidth is 2 wm0)
    IRR(fc) = sqrt(1 + 4 (fc / fm0)^2)

A common-mode loop per path senses the midpoint of the loss pair's
degeneration, compares it with a reference made from IREF, an rppd
resistor and a diode-connected sg13_hv_nmos, and sets the PMOS loads
through an NMOS mirror and a PMOS master. Its PMOS error pair has a tail
that tracks IBA and IBB, plus a fixed part from IREF that covers the DC
input current.

2. Pins
-------

The block has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 3.3 V +/- 10 %
   * - IIP, IIN, IQP, IQN
     - current input
     - differential I and Q signal currents into the Z nodes; each pin may
       sink 0 to 10 uA DC, which the section's loads supply
   * - OIP, OIN, OQP, OQN
     - current output
     - output pair collectors, held at 1.5 to 2.0 V by the load
   * - IBA
     - current input
     - bandwidth tuning current, 3 to 50 uA, 10 uA nominal
   * - IBB
     - current input
     - centre-frequency tuning current, 5 to 80 uA, 22 uA nominal
   * - IREF
     - current input
     - 10 uA reference of the common-mode loops

3. Devices
----------

The sizes below are the hand design in bidpoly/cs1.py, from which the
schematic views/cs1/cs1.sch and its netlist are generated. MOS widths are
the total of all fingers.

.. list-table::
   :header-rows: 1

   * - Function
     - Device
     - Size
   * - pair transistors
     - npn13G2
     - Nx = 1
   * - Ka and output degeneration, each half
     - rppd
     - w = 1 um, l = 14 um (3.7 kOhm)
   * - Kb degeneration, each half
     - rppd
     - w = 2 um, l = 6 um (0.81 kOhm)
   * - Ka and output tails, IBA master quarters
     - sg13_hv_nmos
     - w = 4 um, l = 8 um
   * - Kb tails
     - sg13_hv_nmos
     - w = 16 um, l = 8 um, 4 fingers
   * - IBB master and its VBP copy, quarters
     - sg13_hv_nmos
     - w = 8 um, l = 8 um, 2 fingers
   * - PMOS loads
     - sg13_hv_pmos
     - w = 16 um, l = 2 um, 2 fingers
   * - load master, halves
     - sg13_hv_pmos
     - w = 8 um, l = 2 um
   * - common-mode error pair
     - sg13_hv_pmos
     - w = 40 um, l = 1 um, 8 fingers
   * - common-mode tail, halves; VBP master, quarters
     - sg13_hv_pmos
     - w = 16 um and 8 um, l = 2 um
   * - integrating capacitors
     - cap_cmim
     - 4 units of 12.9 x 12.9 um per Z node (1.0 pF)

4. Layout
---------

The layout is drawn by bidpoly/layout/cs1.py from the project's own
primitives, with the npn13G2 placed from the kit's SG13_dev library. One
cell, cs1_half, holds a whole path, and the Q half is the same cell
mirrored about the block axis. Inside a half the + side is the mirror image
of the - side. The exceptions are the vias that pick one of two buses drawn
across a half, the single-ended common-mode amplifier on the path axis, and
the crossover cell cs1_xover on the block axis, which joins each path's Z
buses to the other path's Kb bases and crosses them for the Q path.

Each path's capacitors form a four by two checkerboard of units, so the
units of Z+ and Z- share one centroid and the mirror image of a Z+ unit is a
Z- unit. A ring of dummy units tied to VSS surrounds them. The Metal5
bottom plates carry the Z nodes and the TopMetal1 plates are VSS. From the
bottom, a half holds the capacitor array, four NMOS rows on ptap strips, the
three npn pairs with their degeneration running to the path axis, and the
PMOS row in one NWell.

5. Testbenches
--------------

The testbenches in benches/cs1 are rendered from bidpoly/templates. Each
searches IBB by nine bisection steps on a log scale where it needs fc =
50 MHz, always ends after its steps, and writes runs A and B for
bidpoly.measure (doc/measure.rst).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figures
   * - ac50
     - fc, bandwidth, IRR at fc against the closed form, leak, supply current
   * - range
     - fc at the lowest and highest IBB, IBA nominal
   * - bwrange
     - bandwidth at fc = 50 MHz at the lowest and highest IBA
   * - op
     - largest npn13G2 Vce at both ends of both ranges, with and without the
       DC input current
   * - tran
     - start-up, then common-mode and differential input steps at both ends
       of the IBB range

6. Performance
--------------

The figures below come from ``signoff run signoff/cs1.toml`` at commit 5d083c5
on 2026-12-23, which ended SIGNOFF PASS. Every figure is simulated on the
netlist extracted from the layout, with capacitance only. The row
irr_closed_form_mc ran 40 mismatch samples at typ; the others ran at the
nominal corner values.

The table gives each row of signoff/cs1.limits.toml at the three corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
   * - fc_tune_low (MHz), IBB = 5 uA
     - at most 30
     - 12.28
     - 9.38
     - 17.37
   * - fc_tune_high (MHz), IBB = 80 uA
     - at least 70
     - 92.58
     - 73.62
     - 121.39
   * - bw_tune_low (MHz), IBA = 3 uA
     - at most 16
     - 7.48
     - 6.04
     - 10.31
   * - bw_tune_high (MHz), IBA = 50 uA
     - at least 36
     - 48.39
     - 39.14
     - 62.43
   * - fc50_centre (MHz)
     - 49.5 to 50.5
     - 50.04
     - 49.88
     - 49.86
   * - irr_closed_form (dB)
     - at most 0.5
     - 0.045
     - 0.051
     - 0.041
   * - irr_closed_form_mc (dB), worst of 40 samples
     - at most 1.0
     - 0.140
     -
     -
   * - irr_leak (dB), stretch
     - none
     - 68.6
     - 69.4
     - 67.8
   * - idd50 (mA) at 3.3 V
     - at most 1.5
     - 0.255
     - 0.327
     - 0.197
   * - hbt_vce (V)
     - at most 1.5
     - 0.768
     - 0.751
     - 0.828
   * - area (um2)
     - at most 25,000
     - 21,041
     -
     -
   * - area_stretch (um2)
     - at most 15,000
     - 21,041, missed
     -
     -

At fc = 50 MHz with IBA at its nominal 10 uA, the same runs found IBB at
27.2, 39.2 and 17.5 uA and a bandwidth of 19.9, 15.8 and 27.1 MHz at typ,
slow and fast. On the schematic,
``signoff sim signoff/cs1.toml ac50 --schematic --corner typ`` at the same
commit found 23.5 uA and 21.9 MHz. The 16 % more IBB and the 9 % less bandwidth agree with
about a tenth more capacitance on the Z nodes from wiring and device
parasitics, and IBA sets the bandwidth back over its range. The schematic's
leak is unbounded, so the 68.6 dB of the nominal extracted section at typ
comes from parasitics that differ between mirrored places.

The own rows of signoff/cs1.toml held at every corner as well. The
common-mode drift before the first step and the ringing left after the
common-mode and differential steps read 0 within the simulator's precision
at both ends of the IBB range. With 10 uA drawn from every input, fc
closed at 50.00, 50.09 and 50.10 MHz and the IRR closed-form error was
0.046, 0.046 and 0.040 dB at typ, slow and fast. The whole run took
2 minutes 7 seconds on 8 cores (13.4 core-minutes).
