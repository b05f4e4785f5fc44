* DASL noise figure in 24 GHz mode
.include common.spice
.param band=0
.include noise.spice
vsrc source 0 dc 0 ac 1
rsrc source rfin24 50 noisy=0
ridle rfin77 0 50 noisy=0

.control
* The operating point comes from a 5 us transient at full supply, so that the
* PTAT core has started, and is refused if its mirror gate is not pulled down
optran 0 0 0 1n 5u 0
op
if v(vcc) - v(xdut.pbias) < 0.3
  echo "Error: PTAT core not running at the operating point"
end
noise v(rfout) vsrc lin 11 24e9 24.25e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf)
print nf_max_db
set wr_singlescale
set wr_vecnames
wrdata nf.dat nf
.endc
.end
