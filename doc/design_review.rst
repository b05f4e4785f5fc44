Design review
=============

The plan was reviewed before any circuit work, again after the first cut
had been measured at the four corners, again after the extracted core and
once more after the CPU cuts of the sign-off. The tables keep each fault that
held, with the case that shows it, its severity, what was done and what
covers it. Figures named in the last column are recorded in
``doc/runs.rst``.

Review of the plan
------------------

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

Review of the first cut
-----------------------

The first cut was measured at the four corners and at two crossings, and
its revision of the plan was read again against the measured design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - ss_hot: about 125 fF of the load node is cascode collector and buffer
       input against 5 fF of C2, so the 77 GHz peak moves from 78.1 GHz (tt)
       to 72.7 GHz and S21 over 77 to 81 GHz falls from 19.9 to 10.4 dB. The
       load design checked only 0.9 and 1.1 times the capacitance at tt.
     - serious
     - The load node is probed at every corner on the extracted core (bench
       load_probe), and ``tools/load_design.py`` solves L1, L2, C1 and C2
       together so that both bands sit between the corner extremes.
     - load_probe at every corner; sp24 and sp77 on the extracted core (rows
       s21_24g, s21_77g); ``test_load_design.py``
   * - 11
     - ss_hot, 77 to 81 GHz: NF 7.8 to 8.16 dB, within 0.06 dB of the whole
       amplifier's NFmin, while one npn13G2 unit has an NFmin of 3.4 to
       3.5 dB. Matching and centring alone cannot reach 7 dB.
     - serious
     - Noise work starts from a per-device breakdown at 77 and 81 GHz
       (``tools/noise_breakdown.py`` on noise77's integrated noise), and the
       layout script takes the unit counts as parameters. The row stays
       pending after three recorded attempts.
     - noise77 at every corner (row nf_77g, pending; nfmin_max_db printed
       beside it); breakdown at ss_hot recorded
   * - 12
     - tt: S22 is -3.1 dB at 24 GHz and -3.4 dB at 79 GHz. A resistive 50 ohm
       collector load would match but costs 7.5 to 9.6 dB of S21 at 77 to
       81 GHz.
     - serious
     - Collector kept at high impedance, matched by the DC block as the
       series capacitor (70 fF) with a 295 pH series coil, and a 2 kohm
       shunt behind 200 fF at the collector as the small real part. It costs
       0.4 to 1.4 dB of S21 at 77 to 81 GHz.
     - sp24 and sp77 (own rows s22_24g, s22_77g); large bench at ff_hot (row
       vce_peak)
   * - 13
     - A buffer coupling capacitor of 100 fF loses 2.6 dB of gain for 0.2 dB
       less spread, and raises NF at 77 GHz to 8.7 to 9.3 dB.
     - serious
     - Coupling capacitor kept at 600 fF, corner margin from centring alone.
     - sp24 and noise77 at ss_hot
   * - 14
     - A DC break of the PTAT loop (a large series inductor) leaves MN1 off in
       the transient operating point and the start-up leg on, so the loop has
       no figure. Two loops close through MN1, so a break elsewhere gives a
       meaningless margin.
     - serious
     - Double injection at MN1's gate branch, nothing broken at DC (bench
       bias_loop).
     - bias_loop at every corner (row ptat_loop)
   * - 15
     - band_sel at vcc/2: each gate of the decode thresholds band_sel on its
       own, so at ff, 125 C and 1.35 V neither path turns on (gain -29.7 dB).
     - serious
     - One CMOS Schmitt trigger each for band_sel and pd, whose output and
       one inverter behind it alone feed the gates.
     - own row decode_midrail (idle bench) at every corner, and the planted
       decode fault of a NOR24 gate taken from the band_sel pin
   * - 16
     - A single row of 16 cascode units puts 17 to 35 fF of wiring on the load
       node, three times C2.
     - moderate
     - Cascode units folded into two rows around one collector strap, and
       the core drawn and extracted before the load is solved.
     - row core_load_cap of ``signoff/dasl_core.toml``; rows s21_77g and
       s21_24g on the extracted core
   * - 17
     - Magic extracts no inductance, so 5 pH of emitter strap on 30 pH of Le77
       would move the input's real part from 49 to 57 ohm unseen.
     - moderate
     - Emitter tap at the centre of the input units, with the strap's
       estimated inductance added to Le77 and Le24 in ``spice/dasl.spice``.
     - rows s11_77g and nf_77g with the strap estimate
   * - 18
     - Dummies at the row ends are in the layout and not in the schematic, and
       LVS drops only dummies that are shorted.
     - moderate
     - Every dummy has collector, base, emitter and substrate on one net.
     - lvs of ``signoff/dasl_core.toml``
   * - 19
     - The second pass was said to converge by Newton from the nodeset. In the
       logs only ss_cold does, tt needs gmin stepping and ss_hot and ff_hot
       source stepping, which could settle in another state.
     - moderate
     - The second pass refuses an operating point whose supply current
       differs from the transient's by more than 1 percent, and the decks say
       what converges.
     - every AC, noise and yield bench, and bias_loop

