Design failures
===============

Each entry is a failure met while building DASL, with its cause and the fix.
Figures are from ``signoff sim`` at the corner named, on the schematic of
every cell unless an entry says that the drawn core was extracted.

Load design: the C1 to C2 condition of the plan is inverted
-----------------------------------------------------------

The plan asks for C1 at most about 2.2 times the total C2. Solving the pole
sum and product of the ladder for L1 gives a real root only while
C2/C1 is at most (r + 1/r)^2/4 - 1, with r the ratio of the two pole
frequencies, which is 2.24 for 24.125 and 79.5 GHz. C1 must therefore be at
least 0.45 times the total C2, and a large C1 is the easy side.
``tools/load_design.py`` checks the condition in this form and the test
``test_load_design.py`` covers both sides of it.

Load design: upper pole at 80 GHz loses too much at the corners
---------------------------------------------------------------

With the upper pole at 80 GHz the corner report of ``load_design.py`` gave a
fall of 1.52 to 1.62 dB at 77 GHz with all capacitance at 1.1 times nominal,
against the 1.5 dB allowed. Moving the pole to 79.5 GHz centres the band and
brings the worst fall to 1.41 dB.

PTAT core current 3 percent high
--------------------------------

The first R1 of the delta-Vbe core gave 20.6 uA at tt. R1 was lengthened to
5.15 um, which gives 20.0 uA.

Start-up bench printed an empty figure
--------------------------------------

The startup bench printed ``settle_us =`` with no value when a measure
failed, which reads as a garbled figure rather than a missing one. Each
measure is now preset and tested, and the line is printed only with a value.

Operating point of the whole IP does not converge
-------------------------------------------------

With the PTAT loop, its start-up switch and the decode gates together,
ngspice's gmin and source stepping failed at every corner from a zero
start, and its default transient operating point (100 ns steps) stopped
with "timestep too small". Each block alone converged. Two changes made the
operating point reliable. The option rshunt=1e10 gives every node a 10 Gohm
path to ground, which passes 0.15 nA at 1.5 V and no figure notices. The AC,
noise and yield benches then run in two passes: a 5 us transient at full
supply with 1 ns steps (``optran 0 0 0 1n 5u 0``) starts the PTAT core, its
node voltages become the nodeset of a copy of the deck
(``tools/second_pass.sh``), and the second pass finds the DC operating
point by Newton with gmin stepping from there, and refuses it when the PTAT
mirror gate is not pulled down.

The first version stopped after the transient operating point. Its node
voltages were right, but the small-signal state it left behind was not:
S21 at 24 GHz moved by up to 2.5 dB with the transient's step, and with a
resistor-and-source input instead of a port the noise bench read 13.8 dB
instead of 2.9 dB at tt, because the input no longer showed its match. The
same deck from the Newton operating point gives 22.2 dB and 2.9 dB, in line
with the function bench's transient gain.

Large bench stalls at ff_hot
----------------------------

At ff_hot the 24 GHz case of the large bench stopped with "timestep too
small" 0.8 ns into the tone, in the buffer's common-base device, which the
-10 dBm input drives deep into saturation. Changing the integration method
or loosening reltol did not help. A step limit of 1/100 of the period
instead of 1/40 does, and the 24 GHz case now runs at that step.

Input P1dB transient stalls in the buffer cascode
-------------------------------------------------

With the cascode buffer, the p1db bench stopped with "timestep too small"
in the buffer's common-base device at tt (22 ps into the -16 dBm level,
after almost 7 minutes of CPU) and at ff_hot, where the collector swing
drives that device into saturation. Tighter breakpoints (1/28 to 1/64
period), method=trap, a looser reltol and more iterations did not help. The
cause was the bench's time stepping and not the circuit. The tone ran
inside the same transient as the 4 us of settling, whose maximum step of
1 ns, with a pacing breakpoint every 1/32 period, let the step collapse to
1e-21 s. The bench now works like the large bench. A 3 us settling run is
written out as the nodeset of a copy of the deck, whose tone run solves its
operating point from it and steps at most 1/32 period with no breakpoints.
A run at tt from the same nodeset then completed with a shortest step of
147 fs, and the bench gives a figure at every corner (-22.63 dBm at ff_hot,
a miss of the stretch row, see ``doc/runs.rst``). The bench measures
compression against a -40 dBm reference level, so that a gain already
compressed at the lowest level (0.32 dB at -24 dBm at ss_cold) is not taken
for the small-signal gain.

Planted start-up fault reads as a broken bench
----------------------------------------------

The startup bench printed an error and no figure when the start-up leg
never released, so the planted fault of a leg that stays on showed up as a
bench that could not run rather than as a missed row. A leg or core current
that has not settled by the end of the run now reads as an infinite settling
time, with a note, so that the row fails.

Common-emitter buffer loads the shared load
-------------------------------------------

The first buffer (four units at 1.1 mA, 12 ohm degeneration, 100 ohm collector
resistor) gave S21 of 5.8 dB at 77 to 81 GHz at tt against the 8 dB limit.
Probing the load node with the load network removed showed why. The buffer's
Miller capacitance and the real part of its input put 52 fF and 12 mS
(83 ohm) on the load node at 80 GHz, against 82 fF and 2.8 mS from both
cascodes together, so the upper resonance could not reach a loaded Q of 4
and the load node gave 28 ohm instead of 40. The buffer was made a cascode
(five common-emitter units under five common-base units with their bases at
vcc), which halves its input loss.

