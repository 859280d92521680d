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
count as closed, the shortest benches of cs1 were run once at corners that
cross the ranges of the three. They pair a slow process with cold, a fast
process with heat at low supply, and passives of one extreme with transistors
of the other. The configuration is signoff/cs1_crossings.toml. It holds the
same benches and copies of the same rows, and it does not include the locked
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

Every run simulated the schematic netlist views/cs1/cs1.spice at commit
0ff7093, with --schematic. The layout of cs1 at that commit was not used, and
no extracted netlist was simulated. The runs were made on 2026-12-23
from the repository root with PDK=ihp-sg13g2, one bench at a time, in the
order of the table below. The option -j 2 holds each command to two cores.
Every run is the nominal circuit with seed 1, and its deck and log are kept
under build/signoff/cs1_crossings.sim.BENCH/spec.

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Wall time (s)
   * - ac50
     - ``signoff sim signoff/cs1_crossings.toml ac50 --schematic --samples 0 -j 2``
     - 100
   * - range
     - ``signoff sim signoff/cs1_crossings.toml range --schematic --samples 0 -j 2``
     - 14
   * - bwrange
     - ``signoff sim signoff/cs1_crossings.toml bwrange --schematic --samples 0 -j 2``
     - 67
   * - op
     - ``signoff sim signoff/cs1_crossings.toml op --schematic --samples 0 -j 2``
     - 8
   * - tran
     - ``signoff sim signoff/cs1_crossings.toml tran --schematic --samples 0 -j 2``
     - 70

The following were not run. No extracted netlist was simulated, and no DRC,
LVS or fault was run. The area rows (area and area_stretch) are judged on the
layout and were not part of these runs. No mismatch sample was drawn. The copy of irr_closed_form_mc
carries no samples, so it judges the nominal figure of irr_closed_form against
its own bound of 1.0 dB. The slow and fast corners of the locked limits were
not part of this set. Earlier runs of the same benches on the same day are
superseded and not reported. None of these runs was made in CI.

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
     -
   * - fc_tune_high
     - range.fc_high_mhz
     - at least 70
     - MHz
     -
   * - bw_tune_low
     - bwrange.bw_low_mhz
     - at most 16
     - MHz
     -
   * - bw_tune_high
     - bwrange.bw_high_mhz
     - at least 36
     - MHz
     -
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
it, in the unit of its row, and whether its row was met.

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
     - 49.961 met
     - 0.017112 met
     - no value
     - 0.22977 met
     - 49.92 met
     - 0.017361 met
   * - slow_cold
     - 49.927 met
     - 0.016958 met
     - no value
     - 0.21592 met
     - 49.892 met
     - 0.017025 met
   * - fast_hot_low
     - 49.931 met
     - 0.017665 met
     - no value
     - 0.2331 met
     - 49.879 met
     - 0.017713 met
   * - slow_hot_high
     - 50.072 met
     - 0.013653 met
     - 245.71
     - 0.29307 met
     - 50.038 met
     - 0.01484 met
   * - fast_cold_low
     - 49.897 met
     - 0.017406 met
     - no value
     - 0.17925 met
     - 50.14 met
     - 0.01535 met
   * - tt_passives_wcs
     - 49.879 met
     - 0.016984 met
     - 265.89
     - 0.25521 met
     - 50.1 met
     - 0.013467 met
   * - tt_passives_bcs
     - 49.967 met
     - 0.017417 met
     - no value
     - 0.20825 met
     - 49.919 met
     - 0.01767 met
   * - ss_passives_bcs
     - 50.001 met
     - 0.017009 met
     - no value
     - 0.2344 met
     - 49.957 met
     - 0.017528 met
   * - ff_passives_wcs
     - 49.915 met
     - 0.016949 met
     - no value
     - 0.21495 met
     - 49.874 met
     - 0.016937 met

