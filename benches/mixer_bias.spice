* Mixer bias fixture: supply, bias pin, control pins, and the IP's own decode
* and PTAT cell for pbias

.include ../spice/dasl_rx.spice

* Bond wire from the supply source
lbond supply bond 0.5n
rbond bond vcc 0.2

* Bench bias current and control pins, as for the whole IP
iref supply ibias 10u
rref supply ibias 1meg
cref supply ibias 0.5p
rband band_drive band_sel 1k
rpd pd_drive pd 1k

* Decode and PTAT cell of the IP; the keep-alive sinks, which hold the
* cascodes' middle nodes in the IP, draw their 0.5 uA from vcc here
xdecode band_sel pd en24 en24_b en77 en77_b run run_b vcc 0 band_decode
xbias ibias run run_b pbias vcc vcc vcc vcc 0 ptat_bias
cw_pbias pbias 0 30f

* LO balance: the LO's negative side against its positive side, which the
* imbalanced-LO case sets after this
.param lo_imbalance_db=0 lo_skew_deg=0
