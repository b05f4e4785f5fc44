Recorded runs
=============

These runs answer the findings of the design review. All figures are from
the schematic (leaf cells netlisted from xschem, estimated wire loads,
lumped coils), none from a layout or the model. Unless a line says
otherwise they come from the ``signoff run signoff/dasl.toml`` of
2026-12-22 18:10 UTC on the netlists of commit "Operating point by Newton
from a transient nodeset", whose ``build/signoff/dasl/spec/values.csv`` is
the source of the results tables.

Large input at ss_cold on the first cascode schematic
-----------------------------------------------------

Review finding 2. Large bench, -10 dBm available at the active port, 40
cycles after the bias settles, cascode24 of 5 input units under 10 cascode
units and cascode77 of 8 under 16.

.. list-table::
   :header-rows: 1

   * - Case at ss_cold
     - Least Vce of the input device
     - Highest Vce of any npn13G2
   * - 24.1 GHz, 24 GHz mode
     - 0.328 V
     - 1.419 V
   * - 79 GHz, 77 GHz mode
     - 0.391 V
     - 1.425 V
   * - power-down, tones at the ports
     -
     - 0.738 V

The 0.3 V limit is met with 28 mV to spare in the 24 GHz case. Over 200
cycles instead of 40 the least Vce is 0.351 V (run of the large bench on an
earlier netlist, before the load was resized), so the 40-cycle window is
the pessimistic one.

Noise figure at ss_hot
----------------------

Review finding 4. noise77 gives 8.16 dB at ss_hot over 77 to 81 GHz
(7.8 dB at 77 GHz rising to 8.16 dB at 81 GHz) against 7 dB, and 4.82 dB at
tt. The row is unmet and pending. ``doc/design_failures.rst`` holds the
attempts.

S21 of both modes at ss_hot
---------------------------

Review finding 3. sp24 gives at least 16.98 dB over 24.00 to 24.25 GHz and
sp77 at least 10.44 dB over 77 to 81 GHz at ss_hot, against 12 dB and 8 dB.
The function bench's transient gives 17.0 dB at 24.1 GHz and 11.3 dB at
79 GHz at the same corner.

PTAT core at ss_cold
--------------------

Review finding 9. The startup bench at ss_cold (``signoff sim
signoff/dasl.toml startup --corner ss_cold``, same netlists) gives a core
current of 14.17 uA and a least collector-base voltage of 0.126 V on the
Q1 group (its collector is the sense node, its base the diode group's base
and collector, so the diode group itself has 0 V). The core settles in
1.74 us. At ss_cold the collector-base junction of Q1 is therefore reverse
biased by 0.126 V, which keeps it out of saturation, but the margin is thin.

Wall time of the whole sign-off
-------------------------------

Review finding 5. The ``signoff run`` above took 325 s of wall time on
8 cores, with the planted fault's runs taken from the tool's cache of an
earlier run. Run alone, the fault's runs of the startup bench at four
corners took 308 s. On a clean clone with an empty HOME, ``bash .ci/run`` printed a wall
time of 334 s for its ``signoff run``, which ended in SIGNOFF OPEN.
