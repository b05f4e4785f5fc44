# DASL

DASL is a dual-band low-noise amplifier IP for an automotive FMCW radar receiver on IHP SG13G2. It amplifies 24.00 to 24.25 GHz or 77 to 81 GHz into one mixer port, and a band-select pin chooses the band. Two npn13G2 cascodes share one fourth-order load whose two resonances sit in the two bands, a band is chosen by steering the cascodes' base bias (no switch sits in the RF path), and a cascoded common-emitter buffer drives the mixer's 50 ohm input.

```
 rfin24 --[Cblk]--[Lg24]--+ cascode24 --+                     vcc      vcc
                          |   [Le24]    |                      |        |
                          +- bias_switch <- en24 -+            L1      Lpeak
                                                  |            |        |
                               band_sel, pd -> band_decode     +- mid  Rcol
                                                  |            |  C1    |
                          +- bias_switch <- en77 -+            L2       +- col -[Lmatch]- match -[Cout]- rfout
                          |   [Le77]    |                      |        |
 rfin77 --[Cblk]--[Lg77]--+ cascode77 --+--------------- load -+- C2    cascode buffer, 2 kohm AC shunt at col
                                                               +--[Cin]-+
 ibias -> ptat_bias (start-up, pd) -> reference currents of both bias switches and the buffer
                                   \-> keep-alive sinks on the middle nodes of all three cascodes
```

The receive chain, `dasl_rx` in `spice/dasl_rx.spice`, puts the W-band quasi-subharmonic mixer behind `rfout`, so that either antenna port reaches one IF port, with the LO at a quarter of the RF in both bands. Its first cut is judged at tt.

```
 rfout --[Cs]--+-- rf --+ tandem_switch: two series nmos pairs, LO phases exchanged --+-- hold --[if_amplifier]-- ifout
               |        |   gates on lo_p, lo_n (50 ohm rppd each) around a replica bias |      (npn, 14.3 dB, 50 ohm)
          trap at 39.5 GHz, return coil,                                                 Chold
          70 ohm damping with a 79 GHz tank (mixer_input)
```