Cascode buffer saturates at ss_hot
----------------------------------

With the cascode buffer and the 100 ohm collector resistor, the common-base
device was left 0.21 V at ss_hot, because the PTAT current grows by a third
at 125 C while its Vbe falls to 0.7 V. S21 at 77 GHz fell to 4.4 dB at
ss_hot. The collector resistor was cut to 30 ohm and the series peaking coil
raised to 450 pH, so that the collector still sees a high impedance at
79 GHz. The match coil was raised to 200 pH to match that impedance to
50 ohm. The common-base device now keeps 0.61 V at ss_hot, and S21 over 77 to
81 GHz went to 17.8 dB at tt and 11.1 dB at ss_hot.

Shunt resistors of the load add noise
-------------------------------------

With the cascode buffer the load node carries less loss (125 fF, and 9.3 mS
at 80 GHz instead of 24 mS), so ``load_design.py`` at a loaded Q of 4 put a
326 ohm shunt across L2 instead of 1.1 kohm. The noise figure at 77 to
81 GHz rose from 5.7 to 6.6 dB at tt, because the shunt's noise current
reaches the output with the full load gain, and S21 at ss_hot fell from
11.1 to 9.4 dB. The load was resized for a loaded Q of 4.5 with C1 at four
times the total C2, which still keeps the corner fall at 1.44 dB and gives
both peaks about 57 ohm. The noise figure is 4.8 dB at tt, and S21 over 77
to 81 GHz is 19.7 dB at tt and 10.3 dB at ss_hot.

Noise figure at 77 to 81 GHz misses 7 dB at ss_hot
--------------------------------------------------

With the first cascode buffer the noise figure was 5.7 dB at tt and 8.5 dB
at ss_hot, against 7 dB. A ``.noise`` breakdown at 79 GHz and tt put about 45 percent of the output
noise in the 77 GHz input device and about a third in the buffer's
common-emitter units, because the first stage gives the load node only about
unit voltage gain from the source. The attempts so far, each at tt and
ss_hot with the rest of the IP as built:

#. Input device of six units at 0.67 mA (cascode of twelve), so that its fT
   is higher at 125 C: 8.6 dB at ss_hot (worst at 77 GHz, 8.3 dB at 81 GHz)
   and 6.2 dB at tt.
#. Bias mirror raised by a third (input device 5.3 mA): 8.1 dB at ss_hot and
   5.3 dB at tt, and the 77 GHz mode then needs about 17.7 mW of the 18 mW
   allowed. With the mirror raised by 60 percent and the buffer cut to
   1 mA of reference, 8.0 dB.
#. Input device of ten units at the raised mirror: 8.1 dB at ss_hot and
   5.1 dB at tt.

None reaches 7 dB. The resized load of the previous section brought the
built design to 4.8 dB at tt and 8.2 dB at ss_hot, so the row stays on the
pending list with 8.2 dB.

PTAT loop gain read from the transient operating point
------------------------------------------------------

The first bias_loop bench ran its two AC runs straight after the transient
operating point. It read the loop gain at tt as 13.2 dB with 93.7 degrees at
7.7 MHz, and found no unity crossing at ss_cold (\|T\| of 0.59) or ss_hot
(0.34), so it failed those corners for nothing. The small-signal state left
by the transient is not that of the DC point. The loop is now measured in a
second pass from the transient's nodeset, as the other AC benches are, which
gives 55.9 dB at tt against 54.8 dB from a hand estimate of the net
transconductance (0.265 mS) and the resistance on the sense node (2.08 Mohm).

First-pass supply current read back as a nodeset
------------------------------------------------

The supply current of the first pass was first stored as a vector before
``print all``, so it landed in ``first_pass.txt`` and ngspice warned of a
nodeset on a node that does not exist. It is now taken after ``print all``
and kept in a control variable.

A run folder rerun by hand finds no poly resistor model
-------------------------------------------------------

Rerunning a run folder of ``signoff sim`` with plain ``ngspice -b run.sp``
stops at "Unable to find definition of model res_rppd", because the kit's
compiled models are loaded by the ``.spiceinit`` in the output's ``spice``
folder. Set ``SPICE_USERINIT_DIR`` to that folder.

Second pass rarely converges by Newton
--------------------------------------

The decks said that the second pass converges by Newton from the nodeset.
The logs show that only ss_cold does. tt needs dynamic gmin stepping, and
ss_hot and ff_hot need source stepping after both gmin methods fail. Each
AC, noise and yield bench now refuses an operating point whose supply
current is more than 1 percent off the transient's, and its comments say
what converges. The check has not fired on a real run. Starting the second
pass from the nodeset of a zero-current state still lands in the running
state at tt and ss_hot, because the start-up leg leaves one DC state. With
the stored first-pass current set 1.4 percent off by hand, the check fires.

Core layout: the load node over its budget
------------------------------------------

The row core_load_cap allows 15 fF of wiring over the schematic's 86.4 fF at
ss_hot. The first placements put more than that on the load node, and it
took four rounds of trimming its wiring to reach 100.5 fF. The last one
runs the load strap on Metal1 along the collector strips of the lower
cascode row, with short stubs to the upper row, instead of a separate strap
between the two rows.

Core layout: Magic's generators refuse large capacitors and rewrite rppd
------------------------------------------------------------------------

The cascode base decoupling of 36 um by 36 um is over the 30 um that Magic's
cap_cmim generator allows, so the script raises the generator's limits for
that one device. It passes DRC and LVS. A second GDS write of the same rppd
cell dropped its pSD layer, so each cell's GDS is written with freshly
generated device cells.

