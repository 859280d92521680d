.. ============================================================================
.. crossings.rst  cs1 at the crossing corners
.. ============================================================================

cs1 at the crossing corners
===========================

1. Design and corners
---------------------

cs1 is the first-order complex section of bidpoly. It holds two cdta paths
built from npn13G2 pairs with split sg13_hv_nmos tails, sg13_hv_pmos loads and
a common-mode loop. Its sign-off (signoff/cs1.toml) holds every row at the
typ, slow and fast corners of signoff/cs1.limits.toml. Before those corners
count as closed, the shortest benches of cs1 are run at corners that cross
the ranges of the three. They pair a slow process with cold, a fast process
with heat at low supply, and passives of one extreme with transistors of the
other. The configuration is signoff/cs1_crossings.toml. It holds the same
benches and copies of the same rows, and it does not include the locked
limits.

The corners below were run. The model sections are those that signoff wrote
into each run's deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - res
     - cap
     - hbt
   * - typ
     - tt
     - 3.3
     - 27
     - typ
     - typ
     - typ
   * - slow_cold
     - ss
     - 3.0
     - -40
     - wcs
     - wcs
     - wcs
   * - fast_hot_low
     - ff
     - 3.0
     - 85
     - bcs
     - bcs
     - bcs
   * - slow_hot_high
     - ss
     - 3.6
     - 85
     - wcs
     - wcs
     - wcs
   * - fast_cold_low
     - ff
     - 3.0
     - -40
     - bcs
     - bcs
     - bcs
   * - tt_passives_wcs
     - tt
     - 3.3
     - 27
     - wcs
     - wcs
     - typ
   * - tt_passives_bcs
     - tt
     - 3.3
     - 27
     - bcs
     - bcs
     - typ
   * - ss_passives_bcs
     - ss
     - 3.0
     - 85
     - bcs
     - bcs
     - wcs
   * - ff_passives_wcs
     - ff
     - 3.6
     - -40
     - wcs
     - wcs
     - bcs

The typ corner is not a crossing. signoff accepts a set of corners only when it
holds a plain typical one, so typ is kept in the configuration as the reference
and was run with the others. tt_passives_wcs sets hbt to typ, and
tt_passives_bcs leaves hbt unset. Both decks took the kit's hbt_typ section.
The diode section follows the MOS process in every deck.

2. Runs
-------

Every run simulated the netlist extracted from the layout build/gds/cs1.gds
at commit 5d083c5. The layout and the views were built first with
``make views layout``, which left the GDS in place because it was newer than
its sources. A fresh build of the layout at the same commit compared equal to
it in a KLayout layout diff. Each command below extracted the layout again
with Magic, and netgen reported that the extracted circuit and the schematic
match uniquely. The five extracted netlists are identical. They carry the
wiring capacitance (430 capacitors) and no wiring resistance.

The runs were made on 2026-12-23 from the repository root with
PDK=ihp-sg13g2, one bench at a time, in the order of the table below. The
option -j 2 holds each command to two cores. Every run is the nominal circuit
with seed 1, and its deck and log are kept under
build/signoff/cs1_crossings.sim.BENCH/spec. Every command ended with its own
note that it is not a sign-off.

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Wall time (s)
   * - ac50
     - ``signoff sim signoff/cs1_crossings.toml ac50 --samples 0 -j 2``
     - 186
   * - range
     - ``signoff sim signoff/cs1_crossings.toml range --samples 0 -j 2``
     - 22
   * - bwrange
     - ``signoff sim signoff/cs1_crossings.toml bwrange --samples 0 -j 2``
     - 110
   * - op
     - ``signoff sim signoff/cs1_crossings.toml op --samples 0 -j 2``
     - 18
   * - tran
     - ``signoff sim signoff/cs1_crossings.toml tran --samples 0 -j 2``
     - 116

