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
 rfin77 --[Cblk]--[Lg77]--+ cascode77 --+--------------- load -+- C2    cascode buffer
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

RESULTS_TABLE

## Running it

Everything is built from source by `make`. The project needs `signoff`, the sign-off tool of this workplace, together with ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), GNU make and Python 3 with numpy, pytest and matplotlib. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, two commands do everything:

| Command | What it does |
|---|---|
| `make -j4 results` | netlists the cells, runs every bench once at the typical corner and prints the table of figures (`build/results/table.md`) |
| `bash .ci/run` | installs what the project uses and runs `make test`: the Python tests and `signoff run signoff/dasl.toml`, with its wall time |

`make test` is the test command that CI runs. `make datasheet-plots` redraws the datasheet's plots from the last `signoff run`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: cascode24, cascode77, bias_switch, band_decode, ptat_bias, dual_band_load, output_buffer |
| spice/ | hand-written levels above them (dasl_core, dasl), the coil model and the mixer input model |
| benches/ | ngspice decks of every row of the specification |
| tools/ | the two-port check, the load design, the results table and the datasheet plots |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | Python tests, their cases, and planted faults |
| doc/ | datasheet, design review, design failures and recorded runs |
