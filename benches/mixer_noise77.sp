* Mixer noise estimate with the LO at 19.5 GHz, for RF at 79 GHz
.param f_rf=79g f_lo=19.5g lo_dbm=6 f_if_noise=100meg window=2n
.include mixer_noise.spice
.end
