* Loop gain of the PTAT core by double injection at MN1's gate, inside DASL
.include common.spice

* The 24 GHz mode gave the same figures at tt to four digits, as pbias sees
* the same load in both modes, so the loop is run in the 77 GHz mode only
.param band=1
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
vband band_drive 0 {band*vdd}
vpd pd_drive 0 0

* RF ports in 50 ohm, output into the mixer pad
rin24 rfin24 0 50
rin77 rfin77 0 50
rout rfout 0 50
xpad rfout 0 mixer_pad

.control
set wr_singlescale
set wr_vecnames
if $?dasl_second_pass
  * Newton from the nodeset, else source stepping, as in sparams.spice
  optran 1 0 1 100n 10u 0

  * Second pass: the DC operating point from the nodeset of the first pass,
  * solved and refused as in sparams.spice, with the start-up leg off.
  * keepopinfo keeps the point of the first AC run, which is checked.
  option keepopinfo

  * Voltage injection
  alter @v.xdut.xbias.vloop[acmag] = 1
  alter @i.xdut.xbias.iloop[acmag] = 0
  ac dec 20 10 100e9
  setplot previous
  let first_supply_ma = $dasl_first_supply * 1e3
  let second_supply_ma = abs(i(vsupply)) * 1e3
  let headroom = v(vcc) - v(pbias)
  let leg_ua = abs(@n.xdut.xbias.xmr.nsg13_hv_nmos[ids]) * 1e6
  let core_ua = abs(@n.xdut.xbias.xmp2.nsg13_hv_pmos[ids]) * 1e6
  echo "first_pass_supply_ma = $&first_supply_ma"
  echo "second_pass_supply_ma = $&second_supply_ma"
  echo "pbias_headroom_v = $&headroom"
  echo "core_ua = $&core_ua"
  echo "leg_ua = $&leg_ua"
  if abs(second_supply_ma - first_supply_ma) > 0.01 * first_supply_ma
    echo "Error: supply current of the second pass differs from the transient's by more than 1 percent"
  end
  if headroom < 0.3
    echo "Error: PTAT core not running at the operating point"
  end
  if leg_ua > 0.01 * core_ua
    echo "Error: start-up leg still on at the operating point"
  end
  setplot next
  wrdata voltage.dat v(xdut.xbias.mn1_gate) i(v.xdut.xbias.vloop)

  * Current injection
  alter @v.xdut.xbias.vloop[acmag] = 0
  alter @i.xdut.xbias.iloop[acmag] = 1
  ac dec 20 10 100e9
  wrdata current.dat v(xdut.xbias.mn1_gate) i(v.xdut.xbias.vloop)
else
  * First pass: a transient operating point, whose node voltages become the
  * nodeset of the second pass (see sparams.spice). AC runs straight after
  * the transient operating point read the loop gain at tt as 13 dB instead
  * of 56 dB, so the loop is measured in the second pass only.
  tran 1n 3u 2.95u 2n
  let first_supply = abs(i(vsupply)[length(i(vsupply)) - 1])
  set dasl_first_supply = "$&first_supply"
  set filetype=ascii
  write first_pass.raw
  shell python3 $ROOT/tools/second_pass.py
  set dasl_second_pass
  source second_pass.sp
end
.endc
.end
