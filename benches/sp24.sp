* DASL S-parameters in 24 GHz mode
.include common.spice
.param band=0
.include sparams.spice
.end
