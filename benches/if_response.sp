* IF amplifier's closed-loop response and output match, for the stability of its shunt feedback
.include mixer_bias.spice

* Hold node as the mixer leaves it at 19.5 GHz LO: about 530 ohm with
* 130 fF (bench mixer_noise77), and the IF into 50 ohm through the board's
* DC block
.param ramp=1 drive=1 inject=0
vsupply supply 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})
vband band_drive 0 0
vpd pd_drive 0 0
vsource source 0 dc 0 ac {drive}
rsource source hold 530
chold hold 0 130f
xif hold ifout pbias vcc 0 if_amplifier
cpad_if ifout 0 20f
iinject 0 ifout dc 0 ac {inject}
cifblock ifout ifload 3n
rifload ifload 0 50

.control
if $?if_second_pass
  * Newton from the nodeset, else source stepping, as in sparams.spice
  optran 1 0 1 100n 10u 0
  let missing = 1e30

  * Gain from the hold node to the 50 ohm load, 10 kHz to 20 GHz
  alterparam ramp=0
  reset
  ac dec 40 1e4 20e9
  let gain = vdb(ifload) - vdb(hold)
  meas ac gain_100m find gain at=100e6
  meas ac gain_1m find gain at=1e6
  meas ac gain_1g find gain at=1e9
  meas ac gain_peak max gain from=1e6 to=20e9
  let peaking = gain_peak - gain_100m
  let lower = gain_100m - 3
  meas ac corner_low when gain=$&lower rise=1
  meas ac corner_high when gain=$&lower fall=last
  let corner_low_mhz = corner_low/1e6
  let corner_high_ghz = corner_high/1e9
  echo "gain_1m_db = $&gain_1m"
  echo "gain_100m_db = $&gain_100m"
  echo "gain_1g_db = $&gain_1g"
  echo "peaking_db = $&peaking"
  echo "corner_low_mhz = $&corner_low_mhz"
  echo "corner_high_ghz = $&corner_high_ghz"

  * Output impedance from a current into ifout with the load in place; the
  * DC block and the load are taken off again, and the reflection is
  * against 50 ohm over 1 MHz to 1 GHz
  alterparam drive=0
  alterparam inject=1
  reset
  ac dec 40 1e6 1e9
  let load = 50 + 1/j(2*pi*frequency*3e-9)
  let zout = 1/(1/v(ifout) - 1/load)
  let s22 = db(abs((zout - 50)/(zout + 50)))
  let s22_worst = vecmax(s22)
  echo "s22_worst_db = $&s22_worst"
  shell python3 $ROOT/tools/bench_cpu.py
else
  * Settling run from the supply ramp, 7 us for the input coupling
  tran 4n 7u 5.8u 4n
  set filetype=ascii
  write settle
  shell python3 $ROOT/tools/second_pass.py settle second.sp nodeset.spice
  set if_second_pass
  source second.sp
end
.endc
.end
