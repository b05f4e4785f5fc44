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
if $?dasl_second_pass
  * Second pass: Newton from the nodeset of the first pass, 24 GHz mode and
  * then 77 GHz mode
  op
  if v(vcc) - v(xdut.pbias) < 0.3 | v(xdut.en24) < 0.5 * v(vcc)
    echo "Error: 24 GHz mode not established at the operating point"
  end
  sp lin 11 24e9 24.25e9
  wrdata yield24.dat S_1_1 S_1_3 S_3_1 S_3_3
  alterparam band=1
  reset
  op
  if v(vcc) - v(xdut.pbias) < 0.3 | v(xdut.en77) < 0.5 * v(vcc)
    echo "Error: 77 GHz mode not established at the operating point"
  end
  sp lin 17 77e9 81e9
  wrdata yield77.dat S_2_2 S_2_3 S_3_2 S_3_3
else
  * First pass: a transient operating point, whose node voltages become the
  * nodeset of the second pass (see sparams.spice)
  optran 0 0 0 1n 5u 0
  op
  print all > first_pass.txt
  shell sh $ROOT/tools/second_pass.sh
  set dasl_second_pass
  optran 1 1 1 100n 10u 0
  source second_pass.sp
end
.endc
.end
