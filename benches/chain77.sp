* Receive chain from rfin77 to ifout at 79 GHz: gain, and compression
* against the LNA's own
.include rx_common.spice

vport port rfin77 0
r24 rfin24 0 50

* Reference at -40 dBm, then three levels 6 dB apart that bracket the
* chain's and the LNA's input P1dB, each with 0.3 ns to settle and half an
* IF period fitted. A chain run costs about 60 CPU seconds per simulated ns,
* so the levels are few and short; the compression sweep in 2 dB steps is
* a make target.
.param f_rf=79g f_lo=19.5g lo_dbm=6 band=1
.param reference_dbm=-40 first_dbm=-30 step_db=6 levels=3
.param tsettle=0.3n window=0.5n measure_port=0 measure_oxide=0

.include conversion.spice
.end
