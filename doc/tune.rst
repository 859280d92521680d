.. ============================================================================
.. tune.rst  Tuning cases of lf4 and the tune command
.. ============================================================================

Tuning of lf4
=============

1. Design
---------

The sized block tunes by two pin currents. IBB sets the G of the Kb pairs
and so the centre frequency, and IBA sets the G of the Ka and coupling
pairs and so the bandwidth. ``bidpoly tune`` solves the non-ideal model of
the sized block (doc/model.rst, on the device tables at typ) for the IBA and
IBB that put the model's fc and -3 dB bandwidth on a request, and writes
them into a case file. The model is the one that the size command trims
with, so the case holds the model version that it was solved with.

::

   bidpoly tune cases/wide_if.toml --fc 57.3MHz --bw 22.4MHz
   bidpoly tune cases/low_if.toml --fc 35.4MHz --bw 26.1MHz

The solution is a Newton iteration on ln IBA and ln IBB, with the
derivatives taken by a difference of 0.1 %, from a start that scales the
block's nominal IBB by fc and its nominal IBA by the bandwidth. It stops when
fc and the bandwidth are both within 1e-7 (relative) of the request, and
fails after 20 steps. A step of more than a factor of 2 in either current
is cut to 2.

The Z-node wiring of the case's view is added to the model's Z-node
capacitance of each section (review finding R11). The schematic view has
none. The extracted view reads each section's differential-mode Z-node
capacitance from the extracted section cells of ``make sections-check``
(build/extracted/sec_lf4_first.spice, sec_lf4_inner.spice and
sec_lf4_last.spice), less the cap_cmim plates, averaged over the I and Q
paths. The section cells are drawn from the sized block's own records.
Both cases are tuned on the schematic view today, because ``make views``
tunes them before ``make sections-check`` has extracted the cells
(signoff/pending, bidpoly:tune).

2. Case file
------------

A case is a TOML file with the two tables below. The [case] table is the
case's own and the tune command never changes it. The [tune] table is
written by the command. Any other table or comment is kept as it stands.

.. list-table::
   :header-rows: 1

   * - Table
     - Key
     - Meaning
   * - [case]
     - block
     - block folder written by ``bidpoly size`` (build/lf4), relative to the folder that the command runs from
   * - [case]
     - irr_db
     - least prototype image rejection at the lower band edge, dB, above 0
   * - [case]
     - view
     - schematic or extracted, the view whose Z-node wiring the model adds
   * - [tune]
     - fc_hz, bw_hz
     - request, Hz
   * - [tune]
     - iba_a, ibb_a
     - solved pin currents, A, rounded to 1 pA
   * - [tune]
     - corner, view
     - corner (typ) and view that the currents were solved at
   * - [tune]
     - c_wire_f
     - Z-node wiring of each section that the model added, F
   * - [tune]
     - model
     - bidpoly version and the key of the device tables (format, sweep digest and kit version)
   * - [tune]
     - fc_model_hz, bw_model_hz, irr_model_db
     - the model's fc, bandwidth and least IRR over the band at the solution

An unknown key in [case] and a key of the wrong type are refused. The case
is written to a temporary file beside it, read back, and renamed over the
case, so that a run that fails or is stopped leaves the case as it was.

3. Refusals
-----------

Each request below is refused with one line on stderr and exit status 2,
and the case is not written.

- a case file that is missing, unreadable, garbled, without [case], or with
  an unknown, missing or mistyped key
- a block folder that is missing, or has no sizes.toml or synthesis.toml
- an fc or bandwidth that is malformed, without a unit of frequency, zero
  or negative
- a bandwidth whose prototype image rejection at the lower band edge is
  below the case's irr_db (review finding R6, the check of ``bidpoly size``)
- an fc or bandwidth that G(I) cannot reach at the slow corner with the
  model's reach margin of 30 %, with the figure that the least-reaching
  section reaches
- a solution with IBA outside 3 to 60 uA or IBB outside 5 to 80 uA, the
  datasheet ranges of the pins
- a view of extracted whose section cells are missing or do not read

tests/test_tune.py tries each limit just past and just inside, with the
cases of tests/cases/tune.

4. Testbenches
--------------

Each case has a testbench of its own (benches/lf4/wide_if.sp and
low_if.sp, written by ``python3 -m bidpoly.benches``). It first runs the AC
sweeps at the case's IBA and IBB alone, then scales both by one factor in
the fc search of fc50 until fc is on the request, as the frequency-tuning
loop of the next release will. The rows wide_if_centre, wide_if_irr,
low_if_centre and low_if_irr of the specification hold the searched point,
and wide_if_bw and low_if_bw, stretch rows, hold its bandwidth.
signoff/lf4.toml adds rows of its own for the start point (fc_start_mhz,
bw_start_mhz) and the scale that the search found (tune_scale), which
measure the model's accuracy before the search. The tuning bench sweeps IBB
over nine points from 5 to 80 uA at the block's ratio IBA / IBB for the plot
of fc against IBB (doc/bench.rst).

``make lf4-cases`` copies both cases into build/cases, tunes the copies by
the commands of section 1 as typed and writes the two testbenches. ``make
lf4-views`` copies them back, and signoff/lf4.toml holds the committed
cases and testbenches equal to the rebuilt ones.

5. Results
----------

The cases hold the solutions below, as the commands of section 1 wrote them
(cases/wide_if.toml and cases/low_if.toml).

.. list-table::
   :header-rows: 1

   * - Case
     - Request fc, bw (MHz)
     - IBA (uA)
     - IBB (uA)
   * - wide_if
     - 57.3, 22.4
     - 12.2495
     - 21.1195
   * - low_if
     - 35.4, 26.1
     - 15.0765
     - 11.9701

The rows of both cases from the lf4 sign-off run are given in doc/lf4.rst,
section 5 (doc/lf4_results.rst, which names its run). The cases are solved
on the schematic view (section 1), so on the extracted block their currents
alone land well below the request. At typ they give fc of
44.93 MHz for the wide-IF request of 57.3 MHz and 27.96 MHz for the low-IF
request of 35.4 MHz, 22 % and 21 % low, and bandwidths of 17.88 and
20.87 MHz, 20 % below the requested 22.4 and 26.1 MHz. The search then needs
1.37 and 1.32 times both currents (rows wide_if_scale and low_if_scale). At
slow and fast the start point also moves with the process, as the fixed
currents of a case must, and only the search brings fc back. The gap is
listed in signoff/pending (bidpoly:tune).

The ngspice search of bidpoly/spice_tune.py, which solves IBA and IBB
independently on the schematic, needs 4.5 % more IBA and 4.1 % more IBB
than the tune command for the wide-IF request on the block sized at
C0 = 1.0 pF (tests/test_tune_spice.py), within the 5 % of the comparison.
On the earlier block at C0 = 0.8 pF it needed 5.2 % more IBA and missed.
Both currents read high in the same sense, so the model's G is high. A
diagnostic run of that block's coupling and Kb pairs against the model,
made outside the repository and not kept, pointed at two terms that the
model leaves out. The tail mirrors lose current to the narrow-width effect,
which the model's W/L ratio does not see, and the kit's rppd resistors read
above their square count because of their head resistance and width
offset. The committed run that separates the terms of G(I) is item 4 of
issue 21 (the size command for every order), and the model is not changed
here. benches/bench_tune.py prints the time of the tune command and of the
ngspice search.
