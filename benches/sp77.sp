* DASL S-parameters in 77 GHz mode
.include common.spice
.param band=1
.include sparams.spice
.end
