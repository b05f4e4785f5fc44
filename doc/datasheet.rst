DASL datasheet
==============

DASL is a dual-band low-noise amplifier for the receive path of an
automotive FMCW radar on IHP SG13G2. It amplifies 24.00 to 24.25 GHz from
``rfin24`` or 77 to 81 GHz from ``rfin77`` into one 50 ohm mixer port, and
``band_sel`` chooses the band. It runs from 1.35 to 1.65 V over -40 to
125 C and needs 10 uA of bias current at ``ibias``. Nothing is trimmed.
The receive chain ``dasl_rx`` adds a W-band quasi-subharmonic mixer behind
that port, with one IF port for both bands; its first cut is described at
its own section below.

Every figure on this page comes from the ``bash .ci/run`` of 2026-12-25
06:39 to 06:49 UTC on a clean clone of commit 15b3536 ("Model default
ip1db_dbm at the tt fit of the core with its substrate tie strips"), with
an empty HOME, unless it names another run. The LNA's plots below were
drawn from its run folders and from ``make p1db-sweep`` in the same clone
(``doc/runs.rst``). The drawn
cells (cascode24, cascode77, bias_switch and output_buffer) are simulated
there from their extracted layout, with capacitance only, and every other
cell from its schematic (xschem netlists, estimated wire loads, lumped coils
of Q 15). Every bench feeds vcc through a 0.5 nH, 0.2 ohm bond wire, and
the isolation, K and 24 GHz figures depend on it.
The table of results names the source of each figure. Model figures are
those of the SystemVerilog model, fitted to the same transistors at each
corner.

How it works
------------

Each band has its own cascode input stage. An npn13G2 input device with
emitter and base coils matches the port to 50 ohm, under common-base units
whose base sits at vcc: one over each of the eight input units of the
77 GHz path, and two over each of the four of the 24 GHz path, which takes
the largest input at 24.1 GHz. Each common-base unit is drawn directly
over the unit that it serves. Both cascodes drive one load node. The load
is a fourth-order ladder, L2 (35.2 pH) from the load node to a middle node,
L1 (49.9 pH) from there to vcc, C1 (635 fF) on the middle node and a small
C2 on the load node, with rppd shunts that set a loaded Q of about 5. Its
values come from ``tools/load_design.py``, which takes the load node's
capacitance and loss from the extracted core and buffer at all four
corners and centres each band for the best S21 at its edges at the worst
corner.

A band is selected by bias alone, and no switch sits in the RF path.
``band_decode`` passes ``band_sel`` and ``pd`` through one CMOS Schmitt
trigger each and turns their outputs into enables for two ``bias_switch``
cells. The active one mirrors about 1.2 mA from the PTAT cell into its path's
two reference units, whose base voltage feeds the input base through
5 kohm. The idle one turns its mirror off at the gate and holds the idle
input base at ground through an nmos. The idle cascode's middle node keeps
a 0.5 uA sink from ``ibias``, so that the idle input device never sees the
full supply.

The output buffer is a cascode of five common-emitter units under five
common-base units, biased from the PTAT cell through two reference units.
It takes the load node through 600 fF. Its collector load is 15 ohm in
series with a 240 pH peaking coil. A 70 fF series capacitor with a 290 pH
coil and a 2 kohm shunt behind 200 fF at the collector match the output to
50 ohm while the collector keeps its high impedance.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Description
   * - rfin24
     - 24 GHz input, 50 ohm, AC coupled
   * - rfin77
     - 77 to 81 GHz input, 50 ohm, AC coupled
   * - rfout
     - output into the mixer input (50 ohm with 10 fF), AC coupled
   * - vcc, gnd
     - 1.35 to 1.65 V supply, and ground
   * - ibias
     - 10 uA into the pin whenever vcc is present
   * - band_sel
     - 0 selects 24 GHz, 1 selects 77 to 81 GHz (CMOS levels of vcc)
   * - pd
     - 1 powers down every branch except the keep-alive sinks (at -40 C
       with fast devices the buffer's base hold also stays on)

Modes
-----

.. list-table::
   :header-rows: 1

   * - band_sel
     - pd
     - Mode
     - Active branches
   * - 0
     - 0
     - 24 GHz
     - PTAT bias, cascode24, output buffer, keep-alive sinks
   * - 1
     - 0
     - 77 GHz
     - PTAT bias, cascode77, output buffer, keep-alive sinks
   * - any
     - 1
     - power-down
     - keep-alive sinks and their ibias mirror (at -40 C with fast devices
       also the buffer's base hold)

A band change moves only bias nodes, so it settles with the base feed
resistor and the bias decoupling. In the function bench the 77 GHz input
base settles to within 2 percent 57.4 ns after band_sel rises at tt
(78.0 ns at ss_cold, 53.5 ns at ss_hot, 42.7 ns at ff_hot). The time
constants of the model below come from the input device's current, which
follows the base with some delay (tau_band 13.81 to 22.60 ns, tau_pd 115 to
203 ns over the corners). Both pins have about 0.3 V of
hysteresis at tt, and a level held between the thresholds keeps the last
mode (row decode_midrail).

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vcc
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - typical
     - 1.5 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.35 V
     - -40 C
     - worst case
   * - ss_hot
     - slow
     - 1.35 V
     - 125 C
     - worst case
   * - ff_hot
     - fast
     - 1.65 V
     - 125 C
     - best case

Results
-------

Each row is held at every corner unless the specification names fewer.
off_path_ic is taken at 125 C with each corner's process and supply, the
power rows at tt, the yield at ss_cold over 40 fixed-seed mismatch samples
and the breakdown rows at ff_hot. The largest input is -10 dBm of available
power at the active port. vce_input_min, vce_peak and vce_peak_powerdown are
taken at that level, and at 0 dBm vce_peak and vce_input_min are not met.
At fast, -40 C and 1.65 V the output buffer's common-base units exceed
1.6 V with the largest input. Margin is the distance from the worst
figure to its limit, negative where the row is missed. Rows marked own are
the project's own, in addition to the specification's.

.. include:: datasheet_results.rst

All rows of the LNA are met except nf_77g, which misses 7 dB at ss_hot (8.72 dB)
and stays on the pending list. It meets 7 dB at the other three corners
(6.32 dB at ff_hot). The whole amplifier's NFmin at ss_hot is 8.64 dB, so
no input match reaches 7 dB there. The noise budget in ``doc/runs.rst``
shows why no change within the topology does: the input device, its
cascode, the coils and the base feed alone take most of what 7 dB allows,
and the buffer's own input loss keeps the load resistance low. The
stretch row ip1db_79g misses -20 dBm at ff_hot (-22.25 dBm) and, by
0.04 dB, at tt, where the gain is highest. The supply power at ff_hot, a
corner at which the specification sets no power limit, is 21.4 mW in the
24 GHz mode and 27.2 mW in the 77 GHz mode (idle bench), and 12.7 uA flow from the
supply in power-down at tt, 10 uA of them into ibias, and more at -40 C
with fast devices. Of the 40 mismatch samples at ss_cold, the least S21 is
14.41 dB over 77 to 81 GHz and 16.41 dB at 24 GHz. The planted faults (a
start-up leg that never releases, a reference unit's base strap left off
in the layout, a NOR24 gate taken from the band_sel pin, and C1 of the
load drawn 10.52 um long instead of 20.52 um) each fail their row. The
mixer's rows are described in their own section below.

Out-of-band gain
----------------

The shared load keeps both of its poles in either mode, so the active path
also has gain at the other band. In the 77 GHz mode the path from rfin77
peaks near 25 GHz, above its own in-band gain at every corner, and a mixer
behind rfout sees it. In the 24 GHz mode the path from rfin24 keeps 5.8 dB
of gain at 77 to 81 GHz at ff_hot, the most of the four corners, and more
at fast and -40 C. No row of the specification limits either,
and the figures below come from the two-port check of the sp24 and sp77
runs of the same CI run, on the extracted core and buffer. The 77 GHz mode's peak is
taken over 20 to 30 GHz in 25 MHz steps.

.. include:: datasheet_out_of_band.rst

Receive chain with the mixer (first cut)
----------------------------------------

``dasl_rx`` puts the W-band quasi-subharmonic mixer (Millimeter-Wave CMOS
Front-End Components Design, chapter 8) behind ``rfout``, so that either
antenna port reaches one IF port. One mixer serves both bands, with the LO
at a quarter of the RF. Two sg13_lv_nmos switches in series carry the RF to
a hold capacitor, their gates on the two phases of a differential LO around
a common bias, so both conduct only near the crossings, twice per LO
period. The hold node samples the RF at 2 f_LO, and the second harmonic of
that sampling converts the RF to ``|f_RF - 4 f_LO|``. A second pair with its LO
phases exchanged cancels the odd LO harmonics at the input. The gates are
biased from a replica switch, one switch finger as a diode at 90 uA from the
PTAT line, so that the window follows the switches' own threshold, and each
LO phase is terminated at the gates in 50 ohm of rppd through 0.4 pF.

The input network (``mixer_input`` and three coils) matches the LNA's
output to the switches' sampled input in both bands. It carries a series
trap at 39.5 GHz, twice the 77 GHz mode's LO, at the switches' side, and a
70 ohm damping branch with a tank at 79 GHz that halves the switches'
resistance at 24 GHz only, so that the LNA's largest output keeps the thin
oxide under its 1.2 V. The IF amplifier is an npn gain stage into a
class-A shunt-feedback output of eight npn units against a pmos pull-up,
biased from the PTAT line, with 14.3 dB of gain into 50 ohm and an output
resistance near 50 ohm. It is bipolar because an FMCW IF lies between kHz
and tens of MHz, where MOS flicker noise would dominate.

.. list-table::
   :header-rows: 1

   * - Pin
     - Description
   * - lo_p, lo_n
     - differential LO, 100 ohm, at most +6 dBm available; 19.25 to 20.25
       GHz in the 77 GHz mode, 6.00 to 6.06 GHz in the 24 GHz mode
   * - ifout
     - IF into 50 ohm, AC coupled off chip, 1 MHz to 1 GHz (the IF
       amplifier's own corners are 0.28 MHz and 5.25 GHz in its block bench,
       ``doc/runs.rst``)

The rows below are the project's own and are judged at tt in this first
cut, from ``benches/mixer77``,
``mixer24``, ``chain77`` and ``chain24`` (the thin oxide at ff_hot, benches
``oxide`` and ``oxide24``), of the same CI run as the rest of this page,
with the mixer from its schematic and, in the chain, the drawn core and
buffer from their extracted layout. The mixer alone is driven from a 50 ohm
source and biased by the IP's own decode and PTAT cell. Each gain comes from two
paced transients with opposite RF phase, subtracted, with the LO at +6 dBm
through its 100 ohm source and the IF at 1 GHz (79 GHz, LO 19.5 GHz) or
100 MHz (24.1 GHz, LO 6 GHz). The match comes from the port's voltage and
current at f_RF in the same runs, and the LO leakage from their half-sum at
f_LO, 2 f_LO and 4 f_LO into the 50 ohm at the mixer's input.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Source
   * - Mixer conversion gain at 79 GHz, LO 19.5 GHz (mixer_gain_77g)
     - at least 2 dB
     - 3.19 dB
     - schematic mixer
   * - Mixer conversion gain at 24.1 GHz, LO 6 GHz (mixer_gain_24g)
     - at least 2 dB
     - 7.72 dB
     - schematic mixer
   * - Chain gain from rfin77 at 79 GHz (chain_gain_77g)
     - at least 10 dB
     - 21.33 dB
     - extracted core and buffer, schematic mixer
   * - Chain gain from rfin24 at 24.1 GHz (chain_gain_24g)
     - at least 14 dB
     - 27.12 dB
     - extracted core and buffer, schematic mixer
   * - Mixer input match at 79 GHz (mixer_match_77g)
     - at most -10 dB
     - -21.94 dB
     - schematic mixer
   * - Mixer input match at 24.1 GHz (mixer_match_24g)
     - at most -10 dB
     - -13.34 dB
     - schematic mixer
   * - LO at the mixer input, worst of f_LO, 2 f_LO, 4 f_LO, LO 19.5 GHz (lo_leak)
     - at most -40 dBm
     - -53.48 dBm
     - schematic mixer
   * - The same with the LO at 6 GHz (lo_leak_24g)
     - at most -40 dBm
     - -49.20 dBm
     - schematic mixer
   * - Chain input P1dB at 79 GHz minus the LNA's own (chain_p1db_margin)
     - at least -1 dB
     - -7.29 dB (pending)
     - extracted core and buffer, schematic mixer
   * - Highest thin-oxide voltage, 77 GHz mode, at ff_hot (thin_oxide_peak)
     - at most 1.2 V
     - 1.137 V
     - extracted core and buffer, schematic mixer
   * - The same in the 24 GHz mode, at ff_hot (thin_oxide_peak_24g)
     - at most 1.2 V
     - 1.173 V
     - extracted core and buffer, schematic mixer
   * - IF amplifier's closed-loop peaking, 1 MHz to 20 GHz (if_peaking)
     - at most 1 dB
     - 0.05 dB
     - schematic mixer
   * - Mixer supply power with the LO running (mixer_power)
     - at most 10 mW
     - 9.11 mW
     - schematic mixer
   * - DSB noise figure estimate at 79 GHz and 24.1 GHz
     - none
     - 27.3 and 32.9 dB at 79 GHz, 29.3 and 26.7 dB at 24.1 GHz (two estimates each)
     - estimate from the schematic mixer

The chain's input P1dB at 79 GHz is -28.60 dBm, 7.29 dB under the LNA's
own in the same run (levels 6 dB apart; the 2 dB sweep gives -7.45 dB), so
the mixer compresses first and the row chain_p1db_margin is pending. The
thin-oxide rows are judged at ff_hot, as planned, and met there; run at tt
(``make results``) the same benches give 1.247 V in the 77 GHz mode and
1.318 V in the 24 GHz mode, over the 1.2 V rating, so the largest input is
not yet safe for the switches at every corner (pending). The LNA's output near its P1dB swings the
switches' input by more than the gates' overdrive, about 0.1 V, and the LO
swing that would widen it is bounded by the thin oxide. Conversion across
each band and the chain's compression sweep come from ``make
mixer-records`` (``doc/runs.rst``).

ngspice has no periodic noise analysis, so the mixer's double-sideband
noise figure is an estimate (``tools/mixer_noise.py``): the switches'
conductance over one LO period from a transient, the hold node's
capacitance, the input network's source resistance and the IF amplifier's
input noise give the hold node's noise with every folded band counted,
against the source's noise in the two sidebands around 4 f_LO. The
estimate is given twice, with the signal of the conductance model and with
the conversion that a transient from an ideal source measures, which is
5.6 dB lower at 79 GHz, because the switch is slow at RF, and 2.7 dB higher
at 24.1 GHz. The input network's own loss is left out, which at 24.1 GHz,
with the damping branch, makes the estimate low by several dB. The IF
amplifier's input noise, mostly its emitter resistors, dominates, and it is
high enough to add about 5 dB to the chain's noise figure at 79 GHz behind
the LNA's gain. The method and its figures are in ``doc/runs.rst``.

.. figure:: img/mixer_conversion.png

   Mixer conversion gain from a 50 ohm source at its input to ifout at tt,
   schematic, across the 24 GHz band (LO near 6 GHz) and 77 to 81 GHz (LO
   near 19.5 GHz), from ``make mixer-records``. The dashed line is 2 dB.

Behavioural model
-----------------

``model/dasl.sv`` is a real-number SystemVerilog model of DASL for
top-level simulations of the receiver. Each band is a second-order
band-pass with its own centre frequency, peak gain and Q, and noise from
the band's noise figure is added at its input. The sum of both paths
passes through a Rapp curve (smoothness 2) at the output, set so that a
79 GHz tone is 1 dB down at the input P1dB. A band change and a release
from power-down or supply loss each move a first-order weight on each
path, with the time constants tau_band and tau_pd. Power-down is
immediate.

The RF ports carry the port voltage with a 50 ohm source and load, so S21
is rfout/rfin for matched ports, and an amplitude a is an available power
of a²/100 W. The model runs on a fixed step of 0.25 ps (parameter step_fs).
Each band-pass is the bilinear transform of G(w0/Q)s/(s² + (w0/Q)s + w0²),
prewarped at f0. The added noise is Gaussian ($dist_normal with the
parameter seed), of variance (F-1)kT0·50/(2·step), so the source's own
noise is left to the driver.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - rfin24, rfin77
     - input real (V)
     - port voltage of the RF inputs
   * - rfout
     - output real (V)
     - voltage across the 50 ohm load
   * - vcc, gnd
     - input real (V)
     - no output while vcc - gnd is below vcc_min (1.2 V)
   * - ibias
     - input real (A)
     - no output while ibias is below ibias_min (5 uA)
   * - band_sel
     - input logic
     - 0 selects 24 GHz, 1 selects 77 GHz, X or Z selects neither
   * - pd
     - input logic
     - 1, X or Z powers down, and the output is exactly 0

The model bench (``tools/model_bench.py``) fits the parameters at each
corner from the transistors. f0, gain and Q of the 77 GHz band are a
minimax fit in dB to 9 points from 77 to 81 GHz and are checked against 41,
and those of the 24 GHz band are fitted to 11 points from 23 to 25.5 GHz and
checked over 24.00 to 24.25 GHz. The noise figure is the largest over each
band, the input P1dB comes from the same compression deck as the p1db
bench, and tau is the 2 percent settling time of the active input device's
current divided by ln 50. The model's defaults are the tt column, to its
four significant digits. At tt the bench runs the model again with its
defaults at the same tones, and the rows model_defaults_gain,
model_defaults_level and model_defaults_settling hold them to that fit.

.. include:: datasheet_model.rst

The model does not cover the active port's gain outside its own band
(17.39 dB from rfin77 over 24.00 to 24.25 GHz in the 77 GHz mode at tt, see above), the input
and output match, reverse isolation, leakage from the idle port, or the
decay of the gain after pd rises. It compresses at its output, so the
24 GHz band compresses at the same output level as the 77 GHz band, which
has not been compared with the transistors.

Plots
-----

The plots are drawn by ``tools/plot_datasheet.py`` (``make
datasheet-plots``) from the run folders of the run of 02:15 UTC named at
the top of this page, whose LNA figures are the same, and from the
compression sweep recorded in ``doc/runs.rst``, and each names its source
in its caption line.

.. figure:: img/sparams_24mode.png

   S21, S11 and S22 of the 24 GHz mode from 1 to 110 GHz at the four
   corners, with the band enlarged.

.. figure:: img/sparams_77mode.png

   S21, S11 and S22 of the 77 GHz mode from 1 to 110 GHz at the four
   corners, with the band enlarged.

.. figure:: img/noise.png

   Noise figure over both bands at the four corners, from the benches
   noise24 and noise77 (source at 290 K). The limit is 7 dB over 77 to
   81 GHz, and the stretch goal 4.5 dB at 24 GHz.

.. figure:: img/compression.png

   Output power and gain against available input power at 79 GHz in the
   77 GHz mode, from ``make p1db-sweep`` (1 dB steps).

.. figure:: img/dasl_core_layout.png

   The drawn cells (cascode24, cascode77, bias_switch and output_buffer), from the GDS of
   ``make layout``, drawn by ``tools/render_layout.py``. The nmos rows of
   bias_switch and output_buffer have a substrate tie strip along their
   left side, so that no part of their N+Activ lies over 20 um from a tie
   (LU.b; ``make latchup-ties`` puts every part within 10 um).
