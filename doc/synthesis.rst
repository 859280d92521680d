.. ============================================================================
.. synthesis.rst  Leapfrog synthesis and complex mapping
.. ============================================================================

Leapfrog synthesis and complex mapping
======================================

1. Design
---------

The first two steps of the size command turn a request (order, prototype,
fc, bandwidth, image rejection and unit capacitance C0) into the sections
of a complex leapfrog filter. They are in bidpoly/synth.py. The low-pass
prototype's element values g1 to gn come from the closed forms (Butterworth)
and the usual recurrence (Chebyshev, ripple in dB). The doubly terminated
ladder is written as n integrators in sympy, and its transfer function is
held equal to the ladder's own for n = 2 to 6 and both prototypes.

Each integrator k becomes one first-order complex section with C_k = g_k C0
from each side of each path to VSS. Every coupling transconductor has
gm = w0 C0, where w0 is half the passband width in rad/s and gm is the
G = 2 i_c / v_d of a differential pair driving two grounded capacitors. The
end sections carry the loss Ka gm and every section the cross-coupling
Kb_k gm = wc C_k, which adds -Kb gm X_Q into the I integrator and +Kb gm X_I
into the Q integrator, so the passband lies at positive frequencies. An
even-order Chebyshev ladder ends in an unequal load, whose conductance sets
the last section's Ka. For a Chebyshev prototype the bandwidth is the
ripple bandwidth.

2. Command
----------

The command below runs steps 1 and 2 and writes build/lf4/synthesis.toml,
a generated file with the prototype, the mapping of every section and the
closed forms. Steps 3 to 5 (device tables, non-ideal model and sizing) are
not built, and the file says so.

::

   python3 -m bidpoly size --order 4 --proto butterworth --fc 50MHz --bw 22MHz \
       --irr 35dB --c0 1pF --out build/lf4

A request is refused with one line on stderr, exit status 2 and nothing
written, for an unknown prototype, an order outside 2 to 8, a ripple that
is not positive or above 3 dB, a frequency, bandwidth or capacitance that
is malformed, not positive or without its unit, a bandwidth of 2 fc or
more, and a bandwidth whose prototype image rejection at the lower band
edge fc - bw / 2 is below --irr (design review R6). For the fourth-order
Butterworth at fc = 50 MHz and 35 dB that limit is 50.17 MHz.

3. Proof against ngspice
------------------------

tests/test_ideal_gm.py writes fully differential G-element fixtures of one
section and of the whole filter (tests/ideal_gm.py), with a capacitor from
each side of each path to ground and every G written as two elements of
G / 2, one per side, and runs them in ngspice with the two-run IRR method of
doc/measure.rst. The fixtures are test fixtures only. The results below
come from ``python3 -m pytest -q tests/test_ideal_gm.py`` on the working
tree of commit 3ee0683. ngspice met the closed forms and the numpy response
of bidpoly.synth within about 1e-8 dB, against a bound of 0.5 dB.

.. list-table::
   :header-rows: 1

   * - Case
     - fc (MHz)
     - bw (MHz)
     - Passband IRR, least (dB)
     - Section 1 IRR(wc) (dB)
   * - fc50
     - 50.0
     - 22.0
     - 69.63
     - 16.94
   * - wide_if
     - 57.3
     - 22.4
     - 74.21
     - 17.95
   * - low_if
     - 35.4
     - 26.1
     - 48.66
     - 12.61

With the Kb of one path of section 1 10 % high, the IRR at fc fell to
32.22 dB against 32.04 dB from the estimate 4 / d, and the least passband
IRR to 31.18 dB. The same error in section 2 left 49.06 dB at fc, because
the later sections filter the image before their own error can move it
into the band, so the estimate 4 / d holds for the input section. The
[[fault]] ka_kb_swapped of signoff/lf4.toml swaps Ka and Kb in the mapping,
and the closed-form tests must fail on it. These fixtures share the model's
assumptions, so the mapping is also to be held against the transistor-level
cs1, which is not done yet.
