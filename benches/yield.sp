* DASL gain of both modes for one mismatch sample
.include common.spice
.param band=0
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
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
  * Newton from the nodeset, else source stepping, as in sparams.spice
  optran 1 0 1 100n 10u 0

  * Second pass: the DC operating point from the nodeset of the first pass,
  * kept and refused as in sparams.spice, 24 GHz mode and then 77 GHz mode.
  * The first pass runs in 24 GHz mode, so the supply current is compared in
  * that mode only.
  option keepopinfo

  sp lin 11 24e9 24.25e9
  setplot previous
  let first_supply_ma = $dasl_first_supply * 1e3
  let second_supply_ma = abs(i(vsupply)) * 1e3
  echo "first_pass_supply_ma = $&first_supply_ma"
  echo "second_pass_supply_ma = $&second_supply_ma"
  if abs(second_supply_ma - first_supply_ma) > 0.01 * first_supply_ma
    echo "Error: supply current of the second pass differs from the transient's by more than 1 percent"
  end
  if v(vcc) - v(pbias) < 0.3 | v(xdut.en24) < 0.5 * v(vcc)
    echo "Error: 24 GHz mode not established at the operating point"
  end
  setplot next
  wrdata yield24.dat S_1_1 S_1_3 S_3_1 S_3_3

  alterparam band=1
  reset
  option keepopinfo
  sp lin 17 77e9 81e9
  setplot previous
  if v(vcc) - v(pbias) < 0.3 | v(xdut.en77) < 0.5 * v(vcc)
    echo "Error: 77 GHz mode not established at the operating point"
  end
  setplot next
  wrdata yield77.dat S_2_2 S_2_3 S_3_2 S_3_3
else
  * First pass: a transient operating point, whose node voltages become the
  * nodeset of the second pass (see sparams.spice)
  tran 1n 3u 2.95u 2n
  let first_supply = abs(i(vsupply)[length(i(vsupply)) - 1])
  set dasl_first_supply = "$&first_supply"
  set filetype=ascii
  write first_pass.raw
  shell python3 $ROOT/tools/second_pass.py
  set dasl_second_pass
  source second_pass.sp
  shell python3 $ROOT/tools/bench_cpu.py
end
.endc
.end