The following were not run. The DRC, LVS and fault checks of the sign-off were
not run, and the schematic was not simulated in this set. The netgen
comparison above is the one that signoff makes as part of the extraction. The
area rows (area and area_stretch) are judged on the layout and were not part
of these runs. No mismatch sample was drawn. The copy of irr_closed_form_mc
carries no samples, so it judges the nominal figure of irr_closed_form against
its own bound of 1.0 dB. The slow and fast corners of the locked limits were
not part of this set. None of these runs was made in CI.

A first set of the same commands with --schematic simulated the schematic
netlist at commit 0ff7093. That was before the top of the IBA range went from
40 to 50 uA and the common-mode tail and VBP master became four times wider.
Those runs found no miss. They are superseded by the runs reported here.

The rows judged by these benches are listed below with their bounds, which are
those of signoff/cs1.limits.toml and signoff/cs1.toml.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Unit
     - Setting
   * - fc50_centre
     - ac50.fc_mhz
     - 49.5 to 50.5
     - MHz
     -
   * - irr_closed_form
     - ac50.irr_form_error_db
     - at most 0.5
     - dB
     -
   * - irr_closed_form_mc
     - ac50.irr_form_error_db
     - at most 1.0
     - dB
     - no samples in this set
   * - irr_leak
     - ac50.leak_db
     - none (stretch)
     - dB
     -
   * - idd50
     - ac50.idd_ma
     - at most 1.5
     - mA
     - VDD = 3.3 V
   * - fc50_centre_dc
     - ac50.fc_mhz
     - 49.5 to 50.5
     - MHz
     - 10 uA DC drawn from every input
   * - irr_closed_form_dc
     - ac50.irr_form_error_db
     - at most 0.5
     - dB
     - 10 uA DC drawn from every input
   * - fc_tune_low
     - range.fc_low_mhz
     - at most 30
     - MHz
     - IBB = 5 uA
   * - fc_tune_high
     - range.fc_high_mhz
     - at least 70
     - MHz
     - IBB = 80 uA
   * - bw_tune_low
     - bwrange.bw_low_mhz
     - at most 16
     - MHz
     - IBA = 3 uA
   * - bw_tune_high
     - bwrange.bw_high_mhz
     - at least 36
     - MHz
     - IBA = 50 uA
   * - hbt_vce
     - op.vce_max_v
     - at most 1.5
     - V
     -
   * - start_settled_low, start_settled_high
     - tran.start_drift_low_mv, tran.start_drift_high_mv
     - at most 1
     - mV
     -
   * - cm_decay_low, cm_decay_high
     - tran.cm_decay_low, tran.cm_decay_high
     - at most 0.1
     -
     -
   * - dm_decay_low, dm_decay_high
     - tran.dm_decay_low, tran.dm_decay_high
     - at most 0.1
     -
     -

3. Results
----------

Every bounded row that these benches judge was met at every corner, so
nothing is listed as missed. Each table gives the figure as signoff printed
it, in the unit of its row, and whether its row was met. Of the tuning rows,
fc_tune_high at slow_hot_high lies closest to its bound, at 73.639 MHz against
70 MHz. The typ figures agree with the typ column of doc/cs1.rst to the
digits given there.

