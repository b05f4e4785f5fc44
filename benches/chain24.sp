* Receive chain from rfin24 to ifout at 24.1 GHz
.include rx_common.spice

vport port rfin24 0
r77 rfin77 0 50

* -40 dBm at 24.1 GHz, LO 6 GHz, the IF of 100 MHz fitted over 0.3 of its
* period, since a chain run costs about 60 CPU seconds per simulated ns
.param f_rf=24.1g f_lo=6g lo_dbm=6 band=0
.param reference_dbm=-40 first_dbm=-40 step_db=0 levels=0
.param tsettle=0.6n window=3n measure_port=0 measure_oxide=0

.include conversion.spice
.end
