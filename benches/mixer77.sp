* Mixer conversion, input match, LO leakage and supply power at 79 GHz
.include mixer_common.spice

* RF 79 GHz at -30 dBm available, LO 19.5 GHz at +6 dBm, IF 1 GHz measured
* over one period
.param f_rf=79g f_lo=19.5g lo_dbm=6 band=1
.param reference_dbm=-30 first_dbm=-30 step_db=0 levels=0
.param tsettle=0.7n window=1n measure_port=1 measure_oxide=0

.include conversion.spice
.end
