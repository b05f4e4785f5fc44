* Receive chain compression sweep from rfin77 at 79 GHz, 2 dB steps
.include rx_common.spice

vport port rfin77 0
r24 rfin24 0 50

.param f_rf=79g f_lo=19.5g lo_dbm=6 band=1
.param reference_dbm=-40 first_dbm=-32 step_db=2 levels=10
.param tsettle=0.3n window=0.5n measure_port=0 measure_oxide=0

.include conversion.spice
.end
