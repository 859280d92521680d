.. ============================================================================
.. model.rst  Non-ideal section model and its device tables
.. ============================================================================

Non-ideal section model
=======================

1. Design
---------

The non-ideal model of bidpoly/model.py predicts a complex section, and the
whole filter, from the sizes record, the pin currents and the device values
at a corner. It keeps the form of the tunable leapfrog complex filter paper
(section 2.3). Each transconductor is a split-tail npn pair with
G = 2 i_c / v_d = 1 / (VT / I + RE / 2), where the npn's own gm from the
device tables stands in for I / VT. Each section then has

::

   wm0 = (1 / R_Z + A Ka gm) / C
   wc  = B Kb gm / C

The terms come from the circuit as listed below.

.. list-table::
   :header-rows: 1

   * - Term
     - Origin
   * - R_Z
     - parallel of the PMOS load, the collector output resistances raised
       by their degeneration, and G / beta of every pair whose base reads
       the node (design review R7)
   * - C
     - the capacitor array, the extracted wiring where it is known, the
       load drain, collector-substrate and collector-base capacitances,
       and the base capacitance of every reading pair, reduced by its
       degeneration
   * - A, B
     - first-order poles 1 / (1 + s tau) of the loss and coupling pairs
       and of the cross-coupling pair, with tau fitted to the first-order
       term in s of each pair's own transconductance

The complex response of the whole filter is built in sympy with a symbol
for every term and evaluated with numpy. The sensitivities of wm0, wc and
IRR(wc) to every term and every device value are derived symbolically, and
tests/test_model.py holds each against central finite differences. With
R_Z infinite, A = B = 1 and no parasitic capacitance the model equals the
closed forms of bidpoly/synth.py.

2. Device tables
----------------

bidpoly/tables.py builds the device tables with ngspice at every corner of
signoff/cs1.limits.toml and at the crossing corners of
signoff/cs1_crossings.toml, and caches one file per corner under
build/tables. The key holds the kit's version, taken from its CHANGELOG
heading and a hash of its model files, and hashes of the sweep and the
corner, and a checksum covers the data, so a second run makes no ngspice
call. A table made under another key is built again, while a damaged file
(not whole JSON, or its checksum wrong) is refused with one line and must be
deleted. A build takes a lock per corner (CORNER.lock beside the table) and
writes the table under a temporary name that it then renames, so a second
build of the same corner waits and reuses the table, and a reader never
sees half a table. Each ngspice run uses one thread, and the runs are
spread over the cores that the process may use. The tables hold the values below.

.. list-table::
   :header-rows: 1

   * - Device
     - Sweep
     - Values
   * - npn13G2
     - Ic 0.5 uA to 1 mA, Vce 0.4 to 1.5 V, Nx 1 to 4
     - gm, go, beta, Ic, Ib, Cbe, Cbc, Ccs, Vbe
   * - sg13_hv_nmos, sg13_hv_pmos
     - W 1 to 16 um, L 0.45 to 8 um, Vgs and Vds
     - Id, gm, gds, Cgg, Cgd, Cdb, Cdd, Vth, Vdsat

The small-signal values come from terminal admittances of a 1 MHz AC run,
with each npn held at its Ic by a stepped Vbe, and Vth, Vdsat and Cdb from
the PSP operating point. Self-heating is held at AC ground, so gm and go are
isothermal. All eleven corners took 57 s on 8 cores (about 285
core-seconds), and a second run read the cache in 0.4 s.

3. Reach check
--------------

The size command refuses a request that G(I) cannot reach at the slow
corner. Every section needs a cross-coupling G of 2 pi fc C_k and a coupling
G of pi bw C_k / g_k. Each need, raised by a margin of 30 %, must lie under
the 2 / RE ceiling of its pair, and the tail current it takes,
I = VT / (1 / G - RE / 2), must come from a pin current inside the
datasheet range. A request past either limit stops with one line before
anything is written. For the fourth-order Butterworth at C0 = 1 pF the
check lets fc reach 74.0 MHz at the slow corner.

The check sees the capacitor array and the hand G(I) only, so its margin
comes from cs1. Without the margin it gives cs1 a reach of 96.3 MHz at the
slow corner with IBB = 80 uA, where the extracted cs1 reached 75.5 MHz
(fc_tune_high, doc/cs1.rst), which is 27 % less. The device and wiring
capacitance of the extracted Z nodes accounts for 19 % of it (section 4),
and the first-order delays, R_Z and the table's gm for the rest.

4. Model against the extracted cs1
----------------------------------

The model was evaluated at cs1's sizes and bias with the device tables of
``python3 -m bidpoly.tables --corners typ,slow,fast`` (built on the working tree
of commit 9fa1ef8), at IBA = 10 uA and at the IBB that the ac50
testbench of ``signoff run signoff/cs1.toml`` found for fc = 50 MHz on the
extracted cs1 at commit 853aafa (27.82 uA at typ, 39.54 uA at slow, and
18.28 uA at fast, where the model was run with the wiring only). It is
compared below with the figures that the same testbench printed. The
extracted wiring was taken from ``python3 -m bidpoly.balance
build/extracted/cs1.spice``: the differential-mode capacitance of a Z node
is 1196.5 fF, 189.8 fF above its 1006.7 fF of cap_cmim at the typical
capacitor corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wiring in the model
     - fc (MHz)
     - Bandwidth (MHz)
     - IRR(fc) (dB)
   * - typ, extracted cs1
     -
     - 49.91
     - 18.66
     - 20.60
   * - typ, model
     - none
     - 59.89 (+20.0 %)
     - 21.72 (+16.4 %)
     - 20.87 (+0.26)
   * - typ, model
     - 189.8 fF
     - 50.52 (+1.2 %)
     - 18.36 (-1.6 %)
     - 20.85 (+0.25)
   * - slow, extracted cs1
     -
     - 49.95
     - 14.91
     - 22.54
   * - slow, model
     - none
     - 59.27 (+18.7 %)
     - 17.01 (+14.1 %)
     - 22.89 (+0.34)
   * - slow, model
     - 189.8 fF
     - 50.72 (+1.5 %)
     - 14.59 (-2.1 %)
     - 22.87 (+0.32)
   * - fast, extracted cs1
     -
     - 49.89
     - 25.19
     - 18.02
   * - fast, model
     - 189.8 fF
     - 50.47 (+1.2 %)
     - 24.93 (-1.0 %)
     - 18.21 (+0.19)

With the extracted wiring the model predicts fc within 1.5 %, the
bandwidth within 2.1 % and IRR(fc) within 0.35 dB at the three corners. Without
it, fc and the bandwidth come out 14 to 20 % high, which is the wiring's
share of the Z-node capacitance, so the tune command must take the Z-node
parasitics of the extracted sections (design review R11). The same wiring
value was used at slow, where the capacitor corner raises the array by
10 %, and the model's IRR(fc) reads about 0.3 dB high at both corners. The
comparison was run once, outside the tests, and is not a test.
