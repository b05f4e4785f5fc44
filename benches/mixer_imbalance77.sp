* Mixer at 79 GHz with the LO 1 dB and 5 degrees out of balance
.include mixer_common.spice
.param lo_imbalance_db=1 lo_skew_deg=5

.param f_rf=79g f_lo=19.5g lo_dbm=6 band=1
.param reference_dbm=-30 first_dbm=-30 step_db=0 levels=0
.param tsettle=0.7n window=1n measure_port=1 measure_oxide=0

.include conversion.spice
.end
