.. ============================================================================
.. bench.rst  Testbench runs of a sized block and their plots
.. ============================================================================

Testbench runs of a sized block
===============================

1. Design
---------

``bidpoly bench FOLDER`` simulates the block that ``bidpoly size`` wrote into
FOLDER and draws its datasheet plots. The block's name is read from
FOLDER/sizes.toml, and its sign-off configuration is signoff/NAME.toml. Every
[[bench]] of the configuration whose deck is found in FOLDER/benches is run
through ``signoff sim``, with the folder standing in for the committed views.
A command bench (cm_loop) counts as found when the deck named in its command
is there.

::

   bidpoly bench build/lf4 --corners typ,fast,slow --mc 40 --seed 7

   signoff sim signoff/lf4.toml BENCH -D netlist=build/lf4/lf4.spice \
     -D benches=build/lf4/benches -j 4 --out build/lf4/bench/BENCH \
     --corner fast,slow --samples 0 --seed 7

Each bench is run in one call over all the chosen corners, so that signoff
spreads the corners over the cores. A bench with a [[spec]] row that has
samples (fc50, row irr50_mc) draws its mismatch samples at the typical corner
only, as that row asks. Its typical corner is run in the call that draws the
samples (``--corner typ --samples N``), and its other corners in a second
call with ``--samples 0``, so no run is made twice. The other benches get no
samples. signoff runs the schematic until the layout of the block exists, and
the extracted netlist from then on.

The command is run from the project's root. One line is printed for each
corner and bench when the call that ran them has finished, with the call's
time.

2. Options
----------

The options of the command are listed below.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--corners C1,C2``
     - corners of the configuration's limits (typ, slow, fast)
     - every corner
   * - ``--mc N``
     - mismatch samples at the typical corner, 0 or at least 2
     - 0
   * - ``--seed S``
     - draw of the samples, passed to ``signoff sim --seed``
     - 0
   * - ``--benches B1,B2``
     - benches of the configuration, each with its deck in FOLDER/benches
     - every bench found
   * - ``--jobs N``
     - cores of each ``signoff sim`` call (``-j``)
     - 4
   * - ``--config PATH``
     - the sign-off configuration
     - signoff/NAME.toml

3. Results
----------

FOLDER/bench is emptied first. The command writes the files below into it.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - figures.csv, figures.md
     - every figure of every run, with columns bench, figure, corner, sample, value
   * - run.toml
     - corners, benches, sample count, seed, commit, date, missed rows and each call's command line, exit code and time
   * - BENCH/, BENCH.mc/
     - the ``--out`` folder of each call: signoff's spec/table.md and spec/values.csv, and a folder for each run with its deck, logs and data files
   * - BENCH.log, BENCH.mc.log
     - command line and output of each call
   * - response.png, irr.png, irr_mc.png, fc_ibb.png
     - the plots of section 4

A figure is every line ``name = number`` of a run's run.log and post.log (a
command bench's command.log), in the order printed, with the name in lower
case. A name printed twice in one run (range prints fc_mhz for each end)
gives two rows. The corner column holds the corner and any condition of the
row that ran it (``typ vdd=3.3`` for idd50). The sample column is empty for a
plain run and numbers the samples from 1 in signoff's seed order. The CSV
file holds the values as read, and the Markdown table rounds them to six
digits.

4. Plots
--------

Every plot carries a footnote with the block folder, the seed, the sample
count and the commit of the working tree (``git rev-parse --short HEAD``,
with +changes when ``git status --porcelain`` lists anything). The plots are
drawn from the runs listed below.

.. list-table::
   :header-rows: 1

   * - File
     - Plot
     - Source
   * - response.png
     - H+ = \|Y_I,A + j Y_Q,A\| / 2 and H- = \|Y_I,B - j Y_Q,B\| / 2 in dB against frequency, a pair of curves per corner
     - fc50, ac_a.dat and ac_b.dat
   * - irr.png
     - IRR (doc/measure.rst) inside the -3 dB band of H+, a curve per corner
     - fc50, ac_a.dat and ac_b.dat
   * - irr_mc.png
     - histogram of irr_min_db over the samples, with ``--mc`` above 0
     - fc50 samples at typ
   * - fc_ibb.png
     - fc_pN_mhz against ibb_pN_ua on logarithmic axes, a curve per corner
     - tuning

H- is the filter's response to a negative-frequency input, its own image. A
tuning point whose edges_pN is not 2 has no measured passband. It is drawn as
an open marker, or left out where fc has no value, and a line is printed for
it and kept in the notes of run.toml. A plot whose bench was not chosen is
not drawn, and a line says so.

5. Refusals and failures
------------------------

The requests below are refused with one line on stderr and exit status 2,
before anything runs or is written.

- a block folder that does not exist, has no sizes.toml, or has no netlist NAME.spice
- a configuration that is missing or garbled, or has no [vars] netlist or benches
- a folder with no deck of any [[bench]] of the configuration
- a corner that is not a [[corner]] of the configuration
- a ``--benches`` name that is not a bench of the configuration, or whose deck is not in the folder
- ``--mc`` below 0, 1, or not a whole number, ``--seed`` below 0, ``--jobs`` below 1
- ``--mc`` above 0 when the typical corner is left out, or when no chosen bench has a row with samples
- no ``signoff`` on the PATH, no matplotlib, or no git working tree

A call of ``signoff sim`` that fails, a run folder or log that is missing, a
sample count other than the one asked for, and a figure or data file that a
plot needs and cannot read all stop the command with one line on stderr and
exit status 1. The table and plots are then not written. A row that
``signoff sim`` reports as missed does not stop the command. Everything is
written, the missed rows are printed and kept in run.toml, and the exit
status is 1.
