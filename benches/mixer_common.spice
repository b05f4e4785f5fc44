* Mixer bench fixture: the mixer alone from a 50 ohm source, biased by the
* IP's own decode and PTAT cell, its supply current read by vmixer

.include mixer_bias.spice

* The mixer as in dasl_rx, with its pads and input line
vmixer vcc vcc_mixer 0
xmixer min lo_p lo_n ifout pbias vcc_mixer 0 mixer
cw_in min 0 10f
cpad_lop lo_p 0 20f
cpad_lon lo_n 0 20f
cpad_if ifout 0 20f

* RF port current into the mixer
vport port min 0
