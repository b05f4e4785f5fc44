* Thin-oxide stress of the mixer: the largest LO and a large RF at 79 GHz
.include mixer_common.spice

* LO +6 dBm available, RF 0 dBm available, about the LNA's saturated output
.param f_rf=79g f_lo=19.5g lo_dbm=6 band=1
.param reference_dbm=0 first_dbm=0 step_db=0 levels=0
.param tsettle=0.7n window=1n measure_port=1 measure_stage=0 measure_oxide=1

.include conversion.spice
.end
