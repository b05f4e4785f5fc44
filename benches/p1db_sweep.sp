* DASL input compression sweep at 79 GHz in 77 GHz mode, 1 dB steps
.include common.spice

.param reference_dbm=-40 first_dbm=-30 step_db=1 levels=21 cycles=40 window=30

.include compression.spice
.end