| Port | Direction | Description |
|---|---|---|
| rfin24 | input | 24 GHz RF input, 50 ohm, AC coupled on chip |
| rfin77 | input | 77 to 81 GHz RF input, 50 ohm, AC coupled on chip |
| rfout | output | 50 ohm output into the mixer input model (50 ohm and 10 fF), AC coupled |
| vcc | supply | 1.35 to 1.65 V |
| gnd | ground | substrate and RF ground |
| ibias | input | 10 uA into the pin whenever vcc is present |
| band_sel | input | 0 selects 24 GHz, 1 selects 77 GHz, CMOS levels of vcc |
| pd | input | 1 powers down every branch except the keep-alive sinks (at -40 C with fast devices the buffer's base hold also stays on) |
| lo_p, lo_n | input | `dasl_rx` only: differential LO, 100 ohm, at most +6 dBm available, 19.25 to 20.25 GHz in the 77 GHz mode and 6.00 to 6.06 GHz in the 24 GHz mode |
| ifout | output | `dasl_rx` only: IF into 50 ohm, AC coupled off chip, 1 MHz to 1 GHz |

## Results

Every figure below comes from the `bash .ci/run` of 2026-12-25 06:39 to 06:49 UTC on a clean clone of commit 15b3536 ("Model default ip1db_dbm at the tt fit of the core with its substrate tie strips"), with an empty HOME. The drawn cells (cascode24, cascode77, bias_switch, output_buffer) are simulated from their extracted layout and every other cell from its schematic; model_gain_77g compares the SystemVerilog model with those transistors, and the rows model_defaults_gain, model_defaults_level and model_defaults_settling compare the model with its defaults against its fit at tt. Every bench feeds vcc through a 0.5 nH, 0.2 ohm bond wire, and the isolation, K and 24 GHz figures depend on it. `make latchup-ties` found every part of the N+Activ outside NWell within 20 um of a substrate tie in each of the four drawn cells, `signoff run signoff/dasl_core.toml` ended in SIGNOFF PASS (DRC, LVS, extraction, the rows core_load_cap and buffer_input_cap and the planted layout fault) and `signoff run signoff/dasl.toml` in SIGNOFF OPEN, with only nf_77g and the receive chain's chain_p1db_margin failing, both on the pending list. off_path_ic is taken at 125 C with each corner's process and supply, the power rows at tt only, the yield at ss_cold and the breakdown rows at ff_hot, as the specification states. The largest input is -10 dBm of available power at the active port. vce_input_min, vce_peak and vce_peak_powerdown are taken at that level, and at 0 dBm vce_peak and vce_input_min are not met. At fast, -40 C and 1.65 V the output buffer's common-base units exceed 1.6 V with the largest input. The datasheet, `doc/datasheet.rst`, gives the same figures with their margins and the model's parameters at each corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit | Status |
|---|---|---|---|---|---|---|---|
| s21_24g | ≥ 12 | 18.32 | 16.93 | 14.96 | 18.83 | dB | met |
| s21_77g | ≥ 8 | 17.46 | 15.29 | 9.88 | 18.03 | dB | met |
| nf_77g | ≤ 7 | 5.85 | 5.82 | 8.72 | 6.32 | dB | missed at ss_hot, pending: out of reach after three attempts |
| nf_24g | ≤ 4.5 (stretch) | 3.03 | 2.89 | 4.44 | 3.35 | dB | met |
| s11_24g | ≤ -7 | -11.50 | -11.07 | -16.52 | -12.60 | dB | met |
| s11_77g | ≤ -7 | -15.15 | -14.18 | -13.76 | -15.54 | dB | met |
| s22_24g (own) | ≤ -7 | -14.07 | -13.82 | -32.09 | -12.31 | dB | met |
| s22_77g (own) | ≤ -7 | -11.81 | -10.80 | -8.27 | -9.98 | dB | met |
| isolation_24port_at_24g | ≤ -15 | -58.53 | -59.62 | -53.56 | -57.57 | dB | met |
| isolation_24port_at_77g | ≤ -15 | -42.65 | -44.51 | -46.39 | -41.47 | dB | met |
| k_24mode | ≥ 1 | 48.2 | 57.6 | 96.1 | 43.8 |  | met |
| k_77mode | ≥ 1 | 33.3 | 26.6 | 60.7 | 26.3 |  | met |
| delta_24mode | ≤ 1 | 0.976 | 0.979 | 0.964 | 0.972 |  | met |
| delta_77mode | ≤ 1 | 0.976 | 0.980 | 0.960 | 0.974 |  | met |
| off_path_ic | ≤ 1 | 0.543 | 0.530 | 0.530 | 0.556 | uA | met |
| power_24mode | ≤ 18 | 12.60 |  |  |  | mW | met |
| power_77mode | ≤ 18 | 16.02 |  |  |  | mW | met |
| gain_yield | ≥ 0.95 |  | 1 (40 samples) |  |  |  | met |
| vce_input_min | ≥ 0.3 | 0.501 | 0.339 | 0.466 | 0.718 | V | met |
| vce_peak | ≤ 1.6 |  |  |  | 1.490 | V | met |
| vce_peak_powerdown (own) | ≤ 1.6 |  |  |  | 1.289 | V | met |
| idle_vce (own) | ≤ 1.6 |  |  |  | 1.231 | V | met |
| function_typical | ≥ 2 | 2 |  |  |  |  | met |
| function | ≥ 2 | 2 | 2 | 2 | 2 |  | met |
| startup | ≤ 5 | 1.465 | 1.744 | 1.546 | 1.256 | us | met |
| ptat_loop | ≥ 45 | 73.1 | 74.9 | 75.1 | 71.5 | deg | met |
| decode_midrail (own) | = 1 | 1 | 1 | 1 | 1 |  | met |
| model_gain_77g (model) | ≤ 1 | 0.002 | 0.005 | 0.008 | 0.005 | dB | met |
| model_defaults_gain (own, model) | ≤ 0.05 | 0.004 |  |  |  | dB | met |
| model_defaults_level (own, model) | ≤ 0.05 | 0.005 |  |  |  | dB | met |
| model_defaults_settling (own, model) | ≤ 1 | 0.020 |  |  |  | % | met |
| ip1db_79g | ≥ -20 (stretch) | -20.03 | -19.96 | -15.71 | -22.25 | dBm | missed at tt and ff_hot, stretch |
| core_load_cap (own, core alone) | ≤ 66.95 | 59.1 | 62.8 | 66.1 | 56.0 | fF | met |
| buffer_input_cap (own, buffer alone) | ≤ 59.0 | 55.7 | 58.1 | 57.0 | 52.7 | fF | met |

The five planted circuit and layout faults fail their checks: a start-up leg that never releases fails the row startup, a reference unit's base strap left off fails LVS of the drawn core, a NOR24 gate of the decode taken from the band_sel pin fails decode_midrail, C1 of the shared load drawn 10.52 um long instead of 20.52 um fails s21_77g at ss_hot, and the mixer's fault is below. nf_77g stays pending at ss_hot only: the noise budget in `doc/runs.rst` and three recorded attempts (cascode77 with one common-base unit per input unit, the cascode units stacked over the input units, the output buffer drawn with the load centred again) took it from 9.41 to 8.72 dB, and show that the input stage, its cascode and the coils alone leave too little of the 7 dB for the buffer, whose own input loss keeps the load resistance under 74 ohm at ss_hot. The least S21 of the 40 mismatch samples at ss_cold is 14.41 dB over 77 to 81 GHz. The signoff run of the whole IP took 536 s of wall time on 8 cores and the whole of `.ci/run` 603 s, which printed 48.9 CPU minutes, within the 90 CPU minutes that CI is held to; the mixer's benches took 7.9 of them (8.4 with the mixer's planted fault) and the model bench 5.9. The same benches vary widely in CPU time from run to run on this machine: the clean-clone runs of them alone have printed from 48.9 to 85.9 CPU minutes, close to the budget at the top. Spread over two cores that is 25 to 43 minutes, an estimate, since no 2-core machine has run it. The large bench, the 40 yield samples and the model bench take most of it (`doc/runs.rst` has the CPU seconds of every bench at every corner). K and delta are judged up to 110 GHz. In the 77 GHz mode the path from rfin77 has 14.4 to 17.7 dB of gain at 24 GHz, because the shared load keeps both poles, and the datasheet states it with the other out-of-band figures. The runs behind these figures, the noise budget and its attempts, the CPU table, the crossings, the compression sweep, the model's fit with and without the load fault and the noise breakdown are in `doc/runs.rst`.

