* Mixer conversion across 77 to 81 GHz, IF 1 GHz on the side that keeps the
* LO within 19.25 to 20.25 GHz (below 77.5 GHz the RF sits under 4 f_LO)
.include mixer_common.spice

* f_rf comes from signoff sim --at f_rf=... (make mixer-records)
.param f_lo={(f_rf - 1g*sgn(f_rf - 77.5g))/4} lo_dbm=6 band=1
.param reference_dbm=-30 first_dbm=-30 step_db=0 levels=0
.param tsettle=0.7n window=1n measure_port=1 measure_oxide=0

.include conversion.spice
.end
