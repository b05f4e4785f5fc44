* Noise of DASL from one input, source resistor alone at 290 K

vsupply supply 0 {vdd}
vband band_drive 0 {band*vdd}
vpd pd_drive 0 0

* Terminations are noiseless, so only the IP adds to the source's 4kT0R
rout rfout 0 50 noisy=0
xpad rfout 0 mixer_pad