Extracted core loses the per-unit probes
----------------------------------------

The extracted netlist names the core's devices X0, X1 and so on and merges
nothing by name, so the idle bench's probes of each input and cascode unit
(``@q.xdut.xcore.xc77.xqin1.qnpn13g2[ic]`` and the like) no longer exist and
the bench stopped with "no such vector". It now reads each path's current
from the inductor of its emitter coil and adds the keep-alive sink for the
cascode, which bounds both collector currents from above.
``tools/noise_breakdown.py`` groups the extracted devices of cascode77 by
their collector, base and emitter nets for the same reason.

Buffer reference holds its charge in power-down
-----------------------------------------------

At the crossing of fast transistors against slow passives (27 C) the idle
bench reads 26.3 uA in power-down instead of about 12.6 uA. The buffer's
reference base stays at 0.60 V for the 12 us of the power-down window,
because nothing but its own junctions discharges it. The detector nmos then
stays on and its 100 kohm pull-up draws the difference. At 125 C the
junctions leak faster and the current falls to 12.9 uA. The power-down
current is no row of the specification and the buffer is still held off
(its reference current is switched off), so this is recorded and not mended.

Transient operating point fails at ss_cold on the extracted core
----------------------------------------------------------------

With the output match in place, sp24, sp77, noise24, noise77 and large
stopped at ss_cold with "Transient op failed, timestep too small", and the
large bench also at ff_hot. The log names the extracted core's end dummies
(all four terminals on gnd): "The temperature limiting function received
NaN" and a singular matrix at their internal emitter and collector nodes.
ngspice's transient operating point steps the supply on from an all-zero
state, and at -40 C the self-heating of a device with no current at all
breaks down on the way. Whether it does depended on small changes elsewhere
(a 70 fF output capacitor passed, 65, 75 and 80 fF failed), which first made
the output match look at fault. The AC, noise, yield, loop and load-probe
benches now take their first pass from a plain transient with the supply
ramped over 1 us, as the idle and function benches always did, and write the
end of it as the nodeset of the second pass (``tools/second_pass.py``).

The load re-centred for ss_hot gain costs noise figure at tt
------------------------------------------------------------

Centring both bands between the corner extremes for the best worst-corner
S21 moved the 77 GHz peak above the band at tt. S21 over 77 to 81 GHz stayed
at 17.7 dB there, but at 77 GHz the load impedance fell, the buffer's units
rose from 24 to 38 percent of the added noise, and the noise figure at tt
went from 4.98 to 6.04 dB (schematic core with the emitter strap). The
centring of ``tools/load_design.py`` judges gain only, so its result must be
checked with noise77 at every corner before it is applied.

Large bench: tone run continued from the settling transient stalls
------------------------------------------------------------------

To avoid ngspice's transient operating point, the large bench was first
made to ramp the supply, settle for 3 us and turn its tone on within the
same transient, with breakpoints every 1/100 period to pace the steps (as
the function bench does). Every corner then stopped about 100 ps into the
24 GHz tone with "Timestep too small" in the buffer's first unit, with the
output match and without it, at 1/200 period, with reltol 1e-3, with
trapezoidal integration and with the tone's amplitude ramped over 200 ps.
A transient whose maximum step is 2 ns cannot go below about 1e-20 s, while
the tone runs that used to pass were separate transients with a maximum
step of a fraction of a picosecond. Each tone run is now again a transient
of its own, whose operating point is solved from a nodeset taken from the
end of its case's settling run (a copy of the deck made by
``tools/second_pass.py``), with the transient operating point turned off.

ngspice reads ``>`` in a let as a redirection
---------------------------------------------

``let case_peak = case_peak + (case_missing > 0) * missing`` wrote a file
named ``0)`` and left the vector undefined. Comparisons in ``let`` use
``gt`` and ``lt``.

Output match
------------

S22 of the first cut was -3.1 dB at 24 GHz and -3.4 dB at 79 GHz. The
collector impedance of the buffer was extracted at each corner and the match
was sized in a model of it, which agreed with .sp within 0.03 dB. With the
1 pF DC block kept, the best network that reached -7.8 dB lost 2 to 6 dB of
S21 at 77 GHz, and a 650 ohm AC shunt alone cost 1.9 dB. The built match
makes the DC block the series capacitor of the network (70 fF with a 295 pH
series coil) and adds a 2 kohm shunt behind 200 fF at the collector, which
costs 0.4 to 1.4 dB of S21 at 77 to 81 GHz.

Noise figure on the extracted core
----------------------------------

With the drawn core extracted, the load centred for the corners and the
output match in place, noise77 in the clean-clone CI run recorded in
``doc/runs.rst`` gives 9.41 dB at ss_hot and 7.19 dB at
ff_hot (6.62 dB at tt, 6.55 dB at ss_cold), and the whole amplifier's NFmin
is within 0.08 dB of each. The three attempts above were made on the
schematic and are not repeated here. The breakdown at ss_hot in
``doc/runs.rst`` puts 22 to 27 percent of the added noise in the input
cascode, whose middle node carries 25.9 fF of extracted wiring, and 22 to
31 percent in the buffer's units. The row stays pending with these
figures.

A mid-rail band_sel leaves the part dead
----------------------------------------