The search closed at every corner and setting. IBB settled between 15.1 and
34.2 uA, inside its bisection range of 3 to 150 uA, and both -3 dB edges were
found in every run (edges_found = 1). The idd50 row sets VDD to 3.3 V, so its
column gives the current at 3.3 V at each corner. At the corner's own supply
the largest current printed was 0.29409 mA (slow_hot_high, 3.6 V).

leak_db is infinite for a matched section, and signoff printed no value for it
at seven corners and marked irr_leak as not measured. The finite values at
slow_hot_high (245.71 dB) and tt_passives_wcs (265.89 dB) are numerical
residue. The row is a stretch row without a bound and gates nothing.

3.2 Centre-frequency range (range)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The range testbench measures fc at IBB = 5 uA and 80 uA with IBA at 10 uA. The
results of the range command are given in the table below, in MHz. The least
margins are fc_tune_high at slow_hot_high (80.792 MHz against 70 MHz) and
fc_tune_low at fast_cold_low (19.424 MHz against 30 MHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - fc_tune_low
     - fc_tune_high
   * - typ
     - 13.588 met
     - 102.46 met
   * - slow_cold
     - 15.602 met
     - 98.051 met
   * - fast_hot_low
     - 12.756 met
     - 109.42 met
   * - slow_hot_high
     - 10.299 met
     - 80.792 met
   * - fast_cold_low
     - 19.424 met
     - 135.74 met
   * - tt_passives_wcs
     - 12.3 met
     - 88.823 met
   * - tt_passives_bcs
     - 15.156 met
     - 119.63 met
   * - ss_passives_bcs
     - 12.655 met
     - 107.82 met
   * - ff_passives_wcs
     - 15.704 met
     - 99.597 met

3.3 Bandwidth range (bwrange)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bwrange testbench sets IBA to 3 uA and 40 uA, retunes fc to 50 MHz by IBB
at each end, and measures the -3 dB bandwidth. The retuned fc lay between
49.875 and 50.14 MHz in every run. The results of the bwrange command are
given in the table below, in MHz. The least margins are bw_tune_high at
slow_hot_high (39.134 MHz against 36 MHz) and bw_tune_low at fast_cold_low
(11.482 MHz against 16 MHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - bw_tune_low
     - bw_tune_high
   * - typ
     - 8.1889 met
     - 49.06 met
   * - slow_cold
     - 9.3301 met
     - 46.751 met
   * - fast_hot_low
     - 7.6928 met
     - 52.587 met
   * - slow_hot_high
     - 6.4944 met
     - 39.134 met
   * - fast_cold_low
     - 11.482 met
     - 64.517 met
   * - tt_passives_wcs
     - 7.4582 met
     - 42.369 met
   * - tt_passives_bcs
     - 9.1101 met
     - 57.551 met
   * - ss_passives_bcs
     - 7.869 met
     - 52.618 met
   * - ff_passives_wcs
     - 9.3013 met
     - 46.896 met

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
     - 0.77957 met
   * - slow_cold
     - 0.83946 met
   * - fast_hot_low
     - 0.86571 met
   * - slow_hot_high
     - 0.75683 met
   * - fast_cold_low
     - 0.82795 met
   * - tt_passives_wcs
     - 0.77856 met
   * - tt_passives_bcs
     - 0.78058 met
   * - ss_passives_bcs
     - 0.78522 met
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
that the section settled at every corner but give no measure of margin.

4. Simulator messages
---------------------

Runs at seven of the nine corners logged singular-matrix warnings at node
iref and inside the reference resistor XRREFB while finding the first
operating point, and dynamic gmin stepping then converged. None were logged at
fast_hot_low, and one run logged them at slow_hot_high. Runs at
slow_hot_high, ss_passives_bcs and fast_cold_low also logged OSDI warnings
that rppd terminal voltages exceeded the model's vmax. In the ac50 log at
slow_hot_high they appear before gmin stepping, while each operating point is
being found. signoff voided none of the runs.
