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
degeneration and compares it with the IREF pin, whose level is set by IREF
through an rppd resistor and a diode-connected sg13_hv_nmos. The Z nodes
therefore settle one Vbe above the reference. The loads' PMOS master is fed
forward with the DC that each Z node carries, through NMOS copies of the Ka
and Kb tails and of the middle of the 0 to 10 uA input range, so that the
error amplifier corrects only the residual. Its PMOS pair drives the master
from both drains, through an NMOS mirror on one side and an NMOS and a PMOS
mirror on the other, each of gain 1.25. The pair's tail tracks IBA and IBB
and carries a fixed part from IREF. The error pair is sized from the Z
capacitance for a loop crossing near 30 MHz, and the loads and mirrors are
short enough to leave the loop at least 45 degrees of phase margin at every
corner and both ends of both ranges (doc/cm_loop.rst).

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
     - differential I and Q signal currents into the Z nodes. Each pin may
       sink 0 to 10 uA DC, the same on both pins of a pair, which the
       section's loads supply. A difference between them is a DC input
       signal and spoils the image rejection.
   * - OIP, OIN, OQP, OQN
     - current output
     - output pair collectors, held at 1.5 to 2.0 V by the load
   * - IBA
     - current input
     - bandwidth tuning current, 3 to 60 uA, 10 uA nominal
   * - IBB
     - current input
     - centre-frequency tuning current, 5 to 80 uA, 22 uA nominal
   * - IREF
     - current input
     - 10 uA reference of the common-mode loops

3. Devices
----------

cs1 is built from the sizes record CS1 in bidpoly/section.py, from which
the schematic views/cs1/cs1.sch and its netlist are generated and the
layout is drawn. The sizes are listed below. MOS widths are the total of
all fingers, and each side of each path holds the devices named once.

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
     - w = 1 um, l = 14 um
   * - Kb degeneration, each half
     - rppd
     - w = 2 um, l = 5 um
   * - Ka and output tails
     - sg13_hv_nmos
     - w = 4 um, l = 8 um
   * - Kb tails
     - sg13_hv_nmos
     - w = 16 um, l = 8 um, 4 fingers
   * - PMOS loads
     - sg13_hv_pmos
     - w = 8 um, l = 1 um, 2 fingers
   * - load master, halves
     - sg13_hv_pmos
     - w = 4 um, l = 1 um
   * - feedforward to the master (IBA, IBB, NREF copies)
     - sg13_hv_nmos
     - w = 2, 8 and 2 um, l = 8, 8 and 2 um
   * - common-mode error pair
     - sg13_hv_pmos
     - w = 9.18 um, l = 0.5 um, 6 fingers
   * - error pair tail, halves; VBP master quarters
     - sg13_hv_pmos
     - w = 16 um and 8 um, l = 2 um
   * - NMOS mirrors of the error pair (1 : 1.25)
     - sg13_hv_nmos
     - w = 2 and 2.5 um, l = 1 um, 2 fingers
   * - PMOS mirror of the error pair (1 : 1.25)
     - sg13_hv_pmos
     - w = 4 and 5 um, l = 1 um, 2 fingers
   * - IBA, IBB and NREF masters, halves in the bias cell
     - sg13_hv_nmos
     - w = 8, 16 and 4 um, l = 8, 8 and 2 um
   * - integrating capacitors
     - cap_cmim
     - 4 units of 12.9 x 12.9 um per Z node (1.0 pF)

4. Layout
---------

The layout is drawn by the section generator bidpoly/layout/section.py
from the same record, as described in doc/layout.rst. One cell, cs1_half,
holds a whole path, and the Q half is the same cell mirrored about the
block axis. The crossover cs1_xover joins each path's Z tracks to the other
path's Kb feeds, and the bias cell cs1_bias holds the masters once, below
the halves. Every NMOS row lies under the capacitor array, with a VSS
Metal4 shield between the rows and the Metal5 Z plates. The block measures
137.2 x 90.45 um (12,410 um2), under the 15,000 um2 of the stretch row
area_stretch. The layout is held to its own mirror images by the symmetry
check of doc/symmetry.rst, and its Z-node capacitances by the balance rows
of doc/balance.rst.

5. Testbenches
--------------

The testbenches in benches/cs1 are rendered from bidpoly/templates. Each
searches IBB by nine bisection steps on a log scale where it needs fc =
50 MHz, always ends after its steps, and writes runs A and B for
bidpoly.measure (doc/measure.rst). Every bench sinks the same DC from all
four inputs.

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
     - largest and smallest npn13G2 Vce, largest Vbc, least tail Vds - Vdsat,
       common-mode loop error and Z shift, at the nominal point and both ends
       of both ranges, with and without the DC input current, with the
       outputs held at 1.6 V. The output pair's Vce follows the output
       voltage, so it is 0.4 V higher at the 2.0 V top of the output range.
   * - balance
     - Z-node capacitance balance read from the extracted netlist
       (doc/balance.rst)
   * - tran
     - start-up from zero supply, then overshoot and ringing after
       common-mode and differential input steps at both ends of the IBB
       range (bidpoly/settling.py)
   * - cm_loop
     - DC loop gain, unity-gain frequency, phase and gain margin of each
       path's common-mode loop by double injection at the error pair's gate,
       at the nominal point and both ends of both ranges, with and without
       the DC input current (doc/cm_loop.rst)

6. Performance
--------------

The rows of signoff/cs1.limits.toml and the own rows of signoff/cs1.toml
are given below at the three corners, after extraction, with capacitance
only. The mismatch rows ran 40 samples at typ. The table is generated from
the sign-off run by ``make datasheet`` (bidpoly/datasheet.py), and its
first lines name the run.

.. include:: cs1_results.rst

The row z_cm_error holds the sensed RE midpoint against the reference, so
it is the Z common mode against its target one Vbe above the reference. The
stretch row z_cm_shift records the Z common mode against its value at
nominal IBA and IBB, which also follows the Ka pair's Vbe over the IBA
range. The rows cm_phase_margin and cm_gain_margin are the least margins
over both paths and every point of the cm_loop bench, and the tran rows
give the overshoot and the ringing left 100 ns after it as shares of the
first swing after each step.

7. Guards
---------

The faults below are planted by the sign-off, each a patch under
tests/faults that a copy of the project is built with, and each must fail
the check named.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - kb_sign_inverted
     - the I path's Kb bases crossed instead of the Q path's
     - fc50_centre
   * - iba_master_wide
     - the IBA master 1.3 times wide
     - bw_tune_high
   * - q_kb_strong
     - the Q path's Kb tails one finger wider (1.25 times)
     - leak_floor
   * - cm_unsized
     - the error pair no longer sized from the Z capacitance
     - cm_phase_margin
   * - q_cap_shorted
     - a Via4 from the VSS shield to one Q-path unit's bottom plate
     - LVS
   * - q_cap_shorted_symmetry
     - the same
     - make symmetry
   * - mim_spacing_cut
     - the end dummies 0.3 um from the side dummies (MIM.b)
     - DRC
   * - q_shape_moved
     - one Metal2 track of the Q half 50 nm higher, LVS-clean
     - make symmetry