Each gate of the first decode thresholded band_sel and pd on its own, so
with band_sel at vcc/2 the enables disagreed, and at ff, 125 C and 1.35 V
neither path turned on. band_sel and pd now each pass one CMOS Schmitt
trigger, and only its output and one inverter behind it feed the gates. Its
hysteresis window contains vcc/2 at every corner (0.59 to 0.92 V at tt,
0.72 to 0.97 V at ff_hot, from ``benches/blocks/decode_tb.sp``), so a
mid-rail pin keeps the last mode. The own row decode_midrail holds exactly
one enabled path at every corner.

A mid-rail case entered from the 77 GHz mode catches no gate slip
------------------------------------------------------------------

The first mid-rail case of the idle bench came from the 77 GHz mode. There
the gates' nmos outweighs a pmos that a mid-rail pin half turns on, so a
gate that took band_sel instead of the Schmitt trigger's output, on NOR24
or on NAND77, still left exactly one path at every corner. The case now
comes from the 24 GHz mode, where the NOR24 slip gives no path at tt,
ss_cold and ff_hot. The same slip on NAND77 is still not caught from that
side, because the hold-down of the 77 GHz path wins.

A larger C1 does not fail the 77 GHz row
----------------------------------------

The first choice of a planted load fault, C1 drawn 29.45 um long (864 fF
instead of 571 fF), moved the ss_hot peak only from about 75.3 to 73.5 GHz
and raised its gain, and S21 at 81 GHz stayed at 9.38 dB. A larger C1
shields the upper resonance from R_mid and raises its Q. The planted fault
takes the sensitive direction, C1 drawn 9.45 um long, which pulls the upper
pole to about 90 GHz.

Model bench: band-change time constant read as 509 ns
-----------------------------------------------------

The first settling search of the model bench also took in the samples after
pd rose, so the 77 GHz input current seemed to settle only at power-down.
The search now ends at the end of the final window of each step.

Model testbench: 24 GHz gain 0.04 dB low
----------------------------------------

The model compresses at its output, at a level set from the 79 GHz input
P1dB, and the 24 GHz band has about 5 dB more gain, so a -30 dBm tone at
24 GHz was already slightly compressed. The testbench now drives -40 dBm,
and the model bench sets its tones 20 dB below each band's output
compression level.

Model bench stops before its fit under the load fault
-----------------------------------------------------

With C1 of the load drawn too small, S21 at 79 GHz falls by about 8 dB and
the amplifier does not compress by 1 dB within the levels of the
compression deck, which end at -14 dBm. The first model bench fitted its
parameters only after the compression run and so printed nothing. The
small-signal parameters are now fitted and printed before the compression
run, and the bench still exits with an error when that run gives no input
P1dB.

Model bench in two processes gains nothing in CI
------------------------------------------------

The model bench at ff_hot (10.4 CPU minutes) was the last run of the rows
in CI, so its compression deck was moved into a second ngspice process
beside the transistor decks, with its own settling run. Alone, the bench
at ff_hot then took 478 s instead of 622 s. In a whole CI run on 8 cores,
where signoff already keeps every core busy, the four model benches put
twelve processes on eight cores, and the rows took 2063 s, against 1683 s
in the CI run before. The next CI run with the bench one process again
took 1974 s for the same rows, so the machine's own spread between runs is
as large as the difference, and the second process showed no gain for
more CPU. The bench runs its decks one after the other, and its
compression run starts from the end of its own settling run.

Power-up transients stop at a 5, 10 or 20 ns step limit
-------------------------------------------------------

To cut CPU time, the power-up transients (first passes, settling runs, the
function, idle and decode benches) were given step limits of 5 to 20 ns in
place of 1 or 2 ns. They stopped with "timestep too small":

- noise77 at tt with 20 ns, 0.65 us into the supply ramp, in the buffer;
- function at ss_hot with 10 ns, 0.67 us into the ramp, in a cascode24 unit;
- idle at tt with 5 ns, 3.9 us into power-down, in the same unit;
- in the clean-clone CI run with 5 ns, 2 of the 40 yield samples at ss_cold
  (1.34 us, in a buffer reference unit) and the decode bench at ss_hot under
  the planted decode fault (0.68 us).

ngspice sets its least step to 1e-11 of the step limit, so a large limit
leaves no room to cut the step where an npn13G2 turns on during the ramp or
off in power-down. Every power-up transient now runs at 2 ns, the limit of
the settling runs that had been robust at every corner and crossing. A 2 ns
first pass takes about two thirds of the CPU of the former 1 ns one.

Operating points from the nodeset cost more than their sweeps
-------------------------------------------------------------

A profile of sp24 at tt showed 13 s for each operating point solved from the
nodeset (about 800 Newton iterations on 5442 equations, nearly all of it
device evaluation) and well under 1 s for an 82-point S-parameter sweep. Each
sp and noise run solves the point again, so the separate op of the second
pass was dropped. keepopinfo keeps each run's own point, and that point is
checked against the transient, which is a stricter check than before, when
only the separate op was checked. Skipping gmin stepping for source stepping
(optran 1 0 1) took 526 iterations instead of 824 at tt but the same time,
so the stepping was left as it was.

Compression window lost part of a step
--------------------------------------

Compression levels of 20 cycles with the last 12 measured, in place of 40
with the last 30, halve the p1db bench and the model bench's compression
run. On the tanh limiter of tests/cases the gain at -40 dBm then read
20.012 dB, against 19.999 dB with 40 cycles and 19.989 dB from the
limiter's Fourier series. The paced steps did not fall on the level's
edges: the first step inside the window began 0.28 of a step after its
start, so the window held 383 of 384 steps and a fraction of a cycle went
missing, an error that falls with the window's length. The window now starts
at the last point before its nominal start and spans whole cycles from
there. Both lengths then read 19.990 dB, and the limiter test holds every
level to 0.002 dB of the Fourier series (it held them to 0.01 dB of a
small-signal 20 dB before). The p1db bench and the model bench use 20
cycles a level, and ``make p1db-sweep`` keeps 40.

