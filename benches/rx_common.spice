* Receive chain bench fixture: bond wire, bias pin, control pins and the IP
* from its antenna ports to its IF port

.include ../spice/dasl_rx.spice

* Bond wire from the supply source
lbond supply bond 0.5n
rbond bond vcc 0.2

* Bench bias current, present whenever the supply is
iref supply ibias 10u
rref supply ibias 1meg
cref supply ibias 0.5p

* Control pins through 1 kohm
rband band_drive band_sel 1k
rpd pd_drive pd 1k

xdut rfin24 rfin77 lo_p lo_n ifout vcc 0 ibias band_sel pd dasl_rx

* LO balance: the LO's negative side against its positive side, which the
* imbalanced-LO case sets after this
.param lo_imbalance_db=0 lo_skew_deg=0
