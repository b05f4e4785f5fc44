* DASL gain of both modes for one mismatch sample
.include common.spice
.param band=0
vsupply supply 0 {vdd}
vband band_drive 0 {band*vdd}
vpd pd_drive 0 0

v24 rfin24 0 dc 0 ac 1 portnum 1 z0 50
v77 rfin77 0 dc 0 ac 0 portnum 2 z0 50
vout rfout 0 dc 0 ac 0 portnum 3 z0 50
xpad rfout 0 mixer_pad

.control
set wr_singlescale
set wr_vecnames
* The operating point comes from a 5 us transient at full supply, so that the
* PTAT core has started, and is refused if its mirror gate is not pulled down
optran 0 0 0 1n 5u 0
op
if v(vcc) - v(xdut.pbias) < 0.3
  echo "Error: PTAT core not running at the operating point"
end
sp lin 11 24e9 24.25e9
wrdata yield24.dat S_1_1 S_1_3 S_3_1 S_3_3
alterparam band=1
reset
op
if v(vcc) - v(xdut.pbias) < 0.3
  echo "Error: PTAT core not running at the operating point"
end
sp lin 17 77e9 81e9
wrdata yield77.dat S_2_2 S_2_3 S_3_2 S_3_3
.endc
.end
