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

| Port | Direction | Description |
|---|---|---|
| rfin24 | input | 24 GHz RF input, 50 ohm, AC coupled on chip |
| rfin77 | input | 77 to 81 GHz RF input, 50 ohm, AC coupled on chip |
| rfout | output | 50 ohm output into the mixer input model (50 ohm and 10 fF), AC coupled |
| vcc | supply | 1.35 to 1.65 V |
| gnd | ground | substrate and RF ground |
| ibias | input | 10 uA into the pin whenever vcc is present |
| band_sel | input | 0 selects 24 GHz, 1 selects 77 GHz, CMOS levels of vcc |
| pd | input | 1 powers down every branch except the keep-alive sinks |

## Results

Every figure below comes from the `bash .ci/run` of 2026-12-23 22:52 to 22:59 UTC on a clean clone of commit "Bias switch rows only as wide as its widest row, ties sized for Magic's contact packing", with an empty HOME, on a machine without matplotlib, pillow or pytest, which .ci/run installed. The drawn core (cascode24, cascode77, bias_switch) is simulated from its extracted layout and every other cell from its schematic; model_gain_77g compares the SystemVerilog model with those transistors. `signoff run signoff/dasl_core.toml` ended in SIGNOFF PASS (DRC, LVS, extraction, the row core_load_cap and the planted layout fault) and `signoff run signoff/dasl.toml` in SIGNOFF OPEN, with only nf_77g failing, which is on the pending list. off_path_ic is taken at 125 C with each corner's process and supply, the power rows at tt only, the yield at ss_cold and the breakdown rows at ff_hot, as the specification states. The datasheet, `doc/datasheet.rst`, gives the same figures with their margins and the model's parameters at each corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit | Status |
|---|---|---|---|---|---|---|---|
| s21_24g | ≥ 12 | 21.75 | 20.29 | 17.69 | 22.30 | dB | met |
| s21_77g | ≥ 8 | 16.56 | 14.87 | 9.36 | 16.88 | dB | met |
| nf_77g | ≤ 7 | 6.63 | 6.55 | 9.41 | 7.20 | dB | missed at ss_hot and ff_hot, pending |
| nf_24g | ≤ 4.5 (stretch) | 2.79 | 2.60 | 4.23 | 3.18 | dB | met |
| s11_24g | ≤ -7 | -13.34 | -11.84 | -8.83 | -14.43 | dB | met |
| s11_77g | ≤ -7 | -14.88 | -14.10 | -14.86 | -15.21 | dB | met |
| s22_24g (own) | ≤ -7 | -8.34 | -7.29 | -7.55 | -9.98 | dB | met |
| s22_77g (own) | ≤ -7 | -9.13 | -10.93 | -8.18 | -8.35 | dB | met |
| isolation_24port_at_24g | ≤ -15 | -54.67 | -56.61 | -50.58 | -53.06 | dB | met |
| isolation_24port_at_77g | ≤ -15 | -44.36 | -46.16 | -48.19 | -43.81 | dB | met |
| k_24mode | ≥ 1 | 26.5 | 42.1 | 47.8 | 17.9 |  | met |
| k_77mode | ≥ 1 | 15.6 | 23.0 | 27.9 | 11.7 |  | met |
| delta_24mode | ≤ 1 | 0.975 | 0.978 | 0.963 | 0.972 |  | met |
| delta_77mode | ≤ 1 | 0.977 | 0.980 | 0.962 | 0.975 |  | met |
| off_path_ic | ≤ 1 | 0.544 | 0.531 | 0.531 | 0.557 | uA | met |
| power_24mode | ≤ 18 | 12.45 |  |  |  | mW | met |
| power_77mode | ≤ 18 | 14.59 |  |  |  | mW | met |
| gain_yield | ≥ 0.95 |  | 1 (40 samples) |  |  |  | met |
| vce_input_min | ≥ 0.3 | 0.496 | 0.330 | 0.468 | 0.719 | V | met |
| vce_peak | ≤ 1.6 |  |  |  | 1.380 | V | met |
| vce_peak_powerdown (own) | ≤ 1.6 |  |  |  | 1.301 | V | met |
| idle_vce (own) | ≤ 1.6 |  |  |  | 1.256 | V | met |
| function_typical | ≥ 2 | 2 |  |  |  |  | met |
| function | ≥ 2 | 2 | 2 | 2 | 2 |  | met |
| startup | ≤ 5 | 1.465 | 1.744 | 1.546 | 1.256 | us | met |
| ptat_loop | ≥ 45 | 73.0 | 74.9 | 75.1 | 71.5 | deg | met |
| decode_midrail (own) | = 1 | 1 | 1 | 1 | 1 |  | met |
| model_gain_77g (model) | ≤ 1 | 0.003 | 0.004 | 0.008 | 0.005 | dB | met |
| ip1db_79g | ≥ -20 (stretch) | -19.66 | -18.79 | -15.78 | -22.71 | dBm | missed at ff_hot, stretch |
| core_load_cap (own, core alone) | ≤ 101.4 | 89.4 | 95.3 | 100.5 | 84.4 | fF | met |