Extracted bias switch made most of every simulation's CPU
---------------------------------------------------------

After the cuts above, CI still took 124 CPU minutes in its benches. A
profile of the first pass of sp24 at tt (``option acct``) showed 5442
equations, and 22.8 of its 29.3 s in loading the matrix. Nearly all of it
was the two extracted bias switches. Magic extracts every finger as a device
of its own, the mirror was drawn as 200 fingers of 5 um and the whole cell
as 273, and each sg13_hv finger is a PSP103 instance with seven internal
nodes. With the schematic's bias_switch (11 devices) the same transient took
4.4 s. The mirror, its diode and the sense pair are now drawn in fingers of
40 um (25, 3, 2 and 6 fingers), and Msample keeps the 5 um finger of the
PTAT pmos that it copies. The cell has 52 devices and the whole IP 2362
equations, and the first pass takes 7.2 s. The clean-clone CI run fell from
126.7 to 37.4 CPU minutes (``doc/runs.rst``).

The figures moved a little, because the extracted capacitance of the switch
and the fingers' width effects changed. In that CI run isolation_24port_at_24g
is up to 0.34 dB higher (-54.67 dB at tt, 39.7 dB inside its limit), K up to
3.6 percent higher (k_24mode 26.45 at tt), the least S21 of the yield samples
13.51 dB (13.19 dB) since the fingers draw other mismatch values, and every
other row within 0.05 dB or 1 percent. The power-down current at tt, which
has no row, is 12.64 uA (12.93). The buffer's mirror (1320 um in 264 fingers
of 5 um in its schematic) must be drawn the same way when the buffer gets
its layout.

Bias switch layout: 40 um pmos fingers break the well-tie rules
----------------------------------------------------------------

The first redraw with 40 um fingers failed LU.a of the kit's DRC deck: every
part of a pmos must lie within 20 um of an n-well tie, and a row 40 um tall
with ties only above and below leaves its middle 21.4 um away. The wide pmos
rows got a tie strip at each side, joined on Metal1 to the tie above, which
brings the middle of the 25-finger mirror within about 19 um of one.

The strips then failed Cnt.c (Activ enclosure of a contact at least 0.07 um)
at their ends, 16 times: Magic packs the contact cuts of a long nsc strip at
a 0.34 um pitch with about 0.025 um at the ends. A strip that overlapped the
tie above it failed the same rule along the tie's edges, 674 times. Each
strip is now 0.34 n - 0.02 um long and stops short of the tie, so its cuts
end 0.08 um inside it, and Metal1 joins it to the tie. The ties across the
rows are 0.34 n - 0.02 um long for the same reason.

Datasheet plots stop on the planted fault's copy
------------------------------------------------

``make datasheet-plots`` in the clone of a clean CI run stopped with "2
files sp.dat of sp77 at tt": a signoff run folder also holds the runs of
its planted faults under ``faults/``, and the load fault reruns sp77. The
plots had been drawn from hand-picked folders before, so the default never
ran. The plot tool now passes over everything under ``faults/``, and a test
holds it to the sign-off's own run beside a fault's.

Noise figure at ss_hot after the budget: three attempts
-------------------------------------------------------

The row nf_77g stays pending at ss_hot after three attempts made from the
noise budget of ``doc/runs.rst``, each with the load centred again on the
load probe of every corner. Figures from ``signoff sim`` of each bench at
the corner named, with the core (and in the third attempt the buffer) from
its extracted layout:

#. cascode77 with 8 common-base units over its 8 input units: nf_77g 6.08,
   8.86 and 6.55 dB at tt, ss_hot and ff_hot; S21 over 77 to 81 GHz at
   ss_hot 10.41 dB; vce_input_min at ss_cold 0.329 V; load probe at ss_hot
   130.7 fF; ip1db_79g at ff_hot below -24 dBm (no figure).
#. The cascode units stacked over the input units: 6.05, 8.83 and 6.54 dB;
   10.32 dB; 0.328 V; 134.5 fF; below -24 dBm.
#. The output buffer drawn, its cascode stacked, the output match tuned
   again, cascode24 of 4 and 8 units, the reference current at 1.2 mA and
   C1 five times C2: 5.85, 8.72 and 6.32 dB; 9.88 dB; 0.339 V; 141.0 fF;
   -22.25 dBm. Its first cut, with only the match tuned again, gave 6.38,
   9.28 and 6.91 dB and 7.85 dB of S21 at ss_hot.

The budget's verdict is that 7 dB at ss_hot is out of reach under the
specification's topology: the input device, its cascode, the coils and the
base feed make 3.28 of the 4.01 of F-1 that 7 dB allows, and the load
node's own loss, mostly the buffer's input, keeps the load under 74 ohm.

Noise budget: halving the common-base units barely moved the cascode's noise
----------------------------------------------------------------------------