The receive chain's own rows, from the same run, are judged at tt in this first cut (the thin oxide at ff_hot); the mixer is simulated from its schematic and, in the chain benches, the core and buffer from their extracted layout. Each gain is the difference of two paced transients with opposite RF phase, with the LO at +6 dBm through 100 ohm, IF 1 GHz at 79 GHz and 100 MHz at 24.1 GHz.

| Row | Limit | tt | ff_hot | Unit | Status |
|---|---|---|---|---|---|
| mixer_gain_77g (own) | ≥ 2 | 3.19 |  | dB | met |
| mixer_gain_24g (own) | ≥ 2 | 7.72 |  | dB | met |
| chain_gain_77g (own) | ≥ 10 | 21.33 |  | dB | met |
| chain_gain_24g (own) | ≥ 14 | 27.12 |  | dB | met |
| mixer_match_77g (own) | ≤ -10 | -21.94 |  | dB | met |
| mixer_match_24g (own) | ≤ -10 | -13.34 |  | dB | met |
| lo_leak (own) | ≤ -40 | -53.48 |  | dBm | met |
| lo_leak_24g (own) | ≤ -40 | -49.20 |  | dBm | met |
| chain_p1db_margin (own) | ≥ -1 | -7.29 |  | dB | missed, pending |
| if_peaking (own) | ≤ 1 | 0.05 |  | dB | met |
| thin_oxide_peak (own) | ≤ 1.2 |  | 1.137 | V | met |
| thin_oxide_peak_24g (own) | ≤ 1.2 |  | 1.173 | V | met |
| mixer_power (own) | ≤ 10 | 9.11 |  | mW | met |

The chain compresses first: its input P1dB at 79 GHz is -28.60 dBm against the LNA's own -21.31 dBm in the same run (levels 6 dB apart; the 2 dB sweep of `make mixer-records` gives -27.42 and -19.97 dBm), because the LNA's output swings the switches' input by more than the gates' overdrive, and the thin oxide bounds the LO swing that would widen it. The thin-oxide rows are met at ff_hot, where they are judged, but `make results` gives 1.247 V (77 GHz mode) and 1.318 V (24 GHz mode) at tt with the largest input, over the 1.2 V rating, which is on the pending list. The mixer's planted fault, pair B of the tandem switch on the same LO phases as pair A, fails lo_leak (-21.5 dBm at f_LO). The mixer's DSB noise figure is an estimate from the switches' conductance over the LO period (`make mixer-records`): 27.3 to 32.9 dB at 79 GHz, dominated by the IF amplifier's input noise. The mixer's corners, its layout and its block in the model are still to come (`signoff/pending`).

## Running it

