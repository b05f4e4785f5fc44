Recorded runs
=============

These runs answer the findings of the design reviews. The LNA is
simulated with the drawn cells (cascode24, cascode77 and bias_switch, and
since the noise work output_buffer) from their extracted layout, with
capacitance only, and with every other block from its schematic (leaf cells
netlisted from xschem, estimated wire loads, lumped coils). Parts before
the noise work had the buffer from its schematic. Figures of the
SystemVerilog model say so.

Substrate tie strips on the nmos rows
-------------------------------------

LU.b of the kit's rules allows no part of the N+Activ outside NWell more
than 20 um from a substrate tie. ``python3 tools/latchup_ties.py`` on the
GDS that the layout script of commit 2626835 draws, in a scratch folder,
found 390.4 um2 of N+Activ beyond 20 um in bias_switch (two parts, (-11.70,
-246.35) to (-3.12, -209.00) and (-11.70, -206.45) to (-8.64, -183.60)) and
158.2 um2 in output_buffer ((-13.23, -228.55) to (-4.65, -194.30)), the
middles of the 40 um nmos rows, and none in the cascodes. Grown in 0.5 um
steps, the ties reach every part of bias_switch at 51.5 um and of
output_buffer at 28 um. The kit's own deck, ``run_drc.py --table=latchup
--no_density`` on the same four GDS, reported no violation.

With the tie strips of commit 802d7d7 ("Substrate tie strips along the
40 um nmos rows; LU.b checked as the rule states it") every part of the
N+Activ of both cells lies within 10 um of a tie. ``signoff run
signoff/dasl_core.toml --only drc,lvs,pex`` in the work tree passed; the
extracted wiring grew from 666.88 to 667.69 fF (bias_switch) and from
811.44 to 812.33 fF (output_buffer), about 0.4 fF more to ground on each
cell's mirror gate and sense nodes.

A clean-clone ``bash .ci/run`` of 802d7d7, with an empty HOME and nothing
else running, from 06:23 to 06:35 UTC on 2026-12-25, exited 0 in 714 s and
printed 61.4 CPU minutes: ``make latchup-ties`` met LU.b in all four cells,
282 tests and the model's testbench passed, dasl_core ended in SIGNOFF PASS
and dasl in SIGNOFF OPEN with only nf_77g and chain_p1db_margin failing,
both pending, and 4 of 4 circuit faults caught. Against the run on 7b1562c
the datasheet's tables moved in the fourth digit or less: ip1db_79g -20.03
dBm at tt (-20.04) and -19.96 at ss_cold (-19.94), chain_gain_24g 27.12 dB
(27.14), chain_p1db_margin -7.291 dB (-7.311), thin_oxide_peak_24g 1.173 V
(1.174), k_24mode 57.6 at ss_cold (57.59), k_77mode 26.35 at ff_hot
(26.34), delta_77mode 0.9735 at ff_hot (0.9736), the model's tau_band 22.60
and 16.61 ns at ss_cold and ss_hot (22.61, 16.62) and its gain errors in
their fourth digit. The tt fit of ip1db_dbm, -20.025 dBm, had left the
default of -20.04, so model_defaults_level rose from 0.0028 to 0.0146 dB.

Commit 15b3536 sets that default to -20.02, the tt column. Its clean-clone
``bash .ci/run``, with an empty HOME and nothing else running, from 06:39
to 06:49 UTC, exited 0 in 603 s and printed 48.9 CPU minutes: the same
checks passed, dasl_core SIGNOFF PASS (9 s), dasl SIGNOFF OPEN (536 s) with
the same two rows failing, 4 of 4 faults caught, model_defaults_level
0.0054 dB, and every other figure of the datasheet's tables as in the run of 802d7d7. The benches
took 2795.7 CPU s: the model bench 352.3 s, the yield 400.6 s, large
413.6 s, and the mixer's benches (mixer77, mixer24, chain77, chain24,
oxide, oxide24, if_response) 473.6 s, with 31.1 s more for the mixer's
planted fault. The datasheet's tables were written from this run, and its
S-parameter, noise and compression plots drawn again from its run folders
and the sweep below; before, they came from older runs.

Every other command of the README's table was then run once in that clone,
one after another, with an empty HOME, and each exited 0 (wall time):

- ``make -j4 results`` 361 s: the thin oxide at tt with the largest input
  1.247 V (77 GHz mode) and 1.318 V (24 GHz mode), as before;
- load-design 189 s: predicted worst S21 15.442 dB at 24 GHz and 10.174 dB
  over 77 to 81 GHz, as before;
- noise-record 21 s: at ss_hot nf 8.717 dB, NFmin 8.638 dB;
- crossings 103 s: the only miss is still power_77mode at ff_hot_lv
  (21.04 mW), a row the specification holds at tt;
- layout-png 0 s, the picture committed with the tie strips;
- p1db-sweep 429 s: input P1dB -20.22, -20.16, -15.75 and -22.22 dBm at
  tt, ss_cold, ss_hot and ff_hot (ss_cold -20.15 before);
- touchstone 40 s: each file read back with its bench's figures (s21_min_db
  17.459 at tt and 9.885 at ss_hot in the 77 GHz mode);
- model-test 31 s, every check passed;
- datasheet-plots 1 s and datasheet-tables 1 s;
- mixer-records 546 s: the chain's 2 dB sweep gives -27.42 dBm against the
  LNA's -19.97 dBm, a margin of -7.446 dB; the mixer's own figures and its
  conversion plot are unchanged.

The documents' conditions
-------------------------