3.1 Tuned to 50 MHz (ac50)
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ac50 testbench bisects IBB until the passband centre is 50 MHz and then
measures the section. The results of the ac50 command are given in the table
below. The column of irr_closed_form is marked against its bound of 0.5 dB,
which is tighter than the 1.0 dB of irr_closed_form_mc on the same figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - fc50_centre
     - irr_closed_form, irr_closed_form_mc
     - irr_leak
     - idd50
     - fc50_centre_dc
     - irr_closed_form_dc
   * - typ
     - 50.04 met
     - 0.045397 met
     - 68.602
     - 0.25538 met
     - 50.004 met
     - 0.046196 met
   * - slow_cold
     - 50.025 met
     - 0.04111 met
     - 69.327
     - 0.23985 met
     - 49.995 met
     - 0.041605 met
   * - fast_hot_low
     - 49.861 met
     - 0.051094 met
     - 67.797
     - 0.25877 met
     - 50.101 met
     - 0.047873 met
   * - slow_hot_high
     - 49.89 met
     - 0.051322 met
     - 69.369
     - 0.32739 met
     - 50.102 met
     - 0.045885 met
   * - fast_cold_low
     - 50.138 met
     - 0.03888 met
     - 67.777
     - 0.19687 met
     - 50.091 met
     - 0.039899 met
   * - tt_passives_wcs
     - 49.991 met
     - 0.046502 met
     - 69.324
     - 0.28517 met
     - 49.96 met
     - 0.04701 met
   * - tt_passives_bcs
     - 49.896 met
     - 0.046573 met
     - 67.814
     - 0.2302 met
     - 50.14 met
     - 0.042915 met
   * - ss_passives_bcs
     - 49.904 met
     - 0.050812 met
     - 67.853
     - 0.26043 met
     - 49.865 met
     - 0.050751 met
   * - ff_passives_wcs
     - 50.058 met
     - 0.040489 met
     - 69.287
     - 0.23869 met
     - 50.024 met
     - 0.041232 met

The search closed at every corner and setting, including the runs at 3.3 V,
whose fc no row judges (49.857 to 50.054 MHz). IBB settled between 17.458 and
39.541 uA, inside its bisection range of 3 to 150 uA, and both -3 dB edges
were found in every run (edges_found = 1). The idd50 row sets VDD to 3.3 V,
so its column gives the current at 3.3 V at each corner. At the corner's own
supply the largest current printed was 0.32816 mA (slow_hot_high, 3.6 V), and
0.3898 mA with 10 uA drawn from every input.

leak_db is infinite for an exactly matched section. The extracted section is
not exactly matched, so leak_db was finite at every corner, from 67.777 to
69.369 dB. The row is a stretch row without a bound and gates nothing. The
own row leak_floor, added to signoff/cs1.toml and signoff/cs1_crossings.toml
after these runs, holds the same figure at 40 dB or more. These runs were not
repeated for it, and the figures above meet it at every crossing corner by
28 dB or more. The layout has not changed since (commit 9ea8924 drew a GDS
equal to this one layer by layer).

3.2 Centre-frequency range (range)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The range testbench measures fc at IBB = 5 uA and 80 uA with IBA at 10 uA. The
results of the range command are given in the table below, in MHz. The least
margins are fc_tune_high at slow_hot_high (73.639 MHz against 70 MHz) and
fc_tune_low at fast_cold_low (17.363 MHz against 30 MHz). Both -3 dB edges
were found at both ends in every run.

.. list-table::
   :header-rows: 1

   * - Corner
     - fc_tune_low
     - fc_tune_high
   * - typ
     - 12.275 met
     - 92.578 met
   * - slow_cold
     - 14.216 met
     - 89.358 met
   * - fast_hot_low
     - 11.404 met
     - 97.86 met
   * - slow_hot_high
     - 9.3851 met
     - 73.639 met
   * - fast_cold_low
     - 17.363 met
     - 121.37 met
   * - tt_passives_wcs
     - 11.207 met
     - 80.949 met
   * - tt_passives_bcs
     - 13.55 met
     - 106.98 met
   * - ss_passives_bcs
     - 11.317 met
     - 96.455 met
   * - ff_passives_wcs
     - 14.307 met
     - 90.753 met

