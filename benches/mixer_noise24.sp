* Mixer noise estimate with the LO at 6 GHz, for RF at 24.1 GHz
.param f_rf=24.1g f_lo=6g lo_dbm=6 f_if_noise=100meg window=10n
.include mixer_noise.spice
.end
