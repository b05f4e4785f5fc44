* Thin-oxide stress of the mixer in the receive chain at 79 GHz: the LNA
* driven with the largest input, -10 dBm, and the largest LO, +6 dBm
.include rx_common.spice

vport port rfin77 0
r24 rfin24 0 50

.param f_rf=79g f_lo=19.5g lo_dbm=6 band=1
.param reference_dbm=-10 first_dbm=-10 step_db=0 levels=0
.param tsettle=0.3n window=0.5n measure_port=0 measure_oxide=1

.include conversion.spice
.end
