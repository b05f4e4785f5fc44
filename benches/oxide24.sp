* Thin-oxide stress of the mixer in the receive chain at 24.1 GHz: the LNA
* driven with the largest input, -10 dBm, and the largest LO, +6 dBm
.include rx_common.spice

vport port rfin24 0
r77 rfin77 0 50

.param f_rf=24.1g f_lo=6g lo_dbm=6 band=0
.param reference_dbm=-10 first_dbm=-10 step_db=0 levels=0
.param tsettle=0.5n window=1n measure_port=0 measure_oxide=1

.include conversion.spice
.end
