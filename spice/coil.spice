* Lumped on-chip coil, Q 15 at 24 GHz and at 81 GHz

* Series loss rs and shunt loss rp give 1/Q = rs/(wL) + wL/rp, which peaks
* at f0 = sqrt(24 GHz * 81 GHz) = 44.09 GHz with Qmax = 17.86. Both ends of
* the band then sit at Q = 15, and 77 GHz at 15.4.
.subckt coil a b l=100p
.param w0 = {2*3.14159265*44.09e9}
.param qmax = 17.86
lcoil a mid {l}
rseries mid b {w0*l/(2*qmax)}
rshunt a b {2*qmax*w0*l}
.ends coil