The first attempt of the noise work gave cascode77 one common-base unit for
each input unit. The budget expected the input cascode's F-1 at 77 GHz and
ss_hot to fall by about 30 percent, from 1.69 to 1.2, and predicted 8.4 dB;
noise77 gave 8.86 dB, a miss of 0.46 dB. The cascode's term fell only to
1.55. Half the units halve the junction capacitance on the middle node but
double the common-base devices' base resistance, whose noise reaches the
load through the same middle-node capacitance, and a current probe on the
middle node showed the cascode's current gain unchanged at 0.76. The
budget now counts the common-base base resistance with the middle node
(``doc/runs.rst``), and the attempt is kept, since the load node fell by
30 fF.

Noise budget: the ff_hot prediction of the last attempt missed by 0.37 dB
-------------------------------------------------------------------------

The third attempt predicted 6.5 dB at ff_hot and gave 6.32 dB. The
prediction scaled the buffer's term at ff_hot by the change of ``|Z_L|`` at
ss_hot, but the load centred with C1 five times C2 moves the 77 GHz pole
down at ff_hot (85.7 GHz against 86.4 GHz), which raises ``|Z_L|`` at 77 GHz
there more than at ss_hot. A prediction at ff_hot must take ``|Z_L|`` there
from the load design's own report rather than scale it from ss_hot.

The drawn output buffer took S21 at ss_hot under its limit
----------------------------------------------------------

With the buffer simulated from its extracted layout, S22 of the 77 GHz mode
rose to -2.7 dB at tt and S21 over 77 to 81 GHz fell by 1.7 dB. The layout
adds 13 fF on the load node through the buffer's input and base, 10.7 fF on
its middle node and 9.4 fF on its collector, which the match, tuned on the
schematic, did not know. Retuned and with the load centred again, S21 at
ss_hot read 7.85 dB against 8 dB. The buffer's common-base units now stand
over its common-emitter units (middle node 8.7 fF), Rcol is 15 ohm, the
match is tuned again, cascode24 is smaller and the load is centred with C1
five times C2: 9.88 dB at ss_hot.

A buffer of eight units loads the shared node more than it saves
----------------------------------------------------------------

A what-if run with eight buffer units at the same current, not centred
again, lowered NF at ss_hot by 0.34 dB, because the buffer's base
resistance is most of its noise. Drawn and probed, the load node at ss_hot
rose from about 148 to 167.3 fF and its loss to 16.1 mS, and the load
design predicted 6.3 dB of S21 at ss_hot. The buffer keeps five units.

A match tuned with an ideal Rcol does not hold with the rsil
------------------------------------------------------------

The output match was first tuned with Rcol as an ideal resistor in the
tuning deck, which gave S22 of -11.7 dB at tt; the same values with the
kit's rsil gave -5.7 dB. The rsil model carries about 2 fF of body
capacitance at each end, and at the rtop end it resonates with the 300 pH
peaking coil near 150 GHz, which raises the coil's reactance at 79 GHz by
40 percent. Every tuning deck now keeps the kit's device and varies only
its length.

Three input units of cascode24 lose the stretch noise row
---------------------------------------------------------

cascode24 of 3 input and 6 common-base units took 13 fF off the load node
in the 77 GHz mode and raised S21 at ss_hot to 10.3 dB, but noise24 at
ss_hot rose from 4.23 to 5.03 dB, 4.87 dB at best with its input matched
for noise, against the 4.5 dB stretch row that was met. Its gate coil of
1.1 nH adds 11 ohm of loss at Q 15, and three units have more base
resistance. Four units with a 0.8 nH gate coil give 4.44 dB.

Core layout: cascode77's middle node over its 8 fF aim
------------------------------------------------------

The stacked pairs bring cascode77's middle node to 13.3 fF of extracted
wiring, not 8 fF. The kit's npn13G2 cell puts 0.92 fF of its own metal on
it for each pair (the common-base emitter pad and the input collector
strip), 7.3 fF for eight pairs, and a join about 60 um long costs at least
3.3 fF on any metal under Magic's perimeter rules. Joins on Metal2, Metal4
and Metal5 or through the emitter pads came out 0.05 to 0.7 fF higher than
the Metal3 join over the shared ring, and a load strap on Metal2 to Metal5
with via stacks 0.5 to 1.5 fF higher than Metal1. Finding 39 puts the whole
middle node at a few tenths of a dB, and attempt 2 moved NF by 0.03 dB.

Core layout: substrate taps of the common-base row left out
-----------------------------------------------------------

The first stacked cut looked for neighbouring input units by searching for
a computed x coordinate as text. The floating-point value never matched,
so every substrate tap between the common-base units was silently left
out; DRC does not require them. The gaps are now recorded from the unit
list while the input row is placed.

Core layout: a Metal4 notch beside cascode24's refbase line
-----------------------------------------------------------

With four input units the reference resistor chain of cascode24 ends at
its top, right of the refbase line, and the via at its end left a 0.07 um
notch in Metal4 against that line (M4.b). The chain's last Metal4 segment
now reaches past the via, so the two lines merge.

Buffer layout: rules met one at a time
--------------------------------------

Drawing the buffer met these in turn:

- rppd with no EXTBlock: the box was computed with Tcl's integer division
  for an integer width, so it shifted and LVS saw no device; it divides by
  2.0 now;
- EXTB.c: Magic's rsil generator puts its EXTBlock 0.20 um from the guard
  ring's pSD, against 0.31 um; the script passes ``res_diff_spacing 0.6
  end_spacing 0.6``;
- LU.a: the 33-finger mirror row left its middle 22 um from a well tie;
  pmos rows wider than 36 um are split into two rows of nearly equal
  fingers;
