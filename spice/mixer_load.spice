* Mixer input model: 50 ohm with 10 fF of pad and line

.subckt mixer_load in gnd
rin in gnd 50
cpad in gnd 10f
.ends mixer_load

* Pad and line only, for S-parameter benches whose port is the 50 ohm
.subckt mixer_pad in gnd
cpad in gnd 10f
.ends mixer_pad
