Design review
=============

The plan was reviewed before any circuit work, and a second reading of the
plan and the specification followed. The table keeps each fault that held,
with the case that shows it, its severity, what was done and what covers it.
Figures named in the last column are recorded in ``doc/runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ff_hot, idle path in either mode and in power-down: the idle cascode
       carries only leakage, its emitter floats to about vcc minus 40 mV and
       the idle input device sees about 1.6 V.
     - serious
     - Keep-alive sink of 0.5 uA on each cascode's middle node, mirrored from
       ibias and not gated by pd (``ptat_bias`` MS24, MS77).
     - large bench (row vce_peak, power-down case included), idle bench
       (idle_vce_max_v), row off_path_ic
   * - 2
     - ss_cold, -10 dBm at 24.1 GHz: collector current peaks of 10 to 15 mA
       pull the cascode emitter down and leave the input device about 0.26 V.
     - serious
     - Cascode of twice the input units (10 over 5, 16 over 8), its collector
       capacitance counted in the load.
     - large bench at every corner (row vce_input_min); ss_cold run recorded
   * - 3
     - ss_hot: fT, buffer gain and a 5 percent pole shift together put S21 near
       3 to 7 dB at 81 GHz and near 7 dB at 24 GHz.
     - serious
     - Buffer biased from the PTAT cell, load sized for at most 1.5 dB fall
       with all capacitance at 0.9 and 1.1 times nominal, loaded Q about 4,
       two reference units a path.
     - sp24 and sp77 at every corner (rows s21_24g, s21_77g), yield bench
       (row gain_yield), ``test_load_design.py``; ss_hot run recorded
   * - 4
     - ss_hot, 81 GHz: (F-1) grows 2 to 2.6 times, so a 5.5 dB typical NF lands
       near 7.9 dB.
     - serious
     - Lower typical target, base feed of at least 5 kohm, hold-down switch
       capacitance counted. Not yet enough: 8.5 dB at ss_hot.
     - noise77 at every corner (row nf_77g, pending); ss_hot run recorded
   * - 5
     - A function bench that carries a 79 GHz tone through start-up, and a
       P1dB sweep that settles the bias at each level, each take far longer
       than the 30 minute aim of CI.
     - serious
     - Start-up at 1 ns steps with no RF, then 2 ns gated tones; six P1dB
       levels in CI, the full sweep as ``make p1db-sweep``.
     - wall time of ``signoff run``, recorded
   * - 6
     - A diverted idle reference and 2I/N reference units made the bias
       current 1.4 to 1.9 mA instead of the planned 0.4 mA.
     - moderate
     - Idle reference switched off at its mirror gate; budget per branch.
     - idle bench (rows power_24mode, power_77mode)
   * - 7
     - ff_hot: a common-emitter buffer under a 1.40 V DC Vce cap saturates
       near -9 dBm out.
     - moderate
     - Buffer with a collector load matched to 50 ohm. The built buffer is a
       cascode (see ``doc/design_failures.rst``), so that neither device sees
       the full supply.
     - large bench at ff_hot (row vce_peak), p1db bench (stretch row)
   * - 8
     - A start-up check that asks only for the final value passes a start-up
       leg that never releases.
     - moderate
     - settle_us counts only once the leg carries under 1 percent of the core
       current. A leg that never releases reads as an infinite settling time, so
       the row fails.
     - startup bench (row startup) and the planted fault
       ``tests/faults/startup_leg_stuck.patch``
   * - 9
     - ss_cold: a pmos diode above a core npn leaves that npn 0.44 V, and a
       series nmos switch into a 0.9 V node stays off.
     - serious
     - No pmos diode above a core npn collector; switches only with full-rail
       gate drive against a rail or on a gate line.
     - startup and function benches at ss_cold, idle bench (ptat_vcb_min_v);
       ss_cold run recorded
   * - 10
     - ff_hot, power-down with the largest input at the port: the buffer
       carries no current, so its collector resistor drops nothing and it sees
       the full 1.65 V, with its base left floating. The same holds after a
       supply ramp until the PTAT core runs.
     - serious
     - The buffer is a cascode whose middle node has its own keep-alive sink
       from ibias (``ptat_bias`` MSbuf, not gated by pd), and an nmos holds its
       base low whenever its reference is not conducting, which covers
       power-down and start-up.
     - large bench with its power-down case (row vce_peak), idle bench
       (idle_vce_max_v over all three modes)
