* Known compression for the compression bench: a tanh limiter behind the 77 GHz port
.param vdd=1.5
.param reference_dbm=-40 first_dbm=-24 step_db=2 levels=6 cycles=20 window=12
.param small_gain=10 clip=0.45
.include @ROOT@/spice/mixer_load.spice
.include @ROOT@/benches/compression.spice

* Supply and control pins into resistors
rsupply supply 0 150
rband band_drive 0 1k
rpd pd_drive 0 1k

* Matched input, and a limiter that drives rfout with no source impedance
rin rfin77 0 50
blimit rfout 0 v = {clip}*tanh({small_gain}*v(rfin77)/{clip})
.end