The four planted faults fail their checks: a start-up leg that never releases fails the row startup, a reference unit's base strap left off fails LVS of the drawn core, a NOR24 gate of the decode taken from the band_sel pin fails decode_midrail, and C1 of the shared load drawn 9.45 um long instead of 19.45 um fails s21_77g at every corner. The least S21 over 77 to 81 GHz of the 40 mismatch samples at ss_cold is 13.51 dB. The signoff run of the whole IP took 326 s of wall time on 8 cores and the whole of `.ci/run` 415 s, which printed 37.4 CPU minutes, within the 90 CPU minutes that CI is held to (an earlier run of the same netlist printed 50.7, since the machine's speed varies between runs). Spread over two cores that is 19 to 26 minutes, an estimate, since no 2-core machine has run it. The large bench, the 40 yield samples and the model bench take most of it (`doc/runs.rst` has the CPU seconds of every bench at every corner). K and delta are judged up to 110 GHz. In the 77 GHz mode the path from rfin77 has 17.4 to 21.0 dB of gain at 24 GHz, because the shared load keeps both poles, and the datasheet states it with the other out-of-band figures. The runs behind these figures, the CPU table, the crossings, the compression sweep, the model's fit with and without the load fault and the noise breakdown are in `doc/runs.rst`.

## Running it

Everything is built from source by `make`: the xschem netlists of the cells and the GDS of the drawn core (`make layout`, Magic). The project needs `signoff`, the sign-off tool of this workplace, together with ngspice 45, xschem, Magic, netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Icarus Verilog (`iverilog -g2012`, for the model), GNU make and Python 3 with the packages of `requirements.txt` (pytest, numpy, matplotlib and pillow), which `.ci/run` installs. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, two commands do everything:

| Command | What it does |
|---|---|
| `make -j4 results` | netlists the cells, draws the core, runs every bench of `signoff/dasl.toml` that has rows once at the typical corner and prints the table of figures (`build/results/table.md`), each with what its run simulated from the extracted layout and what from the schematic |
| `bash .ci/run` | installs what the project uses and runs `make test`: the Python tests, the model's testbench in Icarus, then `signoff run` on `signoff/dasl_core.toml` (the drawn core: DRC, LVS, extraction, its own row and the planted layout fault) and on `signoff/dasl.toml` (every row of the specification on the whole IP, with the drawn core from its extracted layout), each with its wall time, then the CPU table of every bench run and planted fault (`make cpu-table`), the pending list, and last its own CPU time |

Longer runs outside CI, whose results are recorded in `doc/runs.rst`:

| Command | What it does |
|---|---|
| `make load-design` | probes the load node at the four corners (bench load_probe) and solves the shared load with `tools/load_design.py` |
| `make noise-record` | noise77 at ss_hot with its breakdown by device (`record=1`), the two-port NFmin, and the share of each device group in the added noise at 77 and 81 GHz |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`benches/crossings/dasl_crossings.toml`) |
| `make layout-png` | redraws `doc/img/dasl_core_layout.png` from the GDS |
| `make p1db-sweep` | the compression bench in 1 dB steps from -30 to -10 dBm at 79 GHz at the four corners, with its table and record in `build/p1db_sweep/` |
| `make touchstone` | three-port Touchstone files (rfin24, rfin77, rfout) of both modes at the four corners, from the .sp runs of sp24 and sp77, in `build/touchstone/` (not committed); each file is read back by the two-port check and must give the bench's figures |
| `make model-test` | the self-checking testbench of the SystemVerilog model in Icarus (also part of `make test`) |
| `make datasheet-plots` | redraws the datasheet's plots from a `signoff run` folder (`SIGNOFF_RUN`) and the last compression sweep |
| `make datasheet-tables` | writes the datasheet's tables of figures, model parameters and out-of-band gain from the last `signoff run` of both configurations |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: cascode24, cascode77, bias_switch, band_decode, ptat_bias, dual_band_load, output_buffer |
| layout/ | the Magic script that draws the core (cascode24, cascode77, bias_switch, output_buffer) |
| spice/ | hand-written levels above them (dasl_core, dasl), the coil model and the mixer input model |
| benches/ | ngspice decks of every row of the specification, the load probe, the PTAT loop gain, and the crossing corners |
| model/ | the real-number SystemVerilog model, its self-checking testbench and the tone sweep that the model bench runs |
| tools/ | the two-port check, the reader of a sign-off run folder, the bench CPU figure and table, the load design, the PTAT loop gain, the model bench, the second pass of the AC benches, the noise breakdown, the compression table, the Touchstone writer, the layout picture, the results, crossing and datasheet tables and the datasheet plots |
| signoff/ | the sign-off configurations of the whole IP and of the drawn core, the copy of the locked limits and the pending list |
| tests/ | Python tests, their cases, and planted faults |
| doc/ | datasheet, design review, design failures and recorded runs |