3.3 Bandwidth range (bwrange)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bwrange testbench sets IBA to 3 uA and 50 uA, retunes fc to 50 MHz by IBB
at each end, and measures the -3 dB bandwidth. The retuned fc lay between
49.866 and 50.124 MHz, and both edges were found, in every run. The results of
the bwrange command are given in the table below, in MHz. The least margins
are bw_tune_high at slow_hot_high (39.135 MHz against 36 MHz) and bw_tune_low
at fast_cold_low (10.314 MHz against 16 MHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - bw_tune_low
     - bw_tune_high
   * - typ
     - 7.4768 met
     - 48.386 met
   * - slow_cold
     - 8.5777 met
     - 45.711 met
   * - fast_hot_low
     - 6.9587 met
     - 52.091 met
   * - slow_hot_high
     - 6.0418 met
     - 39.135 met
   * - fast_cold_low
     - 10.314 met
     - 62.43 met
   * - tt_passives_wcs
     - 6.8722 met
     - 41.969 met
   * - tt_passives_bcs
     - 8.2308 met
     - 56.456 met
   * - ss_passives_bcs
     - 7.1455 met
     - 52.13 met
   * - ff_passives_wcs
     - 8.5461 met
     - 45.85 met

3.4 Device stress (op)
~~~~~~~~~~~~~~~~~~~~~~

The op testbench takes the largest npn13G2 collector-emitter voltage over both
ends of both tuning ranges, with and without 10 uA DC drawn from the inputs.
The results of the op command are given in the table below, in volts.

.. list-table::
   :header-rows: 1

   * - Corner
     - hbt_vce
   * - typ
     - 0.76755 met
   * - slow_cold
     - 0.83946 met
   * - fast_hot_low
     - 0.84935 met
   * - slow_hot_high
     - 0.74502 met
   * - fast_cold_low
     - 0.82796 met
   * - tt_passives_wcs
     - 0.76652 met
   * - tt_passives_bcs
     - 0.76857 met
   * - ss_passives_bcs
     - 0.75265 met
   * - ff_passives_wcs
     - 0.82796 met

3.5 Settling (tran)
~~~~~~~~~~~~~~~~~~~

The tran testbench ramps the supply, then steps the common mode of every input
and the differential current of the I path, at IBB = 5 uA (low) and 80 uA
(high). The results of the tran command are given in the table below. Drift
is in mV, and the decay figures are ratios.

.. list-table::
   :header-rows: 1

   * - Corner
     - start_settled_low
     - start_settled_high
     - cm_decay_low
     - cm_decay_high
     - dm_decay_low
     - dm_decay_high
   * - typ
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - slow_cold
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - fast_hot_low
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - slow_hot_high
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - fast_cold_low
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - tt_passives_wcs
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - tt_passives_bcs
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - ss_passives_bcs
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - ff_passives_wcs
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met

Every figure is exactly 0. The Z common-mode and differential voltages were
flat to the simulator's precision in each measuring window, so the rows show
that the section settled at every corner but give no measure of margin. The
steps themselves did move the Z nodes. At typ the common-mode step pulled the
mean Z voltage from 1.6643 V to 1.5284 V at the low end of the IBB range.

4. Simulator messages
---------------------

signoff voided none of the runs, and no run logged an error or a
non-converged analysis. Three messages recur in the logs.

At typ, slow_cold, slow_hot_high, fast_cold_low and tt_passives_wcs, every run
of every bench logged singular-matrix warnings at xdut.net_n0_5_98 while
finding an operating point. That node joins the two rppd halves of the
reference resistor (XRREFA and XRREFB in the schematic). None were logged at
the other four corners. Dynamic gmin stepping was started for every operating
point of every run, with or without the warning, and it completed every time.

OSDI warnings that rppd terminal voltages exceeded the model's vmax were
logged for all fourteen rppd instances, most often for the two halves of the
reference resistor. They appear in every run at typ, slow_hot_high,
tt_passives_wcs, tt_passives_bcs, ss_passives_bcs and ff_passives_wcs.
At slow_cold they appear only in its ac50 run at 3.3 V, and at fast_cold_low
only in its ac50 run with 10 uA DC and its bwrange run. None were logged at
fast_hot_low. Every one was logged before or during gmin stepping, while an
operating point was being found, and none after it completed.

ngspice printed its self-heating message "The temperature limiting function
received NaN" in every run of ac50, range, bwrange and op, while an operating
point was being found. In tran it was printed at fast_hot_low, slow_hot_high,
ss_passives_bcs, tt_passives_bcs and ff_passives_wcs and not at the other
corners. ngspice shows this message at most once per run, so the logs do not
tell how often the limit was reached.