The first cut's own reading found one more fault.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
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

Review of the extracted core
----------------------------

The second cut was measured in a clean-clone CI run, its Touchstone files
were read by an independent RF library and its model by a second Verilog
simulator, and abuse cases were run on it. The revision that followed was
reviewed again with the recorded runs in hand. Findings 23 to 27 belong to
the noise work over 77 to 81 GHz, whose budget and three attempts are in
``doc/runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - On a fresh machine ``bash .ci/run`` stops at the first test, because
       tests/test_plot_datasheet.py imports matplotlib, which was never
       installed. The earlier green runs had it installed by hand.
     - serious
     - ``requirements.txt`` lists every Python package that a test or tool
       imports (pytest, numpy, matplotlib, pillow), and .ci/run installs it.
     - ``bash .ci/run`` on a clean clone with an empty HOME, on a machine
       without matplotlib or pytest (``doc/runs.rst``, CI run after the CPU
       cuts)
   * - 22
     - The stability sweep of sp24 and sp77 ran by decade from 1 to 110 GHz
       and ended at 105.9 GHz, so K and delta went unjudged from 105.9 to
       110 GHz.
     - moderate
     - The band sweep of the 77 GHz band runs on to 110 GHz in 250 MHz steps,
       and tools/twoport.py refuses a stability sweep that does not reach
       both 1 and 110 GHz.
     - rows k_24mode, k_77mode, delta_24mode, delta_77mode;
       tests/test_twoport.py with a decade sweep that ends at 105.9 GHz
   * - 23
     - ss_hot, 77 GHz mode: the load node carries 161 fF (85 fF of the 26
       common-base collectors, 15 fF of their wiring, 54 fF of the buffer's
       input), the first stage gives about unit voltage gain, the buffer makes
       36 to 46 percent of the added noise and NF is 9.41 dB.
     - serious
     - cascode77 with as many common-base units as input units, stacked
       cascode pairs in the layout, the buffer drawn as a fourth cell, the
       load centred on the load probe of the extracted core and buffer. The
       load node at ss_hot fell to 141 fF and NF to 8.72 dB; 7 dB at ss_hot
       stays out of reach (the budget's verdict) and the row stays pending.
     - noise77 at every corner (row nf_77g, 5.85 dB at tt, 6.32 dB at
       ff_hot), its breakdown at ss_hot and ff_hot with each attempt and the
       load probe at every corner (``doc/runs.rst``, noise budget)
   * - 24
     - ss_cold, -10 dBm at 24.1 GHz: equal common-base units in cascode24 would
       leave the input device 0.25 to 0.27 V against 0.3 V.
     - serious
     - cascode24 keeps its 2:1 ratio (4 input and 8 common-base units now);
       only cascode77 went to 1:1.
     - large bench at ss_cold with each attempt (row vce_input_min, 0.339 V
       in the 24 GHz case, 0.359 V in the 77 GHz case)
   * - 25
     - With the load resistance 1.46 times today's, F-1 at 77 GHz and ss_hot
       stays near 3.8 even with a noiseless cascode, since the buffer's noise
       is mostly its base resistance.
     - serious
     - The noise work started from a written budget of F-1 by group, with a
       prediction before each attempt. Its verdict: the load node's own loss
       (13.4 mS at ss_hot, mostly the buffer's input) keeps the load below
       74 ohm, so even with lossless coils and no shunts NF at ss_hot would
       stay near 7.3 dB.
     - the budget and each attempt's noise77 figures at tt, ss_hot and
       ff_hot (``doc/runs.rst``); the two predictions that missed by more
       than 0.3 dB in ``doc/design_failures.rst``
   * - 26
     - A coil between the common-emitter collector and the common-base emitter
       presents -j37 ohm to the common-base emitter at 79 GHz, raises the
       cascode's noise share about 2.4 times and resonates near 147 GHz.
     - moderate
     - No middle-node coil.
     - none needed
   * - 27
     - Fewer buffer units save little input capacitance, because about 36 fF
       of it is diffusion capacitance that follows the current, and they raise
       the base resistance that makes most of the buffer's noise.
     - moderate
     - The buffer keeps five units: eight at the same current raised the
       load node at ss_hot to 167 fF and the predicted S21 there to 6.3 dB,
       and three raised NF by 0.8 dB.
     - noise77 breakdown at ss_hot, load probe and load design
       (``doc/runs.rst``, ``doc/design_failures.rst``)
   * - 28
     - CI took 32.5 minutes and 194 CPU minutes on 8 cores, which is more than
       100 minutes on a 2-core machine against the 120 minutes that CI allows.
       The yield (47 CPU minutes) and model (40) benches took most.
     - moderate
     - First passes at a 2 ns step limit instead of 1 ns, each AC
       and noise run checked on its own operating point (keepopinfo) with no
       separate op, source stepping after Newton instead of two failing gmin
       steppings, shorter function tones and compression levels, the
       mid-rail decode on a 6.5 us bench of its own, the noise breakdown in
       ``make noise-record`` only. Every bench prints its CPU seconds, and
       .ci/run prints its own. That left 126.7 CPU minutes. The bias switch
       was then drawn in 40 um mirror fingers instead of 5 um ones, which
       took the whole IP from 5442 to 2362 equations, and the run fell to
       37.4 CPU minutes (50.7 in an earlier run of the same netlist,
       ``doc/runs.rst``).
     - ``bash .ci/run`` with its CPU time printed, the CPU table of each bench
       and fault in ``doc/runs.rst``

Review of the CPU cuts and the stability sweep
----------------------------------------------

The landed CPU cuts were measured in a clean-clone CI run on a fresh
machine, their Touchstone files were read again by an independent RF
library, the sp77 decks were run again as AC analyses to split the 79 GHz
gain by stage, and the README's first command was run from a clean clone as
a new user runs it. Findings 36 and 39 belong to the noise work over 77 to
81 GHz (``doc/runs.rst``, noise budget). The review of the mixer plan is
kept with the mixer.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - ``make touchstone`` stopped at sp77 at ss_hot: the wide sweep and the
       77 to 110 GHz sweep both hold 100 GHz, each from its own solution of
       the operating point, and S32 differed there by 1.8e-6 against an
       absolute tolerance of 1e-6.
     - moderate
     - Two sweeps that meet at one frequency must agree within 1e-4 relative
       to the value, the reltol of the sign-off, and the band sweep's point
       is kept, as the two-port check keeps it. The file's header says so.
       Each file is read back, and its two-port figures must be those that
       the bench printed.
     - tests/test_touchstone.py (1e-5 relative kept, 1e-2 refused, a file
       whose figures are not the bench's refused); ``make touchstone`` at
       the four corners from a clean clone (``doc/runs.rst``)
   * - 36
     - At 79 GHz ss_hot has 8.4 dB less voltage gain than tt: 2.2 dB in the
       input match, 2.2 dB in the first stage and 4.0 dB in the buffer. The
       buffer's own loss is not in the noise plan.
     - serious
     - The noise budget gives the buffer's terms at ss_hot and ff_hot beside
       the first stage's gain and the gain by stage, and sized the buffer
       from them. The drawn buffer costs more than its schematic showed,
       which the match, its stacked pairs and the re-centred load recover.
     - noise77 breakdown at ss_hot and ff_hot with each attempt, the gain by
       stage and the load probe (``doc/runs.rst``)
   * - 37
     - In the 77 GHz mode the rfin77 path's gain peaks at 24 to 27 GHz (21.5
       dB at tt, 23.5 dB at ff_hot), above its in-band gain, because the
       shared load keeps both poles. Nothing stated it, and the mixer behind
       the port sees it.
     - moderate
     - The datasheet states each mode's gain at the other band and the peak
       of the 77 GHz mode over 20 to 30 GHz, from the two-port check of sp24
       and sp77 at every corner. The 24 GHz band sweep of both benches spans
       20 to 30 GHz in 25 MHz steps for it.
     - benches sp24 and sp77 (figures out_gain_24g_db, out_peak_20_30g_db,
       out_gain_77g_db); tests/test_twoport.py; the datasheet's table of
       out-of-band gain
   * - 38
     - ``make -j4 results`` failed on a clean clone: its rule depended on the
       netlists but not on the drawn core, so every bench stopped for want
       of build/gds/cascode24.gds. Run after ``make layout``, its table called
       every figure "schematic", although the core was extracted.
     - serious
     - The results rule depends on the drawn core, ``make results`` runs every
       bench that has rows (bias_loop and model too), and the table reads
       each run's cells.spice and names the cells simulated from their
       extracted layout and those from their schematic.
     - tests/test_makefile.py (``make -n`` in a copy of the tree that has
       built nothing), tests/test_results_table.py; each README command
       once from a clean clone with an empty HOME (``doc/runs.rst``)
   * - 39
     - The middle node is a weak lever at ss_hot: -20 fF on cascode77's
       middle node lowers NF at 77 GHz from 9.41 to 9.15 dB, and a shunt coil
       resonating it by at most 0.31 dB.
     - serious
     - The budget ordered the work by what each change buys. The stacked
       pairs took cascode77's middle node from 19.0 to 13.3 fF and moved NF
       by 0.03 dB, as predicted.
     - noise77 at tt, ss_hot and ff_hot with each attempt and its prediction
       (``doc/runs.rst``)

Review of the mixer plan
------------------------

The plan's section on the quasi-subharmonic mixer got the same review
before the mixer was built. The reviewer worked the cases by hand with DC
and AC runs of one sg13_lv_nmos, and ran no mixer transient, so the
conversion and compression figures of the findings were estimates. The
last column names the runs of the first cut that now cover each one, all
at tt unless it says otherwise (``doc/runs.rst``, "The mixer's first cut").

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - A fixed gate bias lets the conduction window follow the threshold
       (0.51 V tt, 0.59 V ss_cold, 0.40 V ff_hot); with 0.45 V of gate
       swing the window is 0.55, 0.30 and 0.93 of the RF period.
     - serious
     - The gates are biased from a replica switch, one switch finger as a
       diode fed from the PTAT line, so their bias follows the threshold
       (0.592 V tt, 0.646 V ss_cold, 0.528 V ff_hot at the first current).
     - tandem switch block benches at tt, ss_cold and ff_hot; row
       mixer_gain_77g at tt, its corners pending
   * - 30
     - Gates with only coupling capacitors take 0.85 V of the LO's swing
       and need a bias near 0.84 V, so they peak near 1.7 V against the
       thin oxide's 1.2 V.
     - serious
     - Each LO phase is terminated at the gates in 50 ohm of rppd. With the
       largest input the LNA's own output adds to the gate-source voltage
       as well, so the replica runs at 90 uA and the LO coupling is 0.4 pF,
       which lowers the gate swing at 6 GHz only.
     - rows thin_oxide_peak and thin_oxide_peak_24g (benches oxide and
       oxide24 at ff_hot, the chain with -10 dBm at its input); at tt the
       same benches exceed 1.2 V, which is pending
   * - 31
     - The phase exchange cancels only the odd LO harmonics; the second one
       puts about -36 dBm at 39.5 GHz on the LNA output, and an imbalanced LO
       leaves about -40.5 dBm at f_LO.
     - serious
     - A series trap at 39.5 GHz at the switches' side of the input network,
       where the 2 f_LO current is made.
     - rows lo_leak and lo_leak_24g; the imbalanced LO (1 dB, 5 degrees)
       in ``make mixer-records``; the planted fault
       switch_pairs_same_phase
   * - 32
     - The LNA's output P1dB is about -5 dBm, so a mixer whose input P1dB is
       -10 dBm compresses before the LNA.
     - serious
     - The row is on the chain: its input P1dB against the LNA's own in the
       same run. The first cut misses it (pending).
     - row chain_p1db_margin (bench chain77); the compression sweep in
       ``make mixer-records``
   * - 33
     - The sampled input moves from 109 ohm to 4.4 kohm over an LO cycle,
       so .sp sees one state; a single-band match reflects 0.87 at 24.1
       GHz; 9.37 dB of LNA and a 0 dB mixer miss a 10 dB chain.
     - serious
     - The input network is solved, like the shared load, on the sampled
       impedance that the transient gives in each band (76.3 ohm with
       26.8 fF at 79 GHz, 231 ohm with 55.8 fF at 24.1 GHz). The match is
       read from the port's voltage and current at f_RF in the transient
       with the LO running, and the IF amplifier gives the mixer gain.
     - rows mixer_match_77g, mixer_match_24g, mixer_gain_77g,
       mixer_gain_24g, chain_gain_77g, chain_gain_24g
   * - 34
     - Four corners of gain, six compression levels and a leakage run cost
       about 80 CPU minutes; .noise at the LO's DC bias sees the wrong
       hold-node impedance and leaves out the folding.
     - moderate
     - Two runs with opposite RF phase, subtracted; leakage and match from
       the same runs; few, short levels for compression in CI and the sweep
       outside it; the noise figure estimated from the switches'
       conductance over the LO period, with the folding counted
       (``tools/mixer_noise.py``).
     - the CPU table of the CI run; the noise estimate in ``make
       mixer-records``

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The model's defaults were an earlier cut's: 3.46 dB of gain at
       24 GHz and 0.77 dB of noise figure off, unseen since the benches
       pass overrides.
     - minor
     - Defaults set to the tt fit.
     - rows model_defaults_gain, model_defaults_level,
       model_defaults_settling
   * - 41
     - Documents left out the largest input, fast cold breakdown, the
       supply bond wire and pd's leakage at -40 C with fast devices.
     - minor
     - Conditions stated in the datasheet and README.
     - none; documents only
   * - 42
     - The nmos rows 40 um tall had parts over 20 um from a substrate
       tie (LU.b), unseen since the kit's deck flags only whole shapes.
     - major
     - A tie strip along the nmos rows.
     - ``make latchup-ties`` in ``make test``
