* Mixer at 24.1 GHz with the LO 1 dB and 5 degrees out of balance
.include mixer_common.spice
.param lo_imbalance_db=1 lo_skew_deg=5

.param f_rf=24.1g f_lo=6g lo_dbm=6 band=0
.param reference_dbm=-30 first_dbm=-30 step_db=0 levels=0
.param tsettle=1n window=10n measure_port=1 measure_oxide=0

.include conversion.spice
.end