- CntB.a1, .b, .b2 and .h1: Rfeed's guard ring abutted Rref_base's; the
  two are 1 um apart;
- Act.b: the larger rsil rings put Rref_emit's ring against Rfeed's; it
  moved down 0.5 um;
- LVS open on Remit's ground end, after the mirror split moved the tracks:
  the top part is placed relative to the outermost track;
- the rtop label sat only on the rsil head inside a subcell: a Metal2 pad
  of the top cell carries it.

Mixer: tandem switch converts 5 dB worse at 79 GHz than estimated
-----------------------------------------------------------------

The switch block bench gave -12.0 dB from the input port's voltage to the
hold node's IF at 79 GHz at tt, against -6.7 to -9.3 dB in the review and
-4.8 dB by hand. The hand figure takes the switch as a conductance that
follows the gates at once. At an overdrive of about 0.1 V the charge of the
mid node and the channel flows through about 260 ohm at the window's centre,
which is slow at 79 GHz, and the product does not change with the width.
The same circuit at a quarter and a tenth of the frequency converts at -6.5
and -5.9 dB. Fingers of 5 um with the input switches' drains on the mid
node took back 0.85 dB. The rest is left to the IF amplifier, whose gain of
14.3 dB gives the mixer 3.2 dB at 79 GHz.

Mixer: the first input network had no solution for the real switches
--------------------------------------------------------------------

The first network put the 2 f_LO trap at the LNA side, with a series coil
and capacitor and the return coil at the switches. It was solved on the
review's estimate of the sampled input (66 ohm and 96 ohm). The switch's
transient then gave 76.3 ohm with 26.8 fF at 79 GHz and 231 ohm with
55.8 fF at 24.1 GHz, and no trap coil served both bands. The trap and the
return coil now both sit at the switches' side, where each band's
susceptance is set, and one series capacitor matches both bands. The trap
also shorts the 2 f_LO current where the switches make it.

Mixer: thin oxide over 1.2 V at ff_hot with the largest input
-------------------------------------------------------------

With the LNA driven at -10 dBm, the switches' input swings on top of the
gates' bias and LO. The gate-source voltage of the input switches reached
1.216 V in the 77 GHz mode and 1.426 V in the 24 GHz mode at ff_hot, with
the replica at 120 uA and 2 pF of LO coupling. The switch's 231 ohm input
at 24 GHz, matched to the LNA, turns its power into a large swing. Three
changes brought both under 1.2 V:

- a damping branch at the switches' side, 70 ohm of rppd in series with a
  tank resonant at 79 GHz, which halves the switches' resistance at 24 GHz
  only (1.306 V);
- the replica at 90 uA instead of 120 uA, because the PTAT current raises
  the overdrive when hot (1.165 V in the 77 GHz mode, 1.277 V at 24 GHz);
- LO coupling of 0.4 pF, 66 ohm at 6 GHz and 20 ohm at 19.5 GHz, which
  lowers the gates' swing in the 24 GHz mode only (1.137 V and 1.174 V).

They cost 0.7 dB of conversion at 79 GHz and 5.6 dB of the spare 24 GHz
conversion at tt (mixer gain 3.2 and 7.7 dB).

Mixer: the IF amplifier's first output stage had no headroom
------------------------------------------------------------

A common-emitter stage with an emitter-follower output moves its emitter
only between about 0.2 and 0.6 V at 1.5 V, and 0 dBm into 50 ohm behind a
back termination needs about 0.44 V each way. The output now comes from
eight npn collectors against a pmos pull-up current, with a 6 kohm feedback
resistor that sets the 50 ohm output and the gain. The first such netlist
gained 7.5 dB, not 15 dB: one npn13G2 unit has about 28.5 ohm of internal
emitter resistance and a high-injection knee near 2.25 mA, so four units
at 1.2 mA gave a third of the hand gm. Eight units at 0.69 mA with 24 ohm
of emitter resistance each gave 14.3 dB, flat within 0.3 dB from 1 MHz to
1 GHz. Its output P1dB at 1 GHz is -0.84 dBm, under the 0 dBm aimed at,
because the class-A pull-up can push no more than its 5.5 mA.

Mixer benches: the IF amplifier had not settled after 3 us
----------------------------------------------------------

The conversion benches first took the settling run of the LNA's benches,
3 us at 2 ns steps. The IF amplifier's 10 pF input coupling on 60 kohm was
still charging then (its base rose from 0.36 to 0.79 V between 2 and 3 us),
and the supply check refused every run. The run is now 7 us long at steps
of up to 4 ns, about the same number of points.

Mixer benches: the start check read the LO's first transient
------------------------------------------------------------

The tone runs were refused as not starting from the settled bias, 6.07 mA
against 6.22 mA. The check averaged the supply current before the RF tone,
over the first 50 ps, while the LO had already started there; the
operating point itself matched the settled run within 0.7 uA. The check now
reads the current at time zero.

Mixer benches: ngspice control traps
------------------------------------

Vectors made with ``let`` belong to the plot that is current, so a loop
counter defined before a transient is gone after it; the loop variable of
``foreach`` and the run flags are control variables now. A source given as
``dc V sin(0 A f)`` takes the sine's offset, 0, in a transient, so the
switch probe's +-1 mV sat at zero until the offset moved into the sine.
After a transient with ``save``, an AC run keeps that save list, so the
probe's network impedance was missing until ``delete all`` cleared it.

Mixer noise estimate: the conductance model converts too well at 79 GHz
-----------------------------------------------------------------------

