.. ============================================================================
.. measure.rst  IRR and band-edge measurement
.. ============================================================================

IRR and band-edge measurement
=============================

1. Measurement
--------------

An ngspice AC analysis has no complex input, so every bench drives the filter
twice. Run A drives the Q input 90 degrees behind the I input (I = 1, Q = -j),
which is the positive-frequency input e^{+jwt}. Run B drives the Q input 90
degrees ahead (I = 1, Q = +j). Y_I and Y_Q are the complex differential output
currents of each run. ``bidpoly.measure`` derives the following figures from
them.

::

   IRR(f)   = min( |Y_I,A| / |Y_I,B| , |Y_Q,A| / |Y_Q,B| )
   H+(f)    = |Y_I,A + j Y_Q,A| / 2
   leak(f)  = |Y_I,A + j Y_Q,A| / |Y_I,B + j Y_Q,B|

IRR is the ratio of the two runs on each output, and the worse output counts.
Its sense is fixed, so a passband that has moved to negative frequencies gives
a negative IRR. Leak compares the wanted output with the image that I/Q
mismatch moves to +f. It is infinite for a perfectly matched section. A gain
error after the section scales both runs of one output alike and leaves IRR
unchanged, so such an error is seen by leak only.

The passband is taken from H+. The edges are the points 3.0 dB below the peak
of H+, nearest to it on either side, interpolated linearly in frequency on the
dB curve. Note that these lie 0.24 % inside the half-power points of a
first-order section. The centre frequency fc is the arithmetic mean of the two
edges and bw is their distance. The least IRR over the passband (irr_min) is
taken over the grid points inside it and the IRR interpolated at both edges.

For one first-order complex section the image rejection at fc has the closed
form below, with fm0 = bw / 2. The figure irr_form_error is the distance in dB
between the measured IRR(fc) and this value.

::

   IRR(fc) = sqrt(1 + 4 (fc / fm0)^2)

IRR(fc) and leak(fc) are interpolated linearly in dB at fc. When the deck has
also written single-frequency runs at its own fc, they are taken from those
runs instead.

2. Input files
--------------

Every run is written by ngspice with ``set wr_singlescale``, ``set
wr_vecnames``, ``option numdgt=10`` and ``wrdata FILE yi yq``. The header line
must read ``frequency yi yi yq yq`` and every row holds the frequency and the
real and imaginary parts of yi and yq. The files of one section share a stem.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
     - Required
   * - STEM_a.dat
     - run A sweep
     - yes
   * - STEM_b.dat
     - run B sweep on the same grid
     - yes
   * - STEM_fa.dat, STEM_fb.dat
     - runs A and B, one row each at the deck's fc
     - no, but both or neither

The frequency of the single-frequency runs must lie within a relative 1e-4 of the fc
found from the sweep. Decks pass fc to ngspice with 6 significant digits.

A file is rejected when it is missing or empty, when its header is wrong, when
a row has other than five columns or a value that is not a finite number, when
frequency is not positive and strictly increasing, or when runs A and B differ
in their frequency grids. The measurement then prints one line to stderr and
exits with status 1.

3. Command and figures
----------------------

The command reads one or more sections from one run folder and is run as a
bench post-step.

::

   python3 -m bidpoly.measure DIR [--fc MHZ --bw MHZ] SUFFIX=STEM [SUFFIX=STEM ...]

Each section prints the figures below, with its suffix placed before the unit
(``=ac`` gives fc_mhz, ``_low=lo`` gives fc_low_mhz). The suffix is empty or
starts with an underscore.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - fc_mhz
     - MHz
     - centre of the -3 dB edges of H+
   * - bw_mhz
     - MHz
     - distance of the -3 dB edges
   * - irr_min_db
     - dB
     - least IRR over the passband
   * - irr_fc_db
     - dB
     - IRR at fc
   * - irr_closed_db
     - dB
     - closed form of one section at the measured fc and bw
   * - irr_form_error_db
     - dB
     - abs(irr_fc_db - irr_closed_db)
   * - leak_db
     - dB
     - leak at fc
   * - edges_found
     - 1 or 0
     - both -3 dB edges lie inside the sweep

4. Fallback
-----------

When H+ has no -3 dB edge on one side of its peak inside the sweep, the
passband falls back to the requested window fc +/- bw / 2 given by ``--fc`` and
``--bw``. The figure fc_mhz is then the peak frequency of H+, bw_mhz,
irr_closed_db and irr_form_error_db read nan, and edges_found reads 0. Every
figure is still printed, so that the row fails rather than the run. A fallback
window that reaches past either end of the sweep gives an irr_min_db of nan.
Without ``--fc`` and ``--bw`` a missing edge is an error.

5. Hand check
-------------

A differential integrator runs at G / C, where G = 2 i_c / v_d. The testbench
``tests/cases/g_section.sp`` checks this on one ideal first-order complex
section built from G elements. Every differential transconductance G is made
of two elements of G / 2, one per side, each reading the differential voltage
and feeding its own grounded capacitor. The section is driven by current
sources in the run A and run B phases and read through a G-element output
stage into zero-volt sources.

The section values follow from wc = Kb G / C and wm0 = Ka G / C and are listed
below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - C (each side of each path)
     - 1 pF
   * - Kb G (fc = 50 MHz)
     - 314.16 uS
   * - Ka G (bw = 22 MHz)
     - 69.115 uS
   * - Output stage G
     - 100 uS
   * - Sweep
     - 20 to 80 MHz, 121 points

The deck runs two cases, the matched section (stem ac) and the section with
the Q path's Kb pair 10 % high (stem mm, d = 0.1). Both write single-frequency
runs at their own fc. The test ``tests/test_g_section.py`` runs the deck with
ngspice 45 and then ``bidpoly.measure``, and it holds the figures against the
hand values. For the matched case these are the closed forms. For the mismatch
case they come from solving the section's 2x2 complex state equations at the
measured fc. The results of that test are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured
     - Hand value
     - Limit
   * - fc_mhz
     - 50.000
     - 50
     - 0.5 %
   * - bw_mhz
     - 21.948
     - 22
     - 1 %
   * - irr_fc_db
     - 19.2244
     - 19.2244
     - 0.1 dB
   * - irr_form_error_db
     - 0.020
     - 0
     - 0.1 dB
   * - leak_db
     - inf
     - inf
     -
   * - fc_mm_mhz
     - 52.439
     -
     -
   * - irr_fc_mm_db
     - 19.2228
     - 19.2228
     - 0.2 dB
   * - leak_mm_db
     - 32.507
     - 32.507
     - 0.2 dB
   * - irr_min_db, irr_min_mm_db
     - 15.228, 14.912
     -
     - mismatch lower

The mismatch moves the passband to about fc sqrt(1 + d) and lowers both IRR
and leak. IRR(fc) falls by only 0.002 dB, because the 19 dB of one section is
set by its own response at -fc and the mismatch image lies 13 dB below that.
The rough estimate 4 / d for one cross-coupling pair off by d gives 32.04 dB,
0.47 dB under the measured leak, and the test holds leak_mm_db within 1 dB of
it.