Everything is built from source by `make`: the xschem netlists of the cells and the GDS of the drawn core (`make layout`, Magic). The project needs `signoff`, the sign-off tool of this workplace, together with ngspice 45, xschem, Magic, netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Icarus Verilog (`iverilog -g2012`, for the model), GNU make and Python 3 with the packages of `requirements.txt` (pytest, numpy, matplotlib, pillow and klayout), which `.ci/run` installs. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, two commands do everything:

| Command | What it does |
|---|---|
| `make -j4 results` | netlists the cells, draws the core, runs every bench of `signoff/dasl.toml` that has rows once at the typical corner and prints the table of figures (`build/results/table.md`), each with what its run simulated from the extracted layout and what from the schematic |
| `bash .ci/run` | installs what the project uses and runs `make test`: the latch-up tie check of the drawn core (`make latchup-ties`), the Python tests, the model's testbench in Icarus, then `signoff run` on `signoff/dasl_core.toml` (the drawn core: DRC, LVS, extraction, its own row and the planted layout fault) and on `signoff/dasl.toml` (every row of the specification on the whole IP, with the drawn core from its extracted layout), each with its wall time, then the CPU table of every bench run and planted fault (`make cpu-table`), the pending list, and last its own CPU time |

Longer runs outside CI, whose results are recorded in `doc/runs.rst`:

| Command | What it does |
|---|---|
| `make load-design` | probes the load node at the four corners (bench load_probe) and solves the shared load with `tools/load_design.py` |
| `make noise-record` | noise77 at ss_hot with its breakdown by device (`record=1`), the two-port NFmin, and the share of each device group in the added noise at 77 and 81 GHz |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`benches/crossings/dasl_crossings.toml`) |
| `make layout-png` | redraws `doc/img/dasl_core_layout.png` from the GDS |
| `make latchup-ties` | draws the core and checks LU.b of the kit's rules as the rule states it, that no part of the N+Activ outside NWell lies over 20 um from a substrate tie, in each of the four drawn cells (also part of `make test`; the kit's DRC deck flags only a shape that lies wholly beyond 20 um) |
| `make p1db-sweep` | the compression bench in 1 dB steps from -30 to -10 dBm at 79 GHz at the four corners, with its table and record in `build/p1db_sweep/` |
| `make touchstone` | three-port Touchstone files (rfin24, rfin77, rfout) of both modes at the four corners, from the .sp runs of sp24 and sp77, in `build/touchstone/` (not committed); each file is read back by the two-port check and must give the bench's figures |
| `make model-test` | the self-checking testbench of the SystemVerilog model in Icarus (also part of `make test`) |
| `make datasheet-plots` | redraws the datasheet's plots from a `signoff run` folder (`SIGNOFF_RUN`) and the last compression sweep |
| `make datasheet-tables` | writes the datasheet's tables of figures, model parameters and out-of-band gain from the last `signoff run` of both configurations |
| `make mixer-records` | the mixer at tt outside CI: conversion, match and LO leakage at five points over 77 to 81 GHz and three over the 24 GHz band, the chain's compression sweep at 79 GHz, the imbalanced LO (1 dB, 5 degrees) in both bands and the noise estimate in both bands, with their table (`build/mixer_records/table.md`) and the datasheet's plot of conversion gain |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: cascode24, cascode77, bias_switch, band_decode, ptat_bias, dual_band_load, output_buffer, and the mixer's mixer_input, tandem_switch and if_amplifier |
| layout/ | the Magic script that draws the core (cascode24, cascode77, bias_switch, output_buffer) |
| spice/ | hand-written levels above them (dasl_core, dasl, and dasl_rx with the mixer), the coil model and the mixer input model that the LNA's own benches keep |
| benches/ | ngspice decks of every row of the specification, the load probe, the PTAT loop gain, the crossing corners, and the mixer and receive chain with the mixer's records (`mixer_sweeps.toml`); block benches of single cells in `benches/blocks` |
| model/ | the real-number SystemVerilog model, its self-checking testbench and the tone sweep that the model bench runs |
| tools/ | the two-port check, the reader of a sign-off run folder, the bench CPU figure and table, the load design, the PTAT loop gain, the model bench, the second pass of the AC benches, the noise breakdown, the compression table, the Touchstone writer, the layout picture, the latch-up tie check, the results, crossing and datasheet tables and the datasheet plots, and for the mixer the input network's design, the conversion measurement of two transients, the noise estimate and the records' table |
| signoff/ | the sign-off configurations of the whole IP and of the drawn core, the copy of the locked limits and the pending list |
| tests/ | Python tests, their cases, and planted faults |
| doc/ | datasheet, design review, design failures and recorded runs |