The estimate first took the signal from its own model of the switch, a
conductance that follows the gates at once, as the hand figure did. That
is the same 5 dB that the switch loses at 79 GHz, so the noise figure came
out low. The noise deck now also runs the switches from an ideal source at
f_RF, and the estimate gives a second figure with the signal scaled by the
conversion that this transient measures, 5.6 dB lower than the model's at
79 GHz and 2.7 dB higher at 24.1 GHz.

Mixer: the chain compresses long before the LNA
-----------------------------------------------

The first chain run at 79 GHz had 3 dB of compression at -24 dBm, where the
LNA alone had 0.4 dB. The LNA's output there, about -6 dBm, swings the
switches' input by about 0.2 V, which is more than the gates' overdrive of
about 0.1 V, so the window opens and closes with the RF. The LO swing is
bounded by the thin oxide. The row chain_p1db_margin stays pending.

Mixer noise: the IF amplifier's input noise dominates
-----------------------------------------------------

The first estimate at 79 GHz (``make mixer-records``, bench mixer_noise77
at tt) gives a DSB noise figure of 27.3 dB from the conductance model and
32.9 dB with the conversion measured from an ideal source, against 12.5 dB
that the thesis measured for its mixer. The IF amplifier's input noise,
4.9 nV per root Hz at 100 MHz from the hold node's 531 ohm, is 73 percent
of the hold node's noise; most of it is the gain stage's six 2.97 kohm
emitter resistors, about 495 ohm in parallel. Behind the LNA's 17.5 dB the
mixer would add about 5 dB to the chain's noise figure at tt. A quieter
input stage (less emitter degeneration at more current, with the gain set
again by the feedback resistor) is the lever; the first cut keeps the
amplifier as it is, since no row holds the mixer's noise.

Mixer: the thin oxide's worst corner is not ff_hot
--------------------------------------------------

The plan puts the thin oxide's stress case at ff_hot, 1.65 V and the
largest LO, where the gates swing highest. With the LNA driven at -10 dBm
the switches' input adds its own swing, and ``make results`` ran the oxide
benches at tt as well: 1.247 V in the 77 GHz mode and 1.318 V in the
24 GHz mode, against 1.137 and 1.174 V at ff_hot. At tt the replica puts the
gates about 50 mV higher than at ff_hot, since the threshold is higher, and
the LNA's largest output is larger. The rows stay at ff_hot as planned and
are met there; the figures at tt are on the pending list, and the rows must
hold at every corner once the mixer's corners are built. Less gate swing
(a lower termination) or less swing at the switches' input would cost
conversion at 79 GHz, which has 1.2 dB to spare at tt.

Model: the defaults were an earlier cut's
-----------------------------------------

The datasheet said that the model's defaults are the tt column, but
``model/dasl.sv`` kept the parameters of an earlier cut. Nothing in CI read
them: the model bench passes its fit as overrides, and the model's
testbench checks the model against its own parameters, whatever they are.
The model bench now runs the model again at tt with no overrides at the
same tones. With the old defaults, ``signoff sim signoff/dasl.toml model
--corner tt`` gave a gain gap to the tt fit of 0.894 dB over 77 to 81 GHz
and 3.463 dB over 24.00 to 24.25 GHz, 0.772 dB in the noise figures and
input P1dB and 7.4 percent in tau, so the rows model_defaults_gain,
model_defaults_level and model_defaults_settling failed. The eleven
defaults are now the tt column of the datasheet's model table, and the
same run gives 0.0043 dB, 0.0028 dB and 0.015 percent, with the fit
unchanged.

Documents: conditions left out of the figures
---------------------------------------------

The datasheet and README claimed more than the figures hold under. They
gave no input level for the breakdown and headroom rows, which hold at the
project's largest input, -10 dBm available at the active port, and not at
0 dBm. They placed the breakdown rows at ff_hot without saying that at
fast, -40 C and 1.65 V the buffer's common-base units exceed 1.6 V. They
did not name the bond wire that every bench feeds vcc through. They said
that pd turns off every branch but the keep-alive sinks, while at -40 C
with fast devices subthreshold leakage in the buffer's bias mirror lifts
its reference node, Mdetect turns on, its 91 kohm pull-up draws supply
current and Mhold releases the buffer's base; the buffer stays off. Two
figures in the text (the tau_band range and the out-of-band gain) did not
match their tables or corners. The documents now state these conditions;
the circuit is unchanged, since no row of the specification is missed.

Layout: tall nmos rows beyond reach of a substrate tie
------------------------------------------------------

LU.b of the kit's rules allows no part of the N+Activ outside NWell more
than 20 um from a substrate tie. The nmos mirror rows of the bias switch
(Msense, Msink) and of the output buffer (Msense, Mgain) are 40 um tall
and had ties only across the column, above the first nmos row and below
the last. Parts of them lay up to 51.5 um (bias switch) and 28 um (buffer)
from a tie, 390 um2 and 158 um2 of N+Activ beyond 20 um. The kit's KLayout
deck flags an N+Activ shape only when the whole shape lies beyond 20 um,
so sign-off's DRC passed them. Each cell now has a substrate tie strip
along the left side of its nmos rows, from the tie above them down to the
bottom of the last 40 um row, joined to that tie on Metal1, and every part
of the N+Activ of both cells now lies within 10 um of a tie (the ties
grown in 0.5 um steps, as the check grows them). ``make latchup-ties``
(``tools/latchup_ties.py``) reads the rule as it is stated, on all four
drawn cells, in ``make test``.
