.. ============================================================================
.. crossings.rst  cs1 at the crossing corners
.. ============================================================================

cs1 at the crossing corners
===========================

1. Design and corners
---------------------

cs1 is the first-order complex section of bidpoly, built from its sizes
record and drawn by the section generator. Its sign-off
(signoff/cs1.toml) holds every row at the typ, slow and fast corners of
signoff/cs1.limits.toml. Before those corners count as closed, the benches
of cs1 are run at corners that cross the ranges of the three. They pair a
slow process with cold, a fast process with heat at low supply, and
passives of one extreme with transistors of the other. The configuration is
signoff/cs1_crossings.toml. It holds the same benches and copies of the
simulated rows, and it does not include the locked limits.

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

The runs below simulated the netlist extracted from the layout that the
section generator draws, at commit 4e3a425, with
``signoff run signoff/cs1_crossings.toml --only spec`` on 2026-12-23.
signoff extracted the layout with Magic and matched it to the schematic
before the benches ran, with capacitance only. Every run is the nominal
circuit with seed 1. The DRC, LVS and fault checks of the sign-off were not
run in this set, no mismatch sample was drawn, and none of these runs was
made in CI. The copy of irr_closed_form_mc carries no samples, so it judges
the nominal figure against its own bound of 1.0 dB. The balance bench reads
capacitances only and is not part of this set.

The common-mode loops of the three section variant cells were run at the
same corners with ``signoff run signoff/sections_crossings.toml --only
pex,spec`` at the same commit, after ``make sections-check`` had drawn
them. That configuration holds the corners of cs1_crossings.toml and the
benches and rows of signoff/sections.toml.

Earlier sets in this document, on the hand-drawn cs1 at commit 5d083c5 and
on the generated cs1 before its loop was compensated at commit 853aafa, are
superseded, because the circuit and the layout have changed since.

3. Results
----------

The tables give the value nearest each row's bound at every corner, first
for cs1 and then for the loops of the variant cells.

.. include:: crossings_results.rst

.. include:: sections_crossings_results.rst

Every row was met at every crossing corner. The smallest margins of cs1 are
the common-mode overshoot at fast_hot_low (0.197 against at most 0.2), where
the loop has 50.9 degrees of phase margin, and tail_margin at the same
corner (107 mV against at least 100 mV), where a fast process at 85 C and
3.0 V leaves the Kb tails the least Vds. The stretch row z_cm_shift, which
gates nothing, spans 70 to 98 mV, because the Z target follows the Ka
pair's Vbe over the IBA range.

4. lf4 on its schematic
-----------------------

The sized lf4 was run on its schematic at the same nine corners with
``signoff run signoff/lf4_crossings.toml`` at commit 19e6835, outside CI,
on the block re-sized with its loop margins held on the drawn wiring
(doc/sizing.rst). That configuration holds the corners of
cs1_crossings.toml, the benches of signoff/lf4.toml and copies of the
locked rows that the schematic can show and of lf4's own rows. Every run is
the nominal circuit. No mismatch sample was drawn, and the layout rows are
not part of it. The rows that wait for the layout read as failed in its
verdict, because this configuration lists none of them as pending.

.. include:: lf4_crossings_results.rst

Every row that the schematic can show was met at every crossing corner.
cm_overshoot_low at fast_hot_low, which the block sized at C0 = 0.8 pF
missed with 0.2048 against at most 0.2 (commit eb047de), reads 0.092. The
tightest are the Z common-mode error (45.2 mV at ss_passives_bcs and
45.1 mV at slow_hot_high against 50 mV) and tail_margin (116.6 mV at
fast_hot_low against 100 mV).

