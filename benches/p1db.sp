* DASL input 1 dB compression at 79 GHz in 77 GHz mode
.include common.spice

* Six levels 2 dB apart from -24 dBm, after a small-signal reference at
* -40 dBm that shows whether -24 dBm is already compressed. Each level has
* 20 cycles, and the last 12 are measured, since the load's tank settles
* within about two cycles.
.param reference_dbm=-40 first_dbm=-24 step_db=2 levels=6 cycles=20 window=12

.include compression.spice
.end
