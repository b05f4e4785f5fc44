* Mixer conversion, input match, LO leakage and supply power at 24.1 GHz
.include mixer_common.spice

* RF 24.1 GHz at -30 dBm available, LO 6 GHz at +6 dBm, IF 100 MHz measured
* over one period
.param f_rf=24.1g f_lo=6g lo_dbm=6 band=0
.param reference_dbm=-30 first_dbm=-30 step_db=0 levels=0
.param tsettle=1n window=10n measure_port=1 measure_oxide=0

.include conversion.spice
.end
