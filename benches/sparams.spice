* Three-port S-parameters of DASL at the mode set by band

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
  * Second pass: the DC operating point from the nodeset of the first pass.
  * Newton alone converges from it at ss_cold only. Both gmin steppings fail
  * at ss_hot and ff_hot after thousands of iterations, and at tt they take
  * as long as source stepping to the same point, so source stepping follows
  * Newton. It could settle in another state, and each sp run solves the
  * point again, so keepopinfo keeps each run's point, and a run is refused
  * if its supply current differs from the transient's by more than 1
  * percent, or if the PTAT core is not running. The last sweep runs on to
  * 110 GHz, which a decade sweep from 1 GHz steps over (its last point is
  * 105.9 GHz). The 24 GHz band sweep spans 20 to 30 GHz in 25 MHz steps,
  * so that it also gives the lower pole's peak in the 77 GHz mode.
  optran 1 0 1 100n 10u 0
  option keepopinfo

  sp dec 40 1e9 110e9
  setplot previous
  let first_supply_ma = $dasl_first_supply * 1e3
  let second_supply_ma = abs(i(vsupply)) * 1e3
  echo "first_pass_supply_ma = $&first_supply_ma"
  echo "second_pass_supply_ma = $&second_supply_ma"
  if abs(second_supply_ma - first_supply_ma) > 0.01 * first_supply_ma | v(vcc) - v(pbias) < 0.3
    echo "Error: operating point of the wide sweep is not the transient's"
  end
  setplot next
  wrdata sp.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
  set appendwrite

  sp lin 401 20e9 30e9
  setplot previous
  let first_supply_ma = $dasl_first_supply * 1e3
  let second_supply_ma = abs(i(vsupply)) * 1e3
  if abs(second_supply_ma - first_supply_ma) > 0.01 * first_supply_ma | v(vcc) - v(pbias) < 0.3
    echo "Error: operating point of the 20 to 30 GHz sweep is not the transient's"
  end
  setplot next
  wrdata sp.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

  sp lin 133 77e9 110e9
  setplot previous
  let first_supply_ma = $dasl_first_supply * 1e3
  let second_supply_ma = abs(i(vsupply)) * 1e3
  if abs(second_supply_ma - first_supply_ma) > 0.01 * first_supply_ma | v(vcc) - v(pbias) < 0.3
    echo "Error: operating point of the 77 to 110 GHz sweep is not the transient's"
  end
  setplot next
  wrdata sp.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
else
  * First pass: the whole IP has no DC solution from a zero start, and the
  * small-signal state left by a transient operating point is not to be
  * trusted (it moved S21 by up to 2.5 dB with the transient's step). So a
  * 3 us transient powers the IP up, and its node voltages at the end become
  * the nodeset of this deck, from which the second pass solves the DC
  * operating point. The transient starts from ngspice's operating point at
  * the supply's DC value, whatever state that is, and the supply then falls
  * to zero and ramps up again over 1 us, so the start-up circuit always
  * acts. ngspice's transient operating point, which steps the supply on
  * from an all-zero state, lost the extracted core's shorted dummies at
  * ss_cold (NaN in their self-heating), so it is not used. The step limit
  * is 2 ns. ngspice's least step is 1e-11 of the limit, and at 5 ns and
  * more some runs stopped with "timestep too small" where an npn13G2 turns
  * on during the ramp or off in power-down. 3 us is enough, since the large
  * bench finds the supply current still within 0.5 percent from 2 to 3 us
  * in every mode and at every corner.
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
