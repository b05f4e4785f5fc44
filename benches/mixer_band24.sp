* Mixer conversion across 24.00 to 24.25 GHz, IF 100 MHz on the side that
* keeps the LO within 6.00 to 6.06 GHz
.include mixer_common.spice

* f_rf comes from signoff sim --at f_rf=... (make mixer-records)
.param f_lo={(f_rf - 0.1g*sgn(f_rf - 24.05g))/4} lo_dbm=6 band=0
.param reference_dbm=-30 first_dbm=-30 step_db=0 levels=0
.param tsettle=1n window=10n measure_port=1 measure_oxide=0

.include conversion.spice
.end