Commit 4621d37 ("Datasheet and README state the conditions behind the
figures") changes the datasheet, README, design review and design failures
only. A clean-clone ``bash .ci/run`` of it, with an empty HOME and nothing
else running, from 19:39 to 19:51 UTC, exited 0 in 752 s and printed 63.6
CPU minutes: 274 tests and the model's testbench passed, dasl_core ended in
SIGNOFF PASS and dasl in SIGNOFF OPEN with only nf_77g and
chain_p1db_margin failing, both pending, and 4 of 4 circuit faults caught.
``make datasheet-tables`` in that clone wrote tables that differ from the
committed ones (those of the run on 7b1562c) only in their header line.
Every other command of the README's table was then run once in the same
clone, one after another, with an empty HOME, and each exited 0 (wall
time): ``make -j4 results`` 488 s, load-design 283 s, noise-record 34 s,
crossings 136 s (its only miss is still power_77mode at ff_hot_lv, a row
the specification holds at tt), layout-png 1 s, p1db-sweep 626 s,
touchstone 73 s, model-test 51 s, datasheet-plots 3 s (the committed plots
unchanged), datasheet-tables 0 s and mixer-records 823 s.

The model's defaults
--------------------

The model bench runs the model at tt a second time with no parameter
overrides, at the same 41 tones over 77 to 81 GHz and 11 over 24.00 to
24.25 GHz, and compares it with the model that carries the fit of the same
run (rows model_defaults_gain, model_defaults_level and
model_defaults_settling). ``signoff sim signoff/dasl.toml model --corner
tt`` in the work tree, with the drawn core extracted:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Old defaults (commit "Model bench compares the model with its
       defaults ...")
     - Defaults set to the tt column
   * - default_gain_gap_77g_db
     - 0.8937
     - 0.004277
   * - default_gain_gap_24g_db
     - 3.463
     - 0.000581
   * - default_level_gap_db (nf_77_db, nf_24_db, ip1db_dbm)
     - 0.7721
     - 0.0028
   * - default_tau_gap_pct (tau_band_ns, tau_pd_ns)
     - 7.415
     - 0.01488
   * - bench_cpu_s
     - 134.7
     - 125.1

The fit of both runs is the same to its last printed digit (f0_77_ghz
80.778, gain_77_db 18.666, q_77 5.8867, nf_77_db 5.8479, f0_24_ghz 25.52,
gain_24_db 19.929, q_24 5.4657, nf_24_db 3.0262, ip1db_dbm -20.037,
tau_band_ns 17.389, tau_pd_ns 154.52), as are gain_error_77g_db (0.002261)
and gain_error_24g_db (0.01162). The second Icarus run took 9.3 s of CPU
when it was run again by hand in the run folder. The model's testbench
(``make model-test``) passes with the new defaults.

A clean-clone ``bash .ci/run`` of commit 7b1562c ("Model defaults set to
the tt column of the model bench's fit"), with an empty HOME and nothing
else running, from 18:19 to 18:31 UTC, exited 0 in 753 s and printed 61.9
CPU minutes: 274 tests and the model's testbench passed, dasl_core ended in
SIGNOFF PASS (15 s) and dasl in SIGNOFF OPEN (638 s) with only nf_77g and
chain_p1db_margin failing, both pending, and 4 of 4 circuit faults caught.
The datasheet's tables written from it (``make datasheet-tables``) differ
from those of the run on b2940ea only in their header line and the three
new rows, which gave 0.004277 dB, 0.0028 dB and 0.01488 percent. The model bench took 445.0 s of CPU over the four corners
(135.4 s at tt), the mixer's benches 569.1 s. The clean-clone runs of the
same benches on commits 0f61e89 and 4f20ec5 printed 83.3 and 85.9 CPU
minutes, so this machine's spread is now 61.9 to 85.9 minutes.

In a second clean clone, of commit dcfcd6c, with an empty HOME, ``make -j4
results`` exited 0 in 7 minutes 39 s of wall time (36.2 CPU minutes of
user time), and its table gave the same three rows at tt; ``make
model-test`` and ``make pytest`` passed there, and ``make
datasheet-tables`` in the CI run's clone, checked out at dcfcd6c, wrote the
committed tables unchanged. The longer commands of the README
(load-design, noise-record, crossings, layout-png, p1db-sweep, touchstone,
datasheet-plots and mixer-records) were not run again, since nothing they
run has changed.

CPU seconds of each bench in that run, from its ``make cpu-table`` (the
idle bench's runs at 125 C are added to their corner's; the four planted
faults took 68.2 s on decode, 85.2 s on sp77, 13.6 s on startup and 29.3 s
on mixer77, and the whole table 3506.6 s):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Total
   * - buffer_input
     - 0.4
     - 0.5
     - 0.6
     - 0.7
     - 2.2
   * - core_load
     - 1.1
     - 1.0
     - 1.5
     - 2.0
     - 5.6
   * - bias_loop
     - 19.5
     - 12.8
     - 17.5
     - 19.1
     - 68.9
   * - chain24
     - 91.5
     -  
     -  
     -  
     - 91.5
   * - chain77
     - 236.8
     -  
     -  
     -  
     - 236.8
   * - decode
     - 17.0
     - 16.7
     - 17.3
     - 17.2
     - 68.2
   * - function
     - 65.0
     - 63.2
     - 63.8
     - 66.4
     - 258.4
   * - idle
     - 87.3
     - 44.9
     - 43.0
     - 92.9
     - 268.1
   * - if_response
     - 5.0
     -  
     -  
     -  
     - 5.0
   * - large
     - 145.1
     - 131.4
     - 127.5
     - 139.1
     - 543.1
   * - mixer24
     - 62.1
     -  
     -  
     -  
     - 62.1
   * - mixer77
     - 34.5
     -  
     -  
     -  
     - 34.5
   * - model
     - 135.4
     - 78.0
     - 95.7
     - 135.9
     - 445.0
   * - noise24
     - 15.7
     - 10.7
     - 11.8
     - 13.5
     - 51.7
   * - noise77
     - 14.3
     - 11.1
     - 13.8
     - 14.5
     - 53.7
   * - oxide
     -  
     -  
     -  
     - 61.0
     - 61.0
   * - oxide24
     -  
     -  
     -  
     - 78.2
     - 78.2
   * - p1db
     - 57.4
     - 50.1
     - 49.9
     - 59.5
     - 216.9
   * - sp24
     - 28.9
     - 13.8
     - 26.8
     - 28.4
     - 97.9
   * - sp77
     - 32.8
     - 16.3
     - 21.2
     - 26.6
     - 96.9
   * - startup
     - 3.2
     - 3.5
     - 3.3
     - 3.0
     - 13.0
   * - yield
     -  
     - 551.8
     -  
     -  
     - 551.8

The mixer's first cut
---------------------

The quasi-subharmonic mixer sits behind the LNA's output in ``dasl_rx``:
the dual-band input network ``mixer_input`` with its coils, the balanced
tandem switch ``tandem_switch`` and the IF amplifier ``if_amplifier``, all
schematic. It is judged at tt in this first cut, and the thin oxide at
ff_hot. Each block was designed on a block bench of its own in
``benches/blocks`` (plain ``ngspice -b`` with the kit's corner libraries),
and then in the sign-off's benches.

Tandem switch alone
~~~~~~~~~~~~~~~~~~~

``benches/blocks/tandem_switch_tb.sp`` and its corner decks drive the
switches' input from a 50 ohm source at -30 dBm available, with a stand-in
of the IF amplifier's input (0.2 pF and 10 kohm in series, 100 fF across),
and the LO at +6 dBm from 50 ohm on each side. They ran with the replica at
120 uA and 2 pF of LO coupling, the cell as its first cut left it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 79 GHz
     - tt, 24.1 GHz
     - ss_cold, 79 GHz
     - ff_hot, 79 GHz
   * - Gate bias (V)
     - 0.592
     - 0.592
     - 0.646
     - 0.528
   * - Port voltage to hold-node IF (dB)
     - -12.02
     - -5.34
     - -11.33
     - -14.57
   * - Input, parallel R and C
     - 76.3 ohm, 26.8 fF
     - 231 ohm, 55.8 fF
     - 77.6 ohm, 27.0 fF
     - 75.2 ohm, 26.1 fF
   * - LO at the input at f_LO, 2 f_LO, 4 f_LO (dBm)
     - -109.9, -29.9, -69.6
     - -118.5, -35.1, -58.9
     - -101.6, -29.1, -56.5
     - -111.2, -31.5, -59.8

By hand the window is 0.29 of the LO period at tt from the switch's DC
curve, the mean conductance 1.82 mS at 19.5 GHz and 1.01 mS at 6 GHz
(simulated 1.78 and 1.02 mS), and the conversion -4.8 dB at 79 GHz. The
hand figure leaves out how fast the switch is at RF, which is the whole
difference at 79 GHz (see ``doc/design_failures.rst``). The replica holds
the overdrive to a spread of 0.11 V over the corners, where a fixed bias of
0.59 V would spread it over 0.23 V. Halving the step or moving the window
changed the conversion by at most 0.04 dB.

IF amplifier alone
~~~~~~~~~~~~~~~~~~

``benches/blocks/if_amplifier_tb.sp`` drives the cell from 1 kohm with 0.5 pF
and loads it with 50 ohm through a bench DC block.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - tt
     - ss_cold
     - ff_hot
   * - Supply current (mA)
     - 6.32
     - 5.95
     - 4.31
     - 8.24
   * - Gain at 1 MHz, 100 MHz, 1 GHz (dB)
     - 14.9
     - 14.00, 14.29, 14.30
     - 13.74, 13.99, 14.12
     - 14.07, 14.42, 14.23
   * - -3 dB corners
     - 0.31 MHz, 4 to 6 GHz
     - 0.278 MHz, 5.25 GHz
     - 233 kHz, 4.75 GHz
     - 329 kHz, 5.28 GHz
   * - Worst output reflection, 1 MHz to 1 GHz (dB)
     - -18
     - -21.9
     -
     -
   * - Output P1dB at 100 MHz, 1 GHz (dBm)
     - +1.3
     - +0.09, -0.84
     -
     -
   * - Input noise at 100 MHz
     - 4.4 nV/rtHz, 0.65 pA/rtHz
     - 4.88 nV/rtHz, 0.94 pA/rtHz
     -
     -

The noise densities come from two .noise runs with noiseless sources of 50
ohm and 2 kohm, taken as uncorrelated. Input resistance is 61 kohm and
input capacitance 36 fF. A step with 0.5 nH in series with the load
overshoots by 0.5 percent.

Input network
~~~~~~~~~~~~~

``tools/mixer_input_design.py`` solves the network on the switches' sampled
input of the transient, in parallel with the damping branch that the thin
oxide asked for (see below): 56.7 ohm with 37.2 fF at 24.1 GHz and 69.8 ohm
with 28.8 fF at 79 GHz, with 2 fF of wiring. The trap (197.77 pH with
82 fF) and the return coil (207.08 pH) sit at the switches' side, and one
series capacitor of 222 fF matches both bands. The script predicts S11 of
-14.9 and -13.9 dB at the worst of each band with the coils' Q of 15, and
18.6 dB taken off the path from the switches to the LNA over 38.5 to
40.5 GHz. ``benches/blocks/mixer_input_tb.sp`` with the kit's devices gave
-14.8 dB in both bands and 19.7 dB at the trap's edge. The first network,
solved on the review's estimates, had no solution for the transient's
impedances.

Thin oxide at ff_hot
~~~~~~~~~~~~~~~~~~~~

The benches oxide and oxide24 run the chain at ff_hot with -10 dBm at the
active port and the LO at +6 dBm, and take the highest voltage between any
two terminals of any sg13_lv device. Each step below is one run of both.

.. list-table::
   :header-rows: 1

   * - Step
     - 77 GHz mode (V)
     - 24 GHz mode (V)
     - Mixer gain at tt, 79 / 24.1 GHz (dB)
   * - First cut: replica 120 uA, 2 pF LO coupling
     - 1.216
     - 1.426
     - 4.27 / 13.28
   * - 70 ohm damping at 24 GHz in the input network
     - not run
     - 1.306
     - 3.90 / 8.96
   * - Replica at 90 uA
     - 1.165
     - 1.277
     - 3.61 / not run
   * - LO coupling of 0.4 pF
     - 1.137
     - 1.174
     - 3.19 / 7.72

The same benches at tt, run by ``make results`` in a clean clone of commit
6152790, give 1.247 V in the 77 GHz mode and 1.318 V in the 24 GHz
mode. The gates' bias is higher there than at ff_hot and the LNA's largest
output larger, so ff_hot, where the plan put the stress case, is not the
worst corner once the RF swing counts. The rows stay at ff_hot and are met
there; the figures at tt are on the pending list.

The chain in CI
~~~~~~~~~~~~~~~

The figures come from ``bash .ci/run`` with CI=true on a clean clone of
commit b2940ea, "IF amplifier response bench with its own row on the
feedback's peaking; chain compression at three levels 6 dB apart"
(2026-12-24, 05:43 to 05:59 UTC), with an empty HOME, on 8 cores and
nothing else running. The 263 tests and the model's testbench passed,
``signoff run signoff/dasl_core.toml`` ended in SIGNOFF PASS (16 s) and
``signoff run signoff/dasl.toml`` in SIGNOFF OPEN (808 s) with nf_77g and
chain_p1db_margin open, both pending, and the four planted circuit faults
caught. The run exited 0 and printed 77.5 CPU minutes. Every LNA row gave
the same figure as in the run of the noise work. The mixer's benches took
860 CPU seconds: chain77 334, chain24 146, oxide24 125, oxide 93, mixer24
80, mixer77 44, if_response 8 and the planted fault's rerun of mixer77 31.
Two earlier clean-clone runs of the same benches with chain77 at four
levels (commits 568ddc2 and 0366dd2) gave the same figures for every other
row and printed 99.5 CPU minutes, with ``make mixer-records`` running beside
it, and 64.7 and 79.3 CPU minutes alone: the same benches vary by about a
fifth in CPU time from run to run on this machine.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Bench
   * - mixer_gain_77g
     - at least 2 dB
     - 3.19 dB
     - mixer77
   * - mixer_gain_24g
     - at least 2 dB
     - 7.72 dB
     - mixer24
   * - chain_gain_77g
     - at least 10 dB
     - 21.33 dB
     - chain77
   * - chain_gain_24g
     - at least 14 dB
     - 27.14 dB
     - chain24
   * - mixer_match_77g
     - at most -10 dB
     - -21.94 dB
     - mixer77
   * - mixer_match_24g
     - at most -10 dB
     - -13.34 dB
     - mixer24
   * - lo_leak
     - at most -40 dBm
     - -53.48 dBm (2 f_LO)
     - mixer77
   * - lo_leak_24g
     - at most -40 dBm
     - -49.20 dBm (2 f_LO)
     - mixer24
   * - chain_p1db_margin
     - at least -1 dB
     - -7.31 dB, pending
     - chain77
   * - thin_oxide_peak (ff_hot)
     - at most 1.2 V
     - 1.137 V
     - oxide
   * - thin_oxide_peak_24g (ff_hot)
     - at most 1.2 V
     - 1.174 V
     - oxide24
   * - if_peaking
     - at most 1 dB
     - 0.05 dB
     - if_response
   * - mixer_power
     - at most 10 mW
     - 9.11 mW
     - mixer77

chain77 steps the input through -40 (the small-signal reference), -30, -24
and -18 dBm, 0.81 ns each with the last 0.5 ns fitted, and reads the LNA's
output in the same runs. The chain's gain falls by 0.52, 2.60 and 7.48 dB
at those levels, the LNA's own by 0.06, 0.33 and 1.83 dB, which puts the
chain's input P1dB at -28.62 dBm and the LNA's at -21.31 dBm, a margin of
-7.31 dB. With levels 4 dB apart (-30 to -18 dBm) the same bench gave
-28.43 and -20.63 dBm, and the sweep below gives -27.43 and -19.97 dBm, so
the coarse levels put both points low by up to 1.3 dB and the margin within
0.5 dB. In the LNA's own p1db bench, with the mixer input model as its load,
the LNA's P1dB at tt is -20.04 dBm.

if_response drives the IF amplifier from the hold node's 530 ohm and 130 fF
(bench mixer_noise77) into 50 ohm through the board's DC block, from its
operating point after the supply ramp. Its gain is 12.85, 14.30 and 14.35
dB at 1 MHz, 100 MHz and 1 GHz, its corners 0.66 MHz (with the 3 nF block)
and 5.22 GHz, its closed-loop peaking 0.05 dB, which shows the shunt
feedback with a wide phase margin, and its output reflection at most
-21.1 dB from 1 MHz to 1 GHz.

The planted fault switch_pairs_same_phase (pair B on the same LO phases as
pair A) raised the leakage at f_LO from -109.7 to -21.5 dBm and dropped the
mixer's gain to -0.39 dB, and fails lo_leak.

Records outside CI
~~~~~~~~~~~~~~~~~~

``make mixer-records`` (``MIXER_JOBS=3``) ran on commit "Chain compression
levels that find both P1dBs, pending rows of the mixer, design review and
failures of the mixer, README table of commands", all at tt, schematic for
the mixer; the two noise benches were run again after the estimate's
second figure was renamed. The table is ``build/mixer_records/table.md``,
and the plot of conversion gain is the datasheet's.

.. list-table::
   :header-rows: 1

   * - RF (GHz)
     - LO (GHz)
     - Conversion gain (dB)
     - Match (dB)
     - Worst LO leakage (dBm)
   * - 77.00
     - 19.50 (RF below 4 f_LO)
     - 3.65
     - -21.16
     - -53.48
   * - 78.00
     - 19.25
     - 3.33
     - -22.19
     - -51.79
   * - 79.00
     - 19.50
     - 3.19
     - -21.94
     - -53.48
   * - 80.00
     - 19.75
     - 3.05
     - -20.90
     - -54.10
   * - 81.00
     - 20.00
     - 2.89
     - -19.57
     - -53.21
   * - 24.00
     - 6.025 (RF below 4 f_LO)
     - 7.76
     - -13.51
     - -49.09
   * - 24.10
     - 6.00
     - 7.72
     - -13.34
     - -49.20
   * - 24.25
     - 6.0375
     - 7.70
     - -13.13
     - -49.03

With the LO 1 dB and 5 degrees out of balance (negative phase smaller and
late), the leakage at f_LO rises from -109.7 to -40.21 dBm at 19.5 GHz,
0.21 dB inside the -40 dBm that the row holds for a balanced LO, and the
gain at 79 GHz falls to 2.60 dB; at 6 GHz the worst leakage is -50.15 dBm
(2 f_LO) and the gain 6.87 dB.

The compression sweep (bench chain_sweep, -40 dBm then -32 to -14 dBm in 2
dB steps, 1094 CPU seconds) puts the chain's input P1dB at -27.43 dBm and
the LNA's own at -19.97 dBm in the same runs, a margin of -7.45 dB, against
-7.31 dB from CI's coarser levels.

The noise estimate (benches mixer_noise77 and mixer_noise24, LO at +6 dBm,
``tools/mixer_noise.py``) takes the switches' conductance over one LO
period from two transients with the hold node held at +1 and -1 mV, the
hold node's capacitance from its admittance at 1 GHz in the same runs, the
input network's resistance at the switches' side from an AC run of the
network with 50 ohm at its input, and the IF amplifier's input noise from a
.noise run with a noiseless source of the hold node's resistance. A third
set of switches, run from an ideal source at f_RF, gives the conversion
that the transient measures.

.. list-table::
   :header-rows: 1

   * - Figure
     - LO 19.5 GHz, RF 79 GHz
     - LO 6 GHz, RF 24.1 GHz
   * - Mean switch conductance (mS)
     - 1.88
     - 1.22
   * - Share of the period above 10 percent of the peak conductance
     - 0.77
     - 0.64
   * - Hold node capacitance (fF)
     - 127
     - 133
   * - Network resistance at the switches (ohm)
     - 27.0
     - 31.0
   * - IF amplifier's input noise from the hold node (nV per root Hz)
     - 4.94
     - 4.98
   * - IF amplifier's share of the hold node's noise
     - 0.73
     - 0.64
   * - DSB noise figure from the conductance model (dB)
     - 27.3
     - 29.3
   * - Conversion of the ideal-source transient against the model (dB)
     - -5.6
     - +2.7
   * - DSB noise figure with the transient's conversion (dB)
     - 32.9
     - 26.7

The estimate does not count the input network's own loss, 0.7 dB at 79 GHz.
At 24.1 GHz the damping branch takes 6.9 dB of the power, and the estimate
treats its resistor as part of the source, so that figure is low by about as
much. The thesis measured 12.5 dB for its mixer. The IF amplifier's input
noise dominates (``doc/design_failures.rst``). The two runs took 118 and
135 CPU seconds.

The README's commands
~~~~~~~~~~~~~~~~~~~~~

Each command of the README's tables ran once on commit 6152790 ("Records
name the clean-clone CI run of the IF response bench; chain margin at three
levels in the pending list, README and datasheet"), in fresh clones with
an empty HOME, as a new user runs them, three clones side by side:

- ``bash .ci/run`` with CI=true: exit 0, 263 tests, dasl_core SIGNOFF PASS,
  dasl SIGNOFF OPEN with nf_77g and chain_p1db_margin, both pending, four of
  four planted circuit faults caught, and a values.csv identical to that of
  the run above. It printed 88.9 CPU minutes, since the commands below ran
  beside it on the same cores; the run above, alone, printed 77.5.
- ``make -j4 results``: exit 0, every bench with rows at tt, the LNA's
  figures as in CI and the mixer's as in the table above. The oxide
  benches, whose rows are judged at ff_hot, ran at tt too and gave 1.247 V
  and 1.318 V (see the thin oxide above).
- ``make mixer-records``: exit 0, every figure of the records below the
  same (the chain sweep's margin -7.45 dB), and the same conversion plot,
  byte for byte.
- ``make -j4 load-design``: exit 0, the load as drawn, predicted worst S21
  15.44 dB at 24 GHz and 10.17 dB over 77 to 81 GHz, as before.
- ``make noise-record``: exit 0, the breakdown by device group as before.
- ``make touchstone``: exit 0, eight files read back, each giving its
  bench's figures (for example s21_min_db 17.459 at tt and 9.885 at ss_hot
  in the 77 GHz mode).
- ``make crossings``: exit 0, as before: every figure met except
  power_77mode at ff_hot_lv (21.04 mW), a row the specification states at
  tt.
- ``make p1db-sweep``: exit 0, input P1dB -20.22, -20.15, -15.75 and
  -22.22 dBm at tt, ss_cold, ss_hot and ff_hot, the same as the last sweep.
- ``make model-test``: exit 0, every check passed.
- ``make layout-png``: exit 0, the same picture.
- ``make datasheet-tables`` and ``make datasheet-plots`` in the clone of
  the CI run: exit 0; the tables are those committed, the S-parameter and
  noise plots came out byte for byte the same, and the compression plot,
  drawn from the new sweep, shows the same figures.

A last ``bash .ci/run`` with CI=true on a clean clone of commit 0f61e89
("Records of the README's commands from clean clones; the thin oxide over
its rating at tt with the largest input, on the pending list"), alone on the
machine (06:42 to 06:59 UTC), exited 0 with the same values.csv, 263 tests,
dasl_core SIGNOFF PASS, dasl SIGNOFF OPEN with nf_77g and chain_p1db_margin,
both pending, and four of four faults caught. It printed 83.3 CPU minutes,
the mixer's benches 824 CPU seconds of them. The four runs alone of these
benches printed 64.7, 79.3, 77.5 and 83.3 CPU minutes, so the whole run
sits close to the 90 minutes that CI is held to, and the mixer's corners
must come with cuts.

Noise work and the drawn buffer
-------------------------------

The figures of this part come from ``bash .ci/run`` with CI=true on a clean
clone of commit "Buffer input bench loads the buffer with the retuned
coils; its row's reason follows" (2026-12-24, 02:15 to 02:25 UTC), with an
empty HOME, on 8 cores. The 231 tests and the model's testbench passed,
``signoff run signoff/dasl_core.toml`` (now four drawn cells) ended in
SIGNOFF PASS (16 s) and ``signoff run signoff/dasl.toml`` in SIGNOFF OPEN
(478 s) with only nf_77g open, which is pending, and the three planted
circuit faults caught. The run exited 0 after 591 s of wall time and
printed 58.7 CPU minutes. Every bench now simulates the output buffer from
its extracted layout as well as the core. An earlier clean-clone run of
commit "Schematic and netlist comments follow the retuned match, the
four-unit 24 GHz path and the raised reference" (01:50 to 02:01 UTC, 610 s,
60.1 CPU minutes) gave the same values.csv except buffer_input_cap, whose
bench then still had the buffer's old coils; the README's commands below
ran in its clone.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Before the noise work
   * - nf_77g (dB)
     - 5.85
     - 5.82
     - 8.72
     - 6.32
     - 6.63, 6.55, 9.41, 7.20
   * - s21_77g (dB)
     - 17.46
     - 15.29
     - 9.88
     - 18.03
     - 16.56, 14.87, 9.37, 16.89
   * - s21_24g (dB)
     - 18.32
     - 16.93
     - 14.96
     - 18.83
     - 21.76, 20.29, 17.70, 22.31
   * - nf_24g, stretch (dB)
     - 3.03
     - 2.90
     - 4.44
     - 3.35
     - 2.79, 2.60, 4.23, 3.18
   * - s22_77g (dB)
     - -11.81
     - -10.80
     - -8.27
     - -9.98
     - -9.13, -10.93, -8.18, -8.35
   * - s22_24g (dB)
     - -14.07
     - -13.82
     - -32.09
     - -12.31
     - -8.34, -7.30, -7.56, -9.99
   * - ip1db_79g, stretch (dBm)
     - -20.04
     - -19.94
     - -15.71
     - -22.25
     - -19.66, -18.79, -15.78, -22.71

NF at ss_hot fell by 0.69 dB and S21 there rose by 0.51 dB, against the
1.5 to 2.5 dB and 3 dB or more that the plan hoped for; the noise budget
below says why. ff_hot now meets 7 dB over the whole band. The 24 GHz band
gave up 2.7 to 3.5 dB of gain to the 77 GHz band (C1 five times C2 and a
smaller 24 GHz path) and keeps 2.96 dB over its limit at ss_hot. The
stretch row ip1db_79g now misses -20 dBm at tt by 0.04 dB as well as at
ff_hot, because the gain ahead of the buffer is higher. vce_input_min is
0.339 V at ss_cold and vce_peak 1.490 V at ff_hot; power in the 77 GHz mode
is 16.0 mW at tt with the raised reference current. The least S21 of the
40 mismatch samples at ss_cold is 14.41 dB over 77 to 81 GHz and 16.41 dB
at 24 GHz.

Not checked: the current density of the collector and load straps of the
drawn cells, which are Metal1 0.24 um wide and carry up to a few mA, against
the kit's electromigration rule, which sits in its process specification (a
PDF that was not read here).

The benches took 3334 CPU s (55.6 minutes) against 2106 s in the run of
the next part. The yield bench rose from 372 to 629 s, large from 377 to
631 s, model from 350 to 478 s and idle from 203 to 327 s: the extracted
buffer adds 57 MOS fingers (its mirror of 33 fingers of 40 um and the rest
of its reference circuit) and 20 npn13G2 to every transient. That leaves
about 30 CPU minutes of the 90 for the mixer's benches, whose budget is 20.
``doc/cpu_table.rst`` has every bench at every corner.

Noise budget over 77 to 81 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Review findings 23 to 27, 36 and 39. The noise work was judged from a
budget of the added noise F-1 by group, written before any change and
kept up to date with each attempt. Every figure of this part comes from
``signoff sim signoff/dasl.toml noise77 --corner CORNER --at record=1``
(the recipe of ``make noise-record``) and ``tools/noise_breakdown.py`` on
its output, one bench at one corner, with the core from its extracted
layout and, from the third attempt on, the output buffer too. The shares
of the breakdown are taken of the noise at the output, so the F-1 of a
group is its share times F-1 of the whole amplifier at that frequency.

Starting point
^^^^^^^^^^^^^^

The design at the start (cascode77 of 8 input and 16 common-base units,
cascode24 of 5 and 10, the folded rows, the schematic buffer):

.. list-table:: F-1 by group, 77 GHz / 81 GHz
   :header-rows: 1

   * - Group
     - ss_hot
     - ff_hot
   * - input device
     - 1.31 / 1.39
     - 0.79 / 0.84
   * - input cascode
     - 1.69 / 1.99
     - 0.56 / 0.66
   * - base feed and bias switch
     - 0.09 / 0.10
     - 0.08 / 0.08
   * - coils
     - 0.73 / 0.77
     - 0.48 / 0.48
   * - load shunts
     - 0.20 / 0.20
     - 0.15 / 0.13
   * - buffer units
     - 2.39 / 1.58
     - 1.74 / 1.06
   * - buffer cascode
     - 0.81 / 0.82
     - 0.14 / 0.11
   * - buffer bias and match
     - 0.37 / 0.29
     - 0.28 / 0.18
   * - idle 24 GHz path
     - 0.12 / 0.14
     - 0.03 / 0.03
   * - whole amplifier
     - 7.73 / 7.30 (9.41 / 9.19 dB)
     - 4.25 / 3.59 (7.20 / 6.62 dB)

The 7 dB of the specification is F-1 of 4.01.

Hand formulas
^^^^^^^^^^^^^

We use the usual picture of an inductively degenerated input matched to
Rs = 50 ohm. Its transconductance from the source voltage is about
Gm = wT / (2 w Rs), the current reaches the load node through the
cascode's current gain alpha, and the load node has the resistance R_L
at the upper pole, R_L = Q_L / (w C_L) for a loaded Q of Q_L and a node
capacitance C_L. With T the device temperature and T0 = 290 K:

- input device: (T/T0) ((rb + re)/Rs + gm Rs (w/wT)^2 / 2 + ...), which
  no change of the load or the buffer moves;
- input cascode: its collector noise 2qI reaches the load node in the
  share ``|1 - alpha|^2``, set by the middle node's admittance against the
  common-base device's emitter admittance, and its base resistance adds
  (T/T0) rb_cb (w C_mid)^2 / (Gm^2 Rs); referred to the input this is
  independent of the load;
- buffer: mostly its base resistance, a voltage noise, so
  (T/T0) R_n,buf / (Rs ``|A1|^2``) with A1 = Gm alpha R_L, which falls with
  (Q_L / C_L)^2;
- load shunts and the load coils: a conductance G_L at the load node,
  (T/T0) G_L / (Rs (Gm alpha)^2), which falls with C_L / Q_L.

Gain by stage at 77 GHz (an AC run on the same deck, source voltage to
the input base, base to load node, load node to rfout) was -6.4, +3.8 and
+7.4 dB at ss_hot and -4.8, +3.7 and +11.9 dB at ff_hot. A current probe
on the ss_hot deck gave ``|Z_L|`` = 39.3 ohm at 77 GHz, ``|alpha|`` = 0.75 and
``|1 - alpha|^2`` = 0.36.

The load probe (bench load_probe) says where R_L goes. At ss_hot and
77 GHz the load node carries 14.0 mS of device loss (after the first
attempt), and moving one block off the node at a time gives 1.8 mS and
38 fF for cascode24's idle collectors, 1.1 mS and 32 fF for cascode77's
eight common-base collectors, and 11.1 mS and 51 fF for the buffer's
input with its wiring. So the buffer's input, its base resistance behind
its input capacitance, is most of the loss on the load node as well as
most of the buffer's noise, and it caps R_L near 70 ohm at ss_hot even
with lossless coils and no shunts.

What each attempt was expected to buy follows from these terms: fewer
common-base collectors lower C_L (buffer and load terms), a smaller
middle node lowers the cascode's term (weakly, finding 39), and each
femtofarad that the drawn buffer adds raises both.

The three attempts
~~~~~~~~~~~~~~~~~~

Each attempt was judged with noise77 at tt, ss_hot and ff_hot, sp77 at
ss_hot, the large bench at ss_cold and the p1db bench at ff_hot, after
``make load-design`` had centred the load on the load probe of every
corner. The prediction was written down from the budget before the run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - NF predicted, tt / ss_hot / ff_hot (dB)
     - NF simulated, tt / ss_hot / ff_hot (dB)
     - S21 at ss_hot, predicted / simulated (dB)
     - Load node at ss_hot (fF)
     - vce_input_min at ss_cold (V)
     - ip1db_79g at ff_hot (dBm)
   * - start
     -
     - 6.63 / 9.41 / 7.20
     - / 9.37
     - 160.8
     - 0.330
     - -22.71
   * - 1, cascode77 with 8 common-base units
     - 5.9 / 8.4 / 6.3
     - 6.08 / 8.86 / 6.55
     - 10.7 / 10.41
     - 130.7
     - 0.329
     - below -24
   * - 2, stacked cascode pairs
     - 6.08 / 8.85 / 6.55
     - 6.05 / 8.83 / 6.54
     - 10.35 / 10.32
     - 134.5
     - 0.328
     - below -24
   * - 3, buffer drawn, first cut
     - 6.3 / 9.1 / 6.8
     - 6.38 / 9.28 / 6.91
     - 8.1 / 7.85
     - 149.8
     - 0.328
     - -20.26
   * - 3, buffer drawn, final
     - 5.9 / 8.43 / 6.5
     - 5.85 / 8.72 / 6.32
     - 10.27 / 9.88
     - 141.0
     - 0.339
     - -22.25

"Below -24" means that the p1db bench's first level, -24 dBm, is already
compressed by more than 1 dB against its -40 dBm reference, so the bench
gives no figure; it is a stretch row.

**Attempt 1.** cascode77 got one common-base unit for each of its 8
input units, at their density, drawn in the folded rows of 4 and 4.
cascode24 kept 5 and 10. The load probe at ss_hot fell from 160.8 to
130.7 fF. The loaded Q of 5.5 could no longer be reached (the node's own
loss already sets a lower Q at ss_hot), so the load was centred at Q 5.
The input cascode's F-1 fell only from 1.69 to 1.55 at ss_hot: halving
the common-base units halved their junction capacitance on the middle
node but doubled their base resistance, whose noise reaches the load
through the same middle-node capacitance, and the current probe showed
``|alpha|`` unchanged at 0.76 (``|1 - alpha|^2`` from 0.36 to 0.32). The
prediction at ss_hot missed by 0.46 dB (see
``doc/design_failures.rst``).

**Attempt 2.** Each common-base unit of both cascodes stands directly
over its input unit, the middle node is a short Metal2 link in each pair
with one narrow Metal3 join, and the load strap runs along the top of
the common-base row. cascode77's middle node fell from 19.0 fF (folded 4
and 4) to 13.3 fF of extracted wiring, against an aim of 8 fF: the kit
cell's own metal puts 0.92 fF on it for each pair. The load node's wiring
rose by 3.8 fF, since cascode24's strap now spans its reference gap. As
finding 39 expected, the figures moved by 0.03 dB at most.

**Attempt 3.** The output buffer became the fourth drawn cell. Its
layout added 13 fF to the load node through its input and base
(``buffer_input_cap``), 10.7 fF to its own middle node and 9.4 fF to its
collector, and the output match, tuned on the schematic, no longer
matched (S22 of -2.7 dB at tt). Retuned and with the load centred again,
the first cut gave S21 of 7.85 dB at ss_hot, under the 8 dB of the
specification. The final state of the attempt recovers it:

- the buffer's common-base units stacked over its common-emitter units
  like the core's pairs (middle node 8.7 fF);
- Rcol 15 ohm instead of 30, a peaking coil of 240 pH and a match coil of
  290 pH, tuned with the rsil in place, since its body capacitance
  resonates with the coil (S22 from -8.2 to -14.1 dB over every corner
  and both bands);
- cascode24 of 4 input and 8 common-base units instead of 5 and 10,
  which takes about 8 fF of idle collectors off the load node in the
  77 GHz mode, with its input matched again for noise (gate coil 0.8 nH,
  emitter coil 20 pH);
- the reference current of both paths raised from 1 to 1.2 mA (the bias
  switch's mirror of 30 fingers instead of 25), which moves current from
  the budget's spare into the input devices (16.0 mW at tt in the 77 GHz
  mode);
- the load centred with C1 five times C2 instead of four, which trades
  the 24 GHz band's margin for ``|Z_L|`` at 77 to 81 GHz (46.6 ohm at
  77 GHz and ss_hot against 40.5 ohm).

The buffer's size follows the budget. With 8 units at the same current
its base resistance falls by 5/8, but the load probe at ss_hot rose to
167.3 fF and the load design then predicted 6.3 dB of S21 at ss_hot, so
5 units were kept. Three units raised NF at ss_hot by 0.8 dB in a
what-if run on the first attempt's deck, with the load not centred again.

In the final state at ss_hot the added noise splits as: input device
1.34, input cascode 1.29, coils 0.57, base feed 0.08, buffer units 1.77,
buffer cascode 0.77, buffer bias and match 0.30, load shunts 0.21, idle
path 0.08 (F-1 of 6.44 at 77 GHz, 8.72 dB). At ff_hot it is 3.29
(6.32 dB), with the buffer's units at 1.11.

The budget's verdict
~~~~~~~~~~~~~~~~~~~~

The input device, its cascode, the coils and the base feed make 3.28 of
F-1 at 77 GHz and ss_hot, which no change of the load or the buffer
touches. 7 dB leaves 0.73 for the buffer, the load shunts and the idle
path, which make 3.13 today, so the voltage gain to the load node would
have to double (the buffer's term falls with its square). The load
node's own loss at ss_hot and 77 GHz is 13.4 mS (load probe), most of it
the buffer's base resistance behind its input capacitance, so R_L stays
below 74 ohm even with lossless coils and no shunts. At that bound the
buffer's term would be 1.0 and F-1 4.4 (7.3 dB). A buffer of more units
lowers its base resistance but adds to the same loss and capacitance
(the 8-unit check above), and one of fewer units is noisier. Within the
specification's topology (cascodes, one shared load, a common-emitter
buffer, coils of Q 15) 7 dB at ss_hot is therefore out of reach, and
8.72 dB is the best figure of the three attempts. The row is met at tt,
ss_cold and ff_hot.

Extraction of the four drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract signoff/dasl_core.toml CELL`` on the final layout gives
this wiring capacitance (every capacitance that touches the net, in fF),
against the folded core before the noise work and the buffer's first
drawing:

.. list-table::
   :header-rows: 1

   * - Cell, net
     - before
     - now
   * - cascode77 out (load node)
     - 9.5 (16 folded units)
     - 6.5
   * - cascode77 mid
     - 25.9 (16 folded units)
     - 13.3
   * - cascode77 in / emit
     - 9.2 / 10.6
     - 9.1 / 10.4
   * - cascode24 out (load node)
     - 5.9 (5 and 10 units)
     - 6.4
   * - cascode24 mid
     - 17.1
     - 11.0
   * - output_buffer in (load node)
     - 4.9 (first drawing)
     - 4.3
   * - output_buffer base
     - 17.3
     - 16.2
   * - output_buffer mid
     - 10.7
     - 8.7
   * - output_buffer col
     - 9.4
     - 9.4

The core alone (row core_load_cap) reads 59.1, 62.8, 66.1 and 56.0 fF at
tt, ss_cold, ss_hot and ff_hot against its schematic's 47.2, 50.9, 54.0 and
44.1 fF, and the buffer alone (row buffer_input_cap) 55.7, 58.1, 57.0 and
52.7 fF against 39.4, 41.8, 42.6 and 36.6 fF (``signoff run
signoff/dasl_core.toml``, and the same configuration with no layout for
the schematic). The load probe of the whole IP in the 77 GHz mode reads
122.0, 128.4, 141.0 and 117.6 fF with 7.3, 9.2, 13.4 and 6.0 mS at
77 GHz, and ``make load-design`` (``--centre gain --q-loaded 5 --c1-ratio
5``) gives L1 49.87 pH, L2 35.24 pH, C1 635 fF, C2 5 fF, R_mid 65 ohm and
R_load 1.08 kohm, with the 77 GHz peak at 83.5, 81.4, 79.5 and 85.7 GHz.


The README's commands after the noise work
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each command of the README's tables ran once in the earlier CI run's clean
clone after it (2026-12-24, 02:01 to 02:18 UTC), with an empty HOME and only PATH
and PDK_ROOT in the environment, ``make p1db-sweep`` with
``P1DB_JOBS=4`` and beside ``make -j4 results``. CPU is user and system time
of the command and everything it waited for.

.. list-table::
   :header-rows: 1

   * - Command
     - Exit
     - Wall (s)
     - CPU (s)
     - What it gave
   * - ``make -j4 results``
     - 0
     - 455
     - 1922
     - every bench with rows at tt, the same figures as the CI run at tt,
       each row naming the extracted layout of bias_switch, cascode24,
       cascode77 and output_buffer and the schematic of the other cells
   * - ``make touchstone``
     - 0
     - 71
     - 212
     - eight files, each read back with the bench's figures
   * - ``make crossings``
     - 0
     - 149
     - 728
     - every row met except power_77mode at ff_hot_lv (21.04 mW, a row
       stated at tt), as before
   * - ``make load-design``
     - 0
     - 92
     - 274
     - the load as drawn: C1 20.521 um a side, L1 49.87 pH, L2 35.24 pH
   * - ``make noise-record``
     - 0
     - 32
     - 31
     - nf_77g 8.72 dB and NFmin 8.64 dB at ss_hot; the breakdown of that
       commit counted the extracted buffer's devices as bias. Run again in
       the clone of the run above, with the tool that groups them (exit 0,
       35 s), it gives the shares of the final attempt
   * - ``make layout-png``
     - 0
     - 0.4
     - 0.3
     - ``doc/img/dasl_core_layout.png``, now with the buffer
   * - ``make p1db-sweep``
     - 0
     - 501
     - 1326
     - input P1dB -20.22, -20.15, -15.75 and -22.22 dBm and output P1dB
       -2.90, -5.80, -6.53 and -3.65 dBm at tt, ss_cold, ss_hot and ff_hot
       (gain at -40 dBm 18.32, 15.35, 10.21 and 19.56 dB)
   * - ``make model-test``
     - 0
     - 56
     - 56
     - every check of the testbench passed
   * - ``bash .ci/run``
     - 0
     - 591
     - 3521
     - the run above, in a clone of its own (the earlier run: 610 s,
       3605 s)
   * - ``make datasheet-tables``
     - 0
     - 0.5
     - 0.4
     - the three generated tables of the datasheet
   * - ``make datasheet-plots``
     - 0
     - 2
     - 2.7
     - the four plots of the datasheet


Bias switch in wide fingers: CPU of the sign-off
------------------------------------------------

The figures of this part come from ``bash .ci/run`` with CI=true on a clean
clone of commit "Bias switch rows only as wide as its widest row, ties sized
for Magic's contact packing" (2026-12-23, 22:52 to 22:59 UTC), with an empty
HOME, on 8 cores, after pytest, matplotlib and pillow had been removed from
the machine. .ci/run installed them, the 230 tests and the model's
testbench passed, ``signoff run signoff/dasl_core.toml`` ended in SIGNOFF
PASS (8 s) and ``signoff run signoff/dasl.toml`` in SIGNOFF OPEN (326 s)
with only nf_77g open, which is pending, and the three planted circuit
faults caught. The run exited 0 after 415 s of wall time and printed 37.4
CPU minutes, against 126.7 CPU minutes and 1222 s in the run of the next
part.

A profile of the first pass of sp24 at tt (``option acct``, 1679 accepted
steps) found where the CPU went: 5442 equations and 22.8 of 29.3 s in
loading the matrix, nearly all of it in the two extracted bias switches,
whose 273 fingers each were a PSP103 instance with seven internal nodes
(``doc/design_failures.rst``). With the mirror, its diode and the sense pair
drawn in 40 um fingers the cell has 52 devices, the IP 2362 equations, and
the same transient takes 7.2 s. The cell's outline grew from 131 by 128 um
to 99 by 230 um, since its pmos rows are now 40 um tall. The cut reaches
every bench, and no bench lost a corner, a sample, a frequency point or a
figure.

.. list-table::
   :header-rows: 1

   * - Bench (CPU s)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Total
     - Before
   * - yield (40 samples)
     -
     - 372
     -
     -
     - 372
     - 1364
   * - large
     - 95
     - 83
     - 86
     - 114
     - 377
     - 1434
   * - model
     - 91
     - 61
     - 79
     - 120
     - 350
     - 1057
   * - idle
     - 36 and 33 at 125 C
     - 35 at 125 C
     - 34
     - 32 and 33
     - 203
     - 697
   * - function
     - 45
     - 41
     - 47
     - 45
     - 178
     - 699
   * - p1db
     - 39
     - 38
     - 40
     - 58
     - 174
     - 592
   * - sp24
     - 18
     - 8
     - 15
     - 18
     - 60
     - 225
   * - sp77
     - 18
     - 8
     - 14
     - 19
     - 58
     - 212
   * - decode
     - 14
     - 14
     - 15
     - 13
     - 55
     - 213
   * - bias_loop
     - 15
     - 8
     - 12
     - 15
     - 49
     - 171
   * - noise77
     - 11
     - 8
     - 10
     - 11
     - 40
     - 136
   * - noise24
     - 11
     - 8
     - 10
     - 11
     - 39
     - 135
   * - startup
     - 3
     - 3
     - 3
     - 3
     - 12
     - 16
   * - fault load_c1_short (sp77)
     - 20
     - 9
     - 15
     - 20
     - 65
     - 229
   * - fault decode_nor24_from_pin (decode)
     - 15
     - 14
     - 14
     - 14
     - 57
     - 203
   * - fault startup_leg_stuck (startup)
     - 3
     - 3
     - 3
     - 3
     - 12
     - 13
   * - core_load (drawn core alone)
     -
     -
     -
     -
     - 7
     - 35

The benches add up to 2106 s (35.1 minutes), and the tests, netlists,
layout, DRC, LVS and extraction make up the rest of the 37.4 minutes. The
same run, row by row, is ``doc/cpu_table.rst``, written in the run's clone
by ``python3 tools/cpu_table.py --rst build/signoff/dasl_core
build/signoff/dasl``. The sp benches gained a 401-point sweep from 20 to
30 GHz for the out-of-band gain, which costs about a second a run.

The machine's speed varies between runs more than the change of a bench
does. A clean-clone CI run of the commit before, "Bias switch drawn in 40 um
mirror fingers, which cuts the extracted netlist's equations by half"
(22:23 to 22:32 UTC), whose bias switch differs only in the length of its
rows and tracks and has the same equations, printed 50.7 CPU minutes (2867 s
in the benches, 534 s of wall time). Its startup bench, which holds only the
schematic PTAT cell and changed in neither commit, took 20.2 CPU s there
against 11.7 s here and 15.7 s before. Either run leaves at least 39 CPU
minutes under the budget for the mixer's benches, which the mixer's plan
holds to 20 over all corners, and for the drawn buffer.

Figures against the run of the next part: every row of the README's table
is within 0.05 dB, or 1 percent, except isolation_24port_at_24g, which is
0.08 to 0.34 dB higher (-54.67 dB at tt against -55.01 dB,
39.7 dB inside its limit), k_24mode and k_77mode, which are up to 3.6
percent higher (26.45 and 15.59 at tt), and the least S21 over 77 to 81 GHz
of the 40 yield samples, 13.51 dB against 13.19 dB, since the switch's
fingers now draw other mismatch values. The model's tau_band is 0.8 percent
higher (16.01 ns at tt against 15.89 ns) and the band-change settling of
the function bench 54.5 ns against 53.9 ns. The bias switch's extracted
capacitance changed with its drawing, and its fingers' widths with it, and
these shifts were not split further.

A last clean-clone ``bash .ci/run`` on commit "Side-tie comment and design
failure say only what the DRC runs showed", whose changes after the run
above are the plot tool's fix, comments and docs, exited 0 in 430 s and
printed 39.6 CPU minutes, with 231 tests passed and a values.csv identical
to the run above.

The README's commands from a clean clone
----------------------------------------

Each command of the README's tables ran once, as a new user runs it, with
an empty HOME and only PATH and PDK_ROOT in the environment. ``bash .ci/run``
is the run above, in a clone of its own. The commands from ``make -j4
results`` to ``make model-test`` ran one after the other in a second clean
clone of the same commit (2026-12-23, 22:59 to 23:24 UTC), so that the
netlists and the drawn core came from the first of them. ``make
datasheet-tables`` and ``make datasheet-plots`` ran in the CI run's clone
after it, since they read its run folder, with the compression sweep of the
second clone. CPU is user and system time of the command and everything it
waited for.

.. list-table::
   :header-rows: 1

   * - Command
     - Exit
     - Wall (s)
     - CPU (s)
     - What it gave
   * - ``make -j4 results``
     - 0
     - 261
     - 1319
     - every bench with rows at tt, the same figures as the CI run at tt;
       each row names the extracted layout of bias_switch, cascode24 and
       cascode77 and the schematic of the other cells, startup the
       schematic of ptat_bias, model_gain_77g the model against both
   * - ``make touchstone``
     - 0
     - 48
     - 161
     - eight files, both modes at the four corners, 615 frequencies from 1
       to 110 GHz each; each read back by the two-port check with the
       bench's figures, sp77 at ss_hot too
   * - ``make load-design``
     - 0
     - 205
     - 209
     - the load as drawn: C1 19.452 um a side, L1 52.7 pH, L2 32.2 pH
   * - ``make noise-record``
     - 0
     - 22
     - 23
     - nf_77g 9.41 dB and NFmin 9.34 dB at ss_hot, the breakdown by group
       as in the part on the extracted core to within 0.1 points
   * - ``make crossings``
     - 0
     - 143
     - 633
     - figures from every bench at every crossing; every row met except
       power_77mode at ff_hot_lv (19.19 mW, a row stated at tt), as before
   * - ``make layout-png``
     - 0
     - 0.4
     - 0.4
     - ``doc/img/dasl_core_layout.png``
   * - ``make p1db-sweep``
     - 0
     - 500
     - 922
     - input P1dB -19.69, -18.87, -15.81 and -22.56 dBm at tt, ss_cold,
       ss_hot and ff_hot (1 dB steps, 40 cycles a level)
   * - ``make model-test``
     - 0
     - 52
     - 52
     - every check of the testbench passed
   * - ``bash .ci/run``
     - 0
     - 415
     - 2245
     - the run above
   * - ``make datasheet-tables``
     - 0
     - 0.5
     - 0.4
     - the three generated tables of the datasheet
   * - ``make datasheet-plots``
     - 2, then 0
     - 1.6
     - 2.4
     - first stopped on two sp.dat files of sp77 at tt, the sign-off's own
       and the load fault's copy; after the fix of the plot tool
       (``doc/design_failures.rst``), pulled into the same clone, the four
       plots of the datasheet

The out-of-band gain of the datasheet comes from the two-port check of the
CI run's sp24 and sp77 runs. In the 77 GHz mode the rfin77 path peaks at
21.63 dB near 25.55 GHz at tt and 23.47 dB near 26.65 GHz at ff_hot, above
its own gain over 77 to 81 GHz at every corner. In the 24 GHz mode the
rfin24 path keeps -5.15 to 3.81 dB over 77 to 81 GHz.

CPU of the sign-off and the stability sweep to 110 GHz
------------------------------------------------------

The figures of this part come from ``bash .ci/run`` on a clean clone of
commit "First passes of 3 us, which the large bench's settling check shows
enough at every corner" (2026-12-23, 18:05 to 18:26 UTC), with an empty HOME,
on 8 cores, after matplotlib, pillow and pytest had been removed from the
machine. .ci/run installed them from ``requirements.txt``, the 214 tests
passed, ``signoff run signoff/dasl_core.toml`` ended in SIGNOFF PASS (25 s)
and ``signoff run signoff/dasl.toml`` in SIGNOFF OPEN (1115 s) with only
nf_77g open, which is pending, and the three planted circuit faults caught.
The whole run took 1222 s of wall time and printed 126.7 CPU minutes, against
194 CPU minutes and 32.5 minutes of wall time before. That is still over the
90 CPU minutes that CI is held to, so on a 2-core machine the run would take
at least 64 minutes.

What was cut:

- Every AC and noise run solves the operating point again, about 13 s at tt
  and up to a minute at ff_hot. The separate op of each second pass was
  dropped, each run's own point is kept by keepopinfo and checked, and source
  stepping follows Newton in place of the two gmin steppings that fail at
  ss_hot and ff_hot.
- First passes run 3 us at a 2 ns step limit instead of 5 us at 1 ns, and the
  settling runs of the large and p1db benches at 2 ns. Larger limits stopped
  some runs (``doc/design_failures.rst``).
- The function bench's tones last 1 ns at 24.1 GHz and 0.5 ns at 79 GHz
  instead of 2 ns each, measured over their second halves. modes_working is 2
  at every corner, as before.
- The compression levels of the p1db bench and of the model bench's
  compression run last 20 cycles, of which 12 are measured, instead of 40
  and 30, after the window was mended (``doc/design_failures.rst``).
- decode_midrail has its own bench, decode (6.5 us), which the planted decode
  fault reruns in place of the 22 us idle bench. The idle bench lost its
  mid-rail window and runs 20 us.
- The noise breakdown and the two-port NFmin of noise77 run only in ``make
  noise-record`` (``record=1``).

Every figure of the README's table is within 0.05 dB, or 1 percent, of the
CI run before these changes, except the stretch row ip1db_79g, whose
compression window changed: -19.66, -18.80, -15.78 and -22.72 dBm at tt,
ss_cold, ss_hot and ff_hot, against -19.72, -18.87, -15.81 and -22.63 dBm.
The least S21 over 77 to 81 GHz of the 40 yield samples is 13.19 dB, as
before. Of the model's parameters, tau_band is 0.4 to 1.5 percent lower
(15.89 ns at tt against 16.13 ns) since its settling run steps at 2 ns
instead of 1 ns, and the others moved by less than 0.1 percent.

The stability sweep now reaches 110 GHz (finding 22): the 77 GHz band sweep
of sp24 and sp77 runs on from 77 to 110 GHz in 250 MHz steps, and
``tools/twoport.py`` refuses a sweep that does not reach both 1 and 110 GHz.
K and delta are unchanged to the printed digits (k_min 11.52 to 27.76 in the
77 GHz mode and 17.26 to 46.96 in the 24 GHz mode, delta_max at most
0.9804), so their worst points lie below 105.9 GHz.

The CPU seconds below are the figure bench_cpu_s that every bench prints
(``tools/bench_cpu.py`` reads its ngspice process, the command benches their
own use), summed by ``make cpu-table``. Each cell is one run, except the
yield's 40 samples. idle runs at each corner at 125 C for off_path_ic, and
at tt and ff_hot for the power and breakdown rows.

.. list-table::
   :header-rows: 1

   * - Bench (CPU s)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Total
   * - large
     - 356
     - 331
     - 309
     - 438
     - 1434
   * - yield (40 samples)
     -
     - 1364
     -
     -
     - 1364
   * - model
     - 256
     - 194
     - 226
     - 381
     - 1057
   * - function
     - 170
     - 172
     - 170
     - 187
     - 699
   * - idle
     - 114 and 109 at 125 C
     - 111 at 125 C
     - 110
     - 132 and 121
     - 697
   * - p1db
     - 139
     - 145
     - 125
     - 183
     - 592
   * - sp24
     - 69
     - 34
     - 58
     - 64
     - 225
   * - decode
     - 53
     - 53
     - 56
     - 52
     - 213
   * - sp77
     - 70
     - 30
     - 47
     - 65
     - 212
   * - bias_loop
     - 53
     - 29
     - 42
     - 47
     - 171
   * - noise77
     - 40
     - 28
     - 32
     - 36
     - 136
   * - noise24
     - 37
     - 29
     - 33
     - 36
     - 135
   * - startup
     - 4
     - 5
     - 4
     - 3
     - 16
   * - fault load_c1_short (sp77)
     - 69
     - 36
     - 50
     - 74
     - 229
   * - fault decode_nor24_from_pin (decode)
     - 54
     - 55
     - 48
     - 47
     - 203
   * - fault startup_leg_stuck (startup)
     - 4
     - 4
     - 3
     - 3
     - 13
   * - core_load (drawn core alone)
     -
     -
     -
     -
     - 35

The benches add up to 7432 s (123.9 minutes); the tests, netlists, layout,
DRC, LVS and extraction make up the rest of the 126.7 minutes. The large
bench (three settling runs at 2 ns and 8280 paced tone steps a corner), the
yield (34 s a sample, most of it the first pass) and the model bench are
where the next cuts must come from. The same run, row by row, is
``doc/cpu_table.rst``, written in the run's clone by ``python3
tools/cpu_table.py --rst build/signoff/dasl_core build/signoff/dasl``.

Two earlier clean-clone runs on the way: with the power-up transients at a
5 ns step limit, 2 of the 40 yield samples and the decode fault run at
ss_hot stopped with "timestep too small" (SIGNOFF FAIL, 94.5 CPU minutes).
With 2 ns and 5 us first passes, the run was green in 1218 s and printed
127.0 CPU minutes, so the shorter first passes saved little.

Second cut: the extracted core
------------------------------

Unless a line says otherwise, the figures of this part come from the
``signoff run signoff/dasl.toml`` and ``signoff run signoff/dasl_core.toml``
that ``bash .ci/run`` made in a clean clone of commit "Large bench solves
each tone run from a nodeset of its settling run" (2026-12-23). The runs
named ``signoff sim`` were made on the same design in the work tree. The
README's results table comes from a later run, named in the next part.

Drawn core
~~~~~~~~~~

Review findings 16, 17 and 18. KLayout DRC finds no violation in any of the
three cells and netgen matches each to its schematic, with the end dummies
dropped as shorted devices. Magic extracts this wiring capacitance on the
nets that carry RF:

.. list-table::
   :header-rows: 1

   * - Cell
     - out (load node)
     - mid
     - in
     - emit
   * - cascode77
     - 9.5 fF
     - 25.9 fF
     - 9.2 fF
     - 10.6 fF
   * - cascode24
     - 5.9 fF
     - 17.1 fF
     - 6.8 fF
     - 7.2 fF

About 0.28 fF of the load node's figure for each cascode unit is the kit
cell's own collector metal. The row core_load_cap of the core alone
(bench core_load, capacitance on the load node at 79 GHz in 77 GHz mode)
reads 89.4 fF at tt, 95.3 fF at ss_cold, 100.5 fF at ss_hot and 84.4 fF at
ff_hot against 101.4 fF, which is the schematic's
86.4 fF at ss_hot plus 15 fF. The margin at ss_hot is small, and the
strap of the cascode rows had to be trimmed four times to get there.

The emitter strap of each input row is Metal3, 1.2 um wide, tapped at the
row centre. Grover's formula for a straight bar gives 24.7 pH for each
30.2 um half in cascode77 and 14.8 pH for each 20.1 um half in cascode24.
Since the units tap their current along each half and both halves meet at
the tap, 6.5 pH and 4.6 pH sit in series with the emitter coils of
``spice/dasl.spice``.

Load node on the extracted core and the re-centred load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Review findings 10 and 13. ``signoff sim signoff/dasl.toml load_probe
--corner CORNER`` (bench load_probe, the whole IP without its load, output
match in place) gives this capacitance and constant conductance of
everything on the load node:

.. list-table::
   :header-rows: 1

   * - Corner
     - 24 GHz mode
     - 77 GHz mode
   * - tt
     - 139.2 fF, 0.85 mS
     - 137.7 fF, 0.66 mS
   * - ss_cold
     - 147.1 fF, 0.79 mS
     - 145.7 fF, 0.54 mS
   * - ss_hot
     - 160.0 fF, 0.90 mS
     - 160.8 fF, 0.50 mS
   * - ff_hot
     - 132.9 fF, 0.89 mS
     - 131.5 fF, 0.77 mS

On the schematic core the load node carried 124.5 fF at tt and 146 fF at
ss_hot, so extraction adds 13 to 15 fF. ``tools/load_design.py`` with
``--centre gain --q-loaded 5.5 --c1-ratio 4 --c2-added 5e-15`` on these four
probes (``make load-design``) gives L1 52.75 pH, L2 32.23 pH, C1 571 fF,
C2 5 fF, R_mid 84 ohm and R_load 2.9 kohm. It places the 77 GHz peak at
84.3 GHz at tt, 81.7 GHz at ss_cold, 79.7 GHz at ss_hot and 87.0 GHz at
ff_hot, and predicts a worst S21 of 9.70 dB over 77 to 81 GHz (ss_hot,
81 GHz) and 18.2 dB at 24 GHz. sp77 at ss_hot gives 9.37 dB. A
loaded Q of 4.5 predicted 8.54 dB. The coupling capacitor of the buffer
stays at 600 fF.

S-parameters, noise and headroom at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Benches sp24, sp77, noise24 and noise77 of the sign-off run, 77 to 81 GHz
and 24.00 to 24.25 GHz in their own modes:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - S21 at 24 GHz (dB)
     - 21.76
     - 20.29
     - 17.70
     - 22.31
   * - S21 over 77 to 81 GHz (dB)
     - 16.56
     - 14.87
     - 9.37
     - 16.89
   * - S11, 24 GHz port (dB)
     - -13.33
     - -11.83
     - -8.82
     - -14.42
   * - S11, 77 GHz port (dB)
     - -14.86
     - -14.09
     - -14.85
     - -15.19
   * - S22, 24 GHz mode (dB)
     - -8.34
     - -7.30
     - -7.56
     - -9.99
   * - S22, 77 GHz mode (dB)
     - -9.13
     - -10.93
     - -8.18
     - -8.35
   * - NF over 77 to 81 GHz (dB)
     - 6.62
     - 6.55
     - 9.41
     - 7.19
   * - NFmin over 77 to 81 GHz (dB)
     - 6.57
     - 6.48
     - 9.33
     - 7.15
   * - NF at 24 GHz (dB)
     - 2.79
     - 2.60
     - 4.23
     - 3.18
   * - Rollett K, 77 GHz mode
     - 15.4
     - 22.9
     - 27.7
     - 11.5

The noise figure over 77 to 81 GHz now misses 7 dB at ff_hot too (7.19 dB),
where the first cut's schematic gave 5.25 dB. The load centred for the
corners puts the 77 GHz peak at 84 GHz at tt and 87 GHz at ff_hot, above
the band, so the load impedance at 77 GHz is lower there and the buffer's
noise counts for more. The output match also takes up to 1.4 dB of gain in
front of the buffer. S22 of the 24 GHz band
has the least margin, 0.30 dB at ss_cold.

The large bench gives a least Vce of the active input device of 0.330 V at
ss_cold (24 GHz case), 0.496 V at tt and 0.468 V at ss_hot, and a peak Vce
over every npn13G2 of 1.380 V at ff_hot (1.301 V in power-down with both
tones at the ports). The function bench amplifies
both bands at every corner, with 10.1 dB at 79 GHz and 17.5 dB at 24.1 GHz
at ss_hot in its transient, and the band change settles in 39 to 72 ns.

Noise figure at ss_hot
~~~~~~~~~~~~~~~~~~~~~~

Review finding 11. ``make noise-record`` (noise77 at ss_hot, then
``tools/noise_breakdown.py`` on the integrated noise of each device over
100 MHz at each band edge) gives an NF of 9.41 dB over 77 to 81 GHz. The
same run's two-port .sp noise analysis, referred from 398 K to 290 K, gives
the whole amplifier's NFmin as 9.33 dB, so no input match brings the row
to 7 dB. The added noise splits as follows:

.. list-table::
   :header-rows: 1

   * - Group
     - 77 GHz
     - 81 GHz
   * - input device (cascode77 input units)
     - 17.0 %
     - 19.0 %
   * - input cascode
     - 21.9 %
     - 27.3 %
   * - base feed and bias switch
     - 1.1 %
     - 1.4 %
   * - coils (Lg, Le, L1, L2, peaking and match)
     - 9.5 %
     - 10.5 %
   * - load shunts
     - 2.6 %
     - 2.7 %
   * - buffer units
     - 30.9 %
     - 21.7 %
   * - buffer cascode
     - 10.5 %
     - 11.3 %
   * - buffer bias and match
     - 4.8 %
     - 4.0 %
   * - idle 24 GHz path
     - 1.5 %
     - 1.9 %
   * - other
     - 0.3 %
     - 0.3 %

The first cut's schematic gave 8.16 dB at ss_hot. Extraction put 25.9 fF
of wiring on the middle node of cascode77, which keeps the cascode's share
at 22 to 27 percent against the input device's 17 to 19 percent, and the
load centred for the corners leaves less load impedance at 77 GHz, which
lifts the share of the buffer's units to 31 percent there. On the
schematic core at tt, the re-centred load alone took NF from 4.98 to 6.04 dB
(see ``doc/design_failures.rst``).

PTAT loop
~~~~~~~~~

Review finding 14. Bench bias_loop, double injection at MN1's gate in the
77 GHz mode:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 10 Hz
     - Unity-gain frequency
     - Phase margin
   * - tt
     - 55.9 dB
     - 13.7 MHz
     - 73.2 deg
   * - ss_cold
     - 54.4 dB
     - 11.2 MHz
     - 75.1 deg
   * - ss_hot
     - 42.2 dB
     - 11.1 MHz
     - 75.2 deg
   * - ff_hot
     - 55.0 dB
     - 15.7 MHz
     - 71.6 deg

A hand estimate at tt, from the net transconductance at MN1's gate
(0.265 mS, the Q1 path 3.1 times MP1's) and the 2.08 Mohm on the sense
node, gives 54.8 dB and about 15.6 MHz with 2.7 pF on that node.

Operating point of the second pass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Review finding 19. The supply current of the second pass agrees with the
transient's to five digits in every AC, noise and yield run of the sign-off
(sp77: 9.734, 6.429, 11.534 and 15.044 mA at tt, ss_cold, ss_hot and
ff_hot in both passes). The second pass converges by Newton only at ss_cold;
tt needs dynamic gmin stepping, ss_hot and ff_hot source stepping. A first
pass started from a zero-current nodeset still ends in the running state
at tt and ss_hot, and with the stored first-pass current set 1.4 percent
off by hand the check fires (runs by hand, not kept).

Crossings
~~~~~~~~~

``make crossings`` runs each block's shortest bench at four crossings of
the specification's ranges: slow and cold at 1.65 V (ss_cold_hv), fast and
hot at 1.35 V (ff_hot_lv), and passives against transistors at 27 C and
1.5 V (slow_passives: ff with res and cap wcs and hbt bcs; fast_passives:
ss with res and cap bcs and hbt wcs). Every bench gave its figures. All
rows are met there. power_77mode reads 19.2 mW at ff_hot_lv, a row that
the specification states at the typical corner only.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - slow_passives
     - fast_passives
   * - startup settle_us
     - 1.65
     - 1.31
     - 1.44
     - 1.50
   * - startup core_ua
     - 14.2
     - 29.4
     - 18.3
     - 22.2
   * - sp24 s21_min_db
     - 21.18
     - 21.66
     - 23.99
     - 19.55
   * - sp24 s11_max_db
     - -12.85
     - -12.98
     - -16.38
     - -11.16
   * - sp24 s22_max_db
     - -7.22
     - -9.97
     - -7.42
     - -9.83
   * - sp77 s21_min_db
     - 15.79
     - 16.48
     - 18.52
     - 13.56
   * - sp77 s11_max_db
     - -14.33
     - -15.17
     - -14.29
     - -15.04
   * - sp77 s22_max_db
     - -11.03
     - -8.41
     - -7.13
     - -11.55
   * - sp77 k_min
     - 22.0
     - 11.2
     - 12.8
     - 20.0
   * - sp77 off_gain_77g_db
     - -45.9
     - -44.0
     - -42.4
     - -46.9
   * - idle power_77_mw
     - 11.4
     - 19.2
     - 13.6
     - 15.8
   * - idle off_ic_max_ua
     - 0.54
     - 0.54
     - 0.54
     - 0.53
   * - idle idle_vce_max_v
     - 0.956
     - 0.957
     - 0.930
     - 0.917
   * - idle pd_current_ua
     - 13.0
     - 13.0
     - 26.7
     - 12.8

S22 of the 24 GHz band is the thinnest figure at the slow and cold
crossing (-7.22 dB) and against slow passives (-7.42 dB), and S22 of the
77 GHz band against slow passives (-7.13 dB). The power-down current at
slow_passives is twice that of the other crossings, because the buffer's
reference base keeps its charge (see ``doc/design_failures.rst``).

Model, decode input stage and compression
-----------------------------------------

The figures of this part that name the CI run come from the ``bash
.ci/run`` of 2026-12-23 05:14 to 05:54 UTC in a clean clone of commit
"Model bench runs its decks one after the other again, since a second
process per bench slowed the whole sign-off", whose
``build/signoff/*/spec/values.csv`` are the source of the results table in
the README and the datasheet. The drawn core is simulated from its
extracted layout there too. Runs named ``signoff sim`` or ``make`` were
made in the work tree, and each says on which cells.

Decode input stage
~~~~~~~~~~~~~~~~~~

Review finding 15. Each of band_sel and pd now passes one CMOS Schmitt
trigger. The block bench ``benches/blocks/decode_tb.sp`` sweeps each pin
slowly up and down through 1 kohm on the decode alone (``signoff sim``
runs in the work tree before commit "Model with its bench and testbench,
decode input stages with the mid-rail row, ...", schematic). The hand
figures use the square law with threshold voltages from a DC sweep of
single devices and leave out the body effect of the stacked device, which
is why they miss at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising threshold, hand / simulated (V)
     - Falling threshold, hand / simulated (V)
     - Hysteresis, simulated (V)
     - vcc/2 (V)
   * - tt
     - 0.914 / 0.921
     - 0.584 / 0.593
     - 0.329
     - 0.75
   * - ss_cold
     - 0.927 / 0.910
     - 0.403 / 0.438
     - 0.473
     - 0.675
   * - ss_hot
     - 0.859 / 0.856
     - 0.522 / 0.555
     - 0.300
     - 0.675
   * - ff_hot
     - 0.880 / 0.973
     - 0.797 / 0.723
     - 0.250
     - 0.825

vcc/2 lies inside the hysteresis window at every corner, so a pin held at
mid-rail keeps the last mode. The same block bench, run with plain
``ngspice -b`` on copies that set the crossing's MOS corner, temperature
and supply, keeps vcc/2 inside the window at the crossings too: 0.615 to
1.021 V against 0.825 V at ss_cold_hv, 0.581 to 0.818 V against 0.675 V at
ff_hot_lv, and 0.607 to 0.898 V (ff) and 0.573 to 0.947 V (ss) against
0.75 V at 27 C and 1.5 V, where the passives' crossings leave the decode,
which has no resistor or capacitor, at the plain MOS corners. The enables
are off their rails for 8 to 13 ns of the 40 us sweeps, during edges only. The idle bench holds band_sel at vdd/2
through its 1 kohm from 5 to 7 us, entered from the 24 GHz mode, and
counts the enabled paths (row decode_midrail). In the CI run it counts exactly one at every corner, also in the runs at
125 C of the row off_path_ic. The idle bench at the four crossings of
``make crossings`` (``signoff sim benches/crossings/dasl_crossings.toml
idle``, in the work tree with the committed decode) also counts exactly one
at each crossing and in its 125 C run. Its other figures there equal those
of the crossing table above to the digits printed there.

The planted decode fault (``tests/faults/decode_nor24_from_pin.patch``,
both gates of NOR24 on the band_sel pin) gave no enabled path at tt,
ss_cold and ff_hot and one at ss_hot, in ``signoff sim`` runs of the idle
bench on a patched copy in the work tree. In the 24 GHz mode with a
mid-rail pin, en24_b rises while en24 is high, and the hold-down switch
turns the 24 GHz path off. The same slip on NAND77 is not caught by this
row, because the hold-down of the 77 GHz path wins.

Model fit
~~~~~~~~~

The model bench fits the SystemVerilog model to the transistors at each
corner and runs it in Icarus at the 41 points of S21 from 77 to 81 GHz.
In the CI run (the model's columns are in the datasheet) its largest gap to the transistors over 77 to 81 GHz is
0.003 dB at tt, 0.004 dB at ss_cold, 0.008 dB at ss_hot and 0.005 dB at
ff_hot, and over 24.00 to 24.25 GHz at most 0.043 dB. The bench took 459
to 793 s of CPU a corner there (329 to 621 s in the CI run before it, with
the same bench). In its runs in the work tree the compression run took 159
to 244 s of that and the transistor decks 94 to 318 s.

The planted load fault (``tests/faults/load_c1_short.patch``, C1 drawn
9.45 um long instead of 19.45 um, 278 fF instead of 571 fF) moves the upper
pole of the load. sp77 on a patched copy, in ``signoff sim`` runs in the
work tree, puts the 77 GHz peak at 90.25 GHz with 10.09 dB at tt (81.75 GHz
and 18.33 dB without the fault) and 85.0 GHz with 3.03 dB at ss_hot
(76.25 GHz and 10.86 dB), from 161-point sweeps over 60 to 100 GHz rerun
from each run's second-pass deck. S21 over 77 to 81 GHz falls to 4.08,
3.72, 0.74 and 3.39 dB at tt, ss_cold, ss_hot and ff_hot, so the row
s21_77g catches it at every corner. The model bench at tt on the same
patched copy (``signoff sim signoff/dasl.toml model --corner tt``) fits the
parameters below and then stops with an error, because the amplifier no
longer compresses by 1 dB within the levels of the compression deck, which
end at -14 dBm.

.. list-table::
   :header-rows: 1

   * - Model parameter at tt
     - Without the fault (CI run)
     - With C1 drawn 9.45 um long
   * - f0_77_ghz
     - 81.64
     - 83.56
   * - gain_77_db
     - 18.32
     - 7.71
   * - q_77
     - 6.02
     - 6.95
   * - nf_77_db
     - 6.62
     - 13.95
   * - f0_24_ghz
     - 25.30
     - 29.47
   * - gain_24_db
     - 22.62
     - 18.20
   * - q_24
     - 4.39
     - 1.78
   * - ip1db_dbm
     - -19.72
     - no figure

The fit over 77 to 81 GHz places f0 of the faulty circuit at 83.6 GHz
while its transistor peak is at 90.25 GHz, because a band-pass fitted to
the band alone is not held outside it.

Compression sweep at 79 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make p1db-sweep`` runs the bench p1db_sweep at each corner in 77 GHz mode,
with a tone at 79 GHz stepped in 1 dB steps from -30 to -10 dBm of available
power after a reference at -40 dBm, 40 cycles a level, from the settled
bias. The gain is that of the fundamental at rfout into the mixer input
model over the last 30 cycles of each level, and the input P1dB is
interpolated where the gain has fallen 1 dB below the reference gain. The
sweep ran in the work tree on 2026-12-23 with the cells and the
compression deck of commit "Model with its bench and testbench, decode
input stages with the mid-rail row, ...", schematic with the extracted
core. Every corner gave a figure. ff_hot misses the stretch row's -20 dBm,
because its gain is the highest of the four while its output P1dB is no
higher than at ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at -40 dBm (dB)
     - Input P1dB (dBm)
     - Output P1dB (dBm)
   * - tt
     - 17.78
     - -19.70
     - -2.92
   * - ss_cold
     - 14.93
     - -18.87
     - -4.94
   * - ss_hot
     - 9.71
     - -15.82
     - -7.11
   * - ff_hot
     - 18.59
     - -22.55
     - -4.96

Touchstone files
~~~~~~~~~~~~~~~~

``make touchstone`` ran in the work tree on 2026-12-23 on the same cells
and wrote eight three-port files, both modes at the four corners, from the
.sp runs of sp24 and sp77, each with 110 frequencies from 1 to 105.9 GHz.
They are not committed. Their S21 at tt (21.76 dB over 24.00 to 24.25 GHz
in the 24 GHz mode, 16.56 dB over 77 to 81 GHz in the 77 GHz mode) equals
the CI run's.

Wall time of CI
~~~~~~~~~~~~~~~

The CI run took 2408 s on 8 cores: 20 s for
``signoff run signoff/dasl_core.toml`` and 2322 s for ``signoff run
signoff/dasl.toml``, of which 1974 s for the rows and 347 s for the three
planted circuit faults, which run after the rows. The CI run before it, on
commit "Model with its bench and testbench, decode input stages with the
mid-rail row, ...", gave the same figures to the last digit of every
values.csv entry in 2085 s (1683 s for the rows), so the machine's spread
between runs is about 15 percent. A later CI run on commit "Touchstone
writer reads sp.dat through the two-port check's wrdata reader instead of
its own copy" gave the same values.csv again in 2761 s (2304 s for the
rows). All three are over the 30 minutes that CI aims at. The model bench (7.6 to 13.2 CPU minutes a corner in the later run),
the function bench and the large bench are the longest runs.

First cut: the schematic
------------------------

The figures of this part are from the schematic of the first cut, from the
``signoff run signoff/dasl.toml`` of 2026-12-22 18:10 UTC on the netlists of
commit "Operating point by Newton from a transient nodeset".

Large input at ss_cold on the first cascode schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~

Review finding 4. noise77 gives 8.16 dB at ss_hot over 77 to 81 GHz
(7.8 dB at 77 GHz rising to 8.16 dB at 81 GHz) against 7 dB, and 4.82 dB at
tt. The row is unmet and pending. ``doc/design_failures.rst`` holds the
attempts.

S21 of both modes at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Review finding 3. sp24 gives at least 16.98 dB over 24.00 to 24.25 GHz and
sp77 at least 10.44 dB over 77 to 81 GHz at ss_hot, against 12 dB and 8 dB.
The function bench's transient gives 17.0 dB at 24.1 GHz and 11.3 dB at
79 GHz at the same corner.

PTAT core at ss_cold
~~~~~~~~~~~~~~~~~~~~

Review finding 9. The startup bench at ss_cold (``signoff sim
signoff/dasl.toml startup --corner ss_cold``, same netlists) gives a core
current of 14.17 uA and a least collector-base voltage of 0.126 V on the
Q1 group (its collector is the sense node, its base the diode group's base
and collector, so the diode group itself has 0 V). The core settles in
1.74 us. At ss_cold the collector-base junction of Q1 is therefore reverse
biased by 0.126 V, which keeps it out of saturation, but the margin is thin.

Wall time of the whole sign-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Review finding 5. The ``signoff run`` above took 325 s of wall time on
8 cores, with the planted fault's runs taken from the tool's cache of an
earlier run. Run alone, the fault's runs of the startup bench at four
corners took 308 s. On a clean clone with an empty HOME, ``bash .ci/run`` printed a wall
time of 334 s for its ``signoff run``, which ended in SIGNOFF OPEN.
