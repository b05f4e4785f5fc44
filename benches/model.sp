* DASL transistor figures for the SystemVerilog model: S21 and NF of both modes, band change and pd release
.include common.spice

* Mode and control timeline; the defaults hold band and pd still
.param band_start=0 band_end=0 ramp=1 tswitch=1 tpd=1 trelease=2

vsupply supply 0 dc {vdd} pwl(0 {(1-ramp)*vdd} 1u {vdd})
vband band_drive 0 dc {band_start*vdd} pwl(0 {band_start*vdd} {tswitch} {band_start*vdd} {tswitch+100p} {band_end*vdd})
vpd pd_drive 0 dc 0 pwl(0 0 {tpd} 0 {tpd+100p} {vdd} {trelease} {vdd} {trelease+100p} 0)

* Three ports as in sparams.spice. The active port is the input of .noise,
* and port sources are noiseless there, as in noise.spice.
v24 rfin24 0 dc 0 ac {1-band_start} portnum 1 z0 50
v77 rfin77 0 dc 0 ac {band_start} portnum 2 z0 50
vout rfout 0 dc 0 ac 0 portnum 3 z0 50
xpad rfout 0 mixer_pad

.control
set wr_singlescale
set wr_vecnames
if $?dasl_stage
  * Newton from the nodeset, else source stepping, as in sparams.spice
  optran 1 0 1 100n 10u 0

  * Second pass of one mode, solved and refused as in sparams.spice. The
  * 24 GHz mode starts from the first pass, the 77 GHz mode from the end of
  * the settling run.
  if $dasl_stage = 24
    * S21 at 25 MHz steps around the band, of which the model bench fits
    * every tenth and compares the band, and NF over the band
    sp lin 101 23e9 25.5e9
    wrdata s21_24.dat S_3_1
    noise v(rfout) v24 lin 11 24e9 24.25e9
    setplot previous
    let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
    wrdata nf_24.dat nf

    * Settling run: band change to 77 GHz at 10 ns, pd high at 200 ns and
    * released at 700 ns, no RF. Its parameters change the sources only
    * after time zero, so its first point is the operating point that the
    * runs above solved by the same path, and it is checked in place of an
    * op of its own. Its end is the nodeset of the 77 GHz mode. The run keeps
    * every vector for that, so it is cut to 100 ns points before it is
    * written.
    alterparam ramp=0
    alterparam band_end=1
    alterparam tswitch=10n
    alterparam tpd=200n
    alterparam trelease=700n
    reset
    save all @l.xdut.xle77.lcoil[i] @l.xdut.xle24.lcoil[i]
    tran 100n 2.5u 0 2n
    let second_supply = abs(i(vsupply)[0])
    let headroom = v(vcc)[0] - v(pbias)[0]
  else
    * S21 at 100 MHz steps over the band, of which the model bench fits
    * every fifth and compares all. keepopinfo keeps the run's operating
    * point, which is checked below.
    alterparam band_start=1
    alterparam band_end=1
    reset
    option keepopinfo
    sp lin 41 77e9 81e9
    setplot previous
    let second_supply = abs(i(vsupply))
    let headroom = v(vcc) - v(pbias)
  end
  let first_supply_ma = $dasl_first_supply * 1e3
  let second_supply_ma = second_supply * 1e3
  echo "first_pass_supply_{$dasl_stage}_ma = $&first_supply_ma"
  echo "second_pass_supply_{$dasl_stage}_ma = $&second_supply_ma"
  if abs(second_supply - $dasl_first_supply) > 0.01 * $dasl_first_supply
    echo "Error: supply current of the second pass differs from the transient's by more than 1 percent"
  end
  if headroom < 0.3
    echo "Error: PTAT core not running at the operating point"
  end

  if $dasl_stage = 24
    wrdata settle.dat @l.xdut.xle77.lcoil[i] @l.xdut.xle24.lcoil[i] v(xdut.in77) i(vsupply)
    let last_supply = abs(i(vsupply)[length(i(vsupply)) - 1])
    set dasl_first_supply = "$&last_supply"
    unlet last_supply second_supply headroom first_supply_ma second_supply_ma
    linearize
    set filetype=ascii
    write settle.raw
    shell python3 $ROOT/tools/second_pass.py settle.raw second_77.sp nodeset_77.spice
  else
    setplot next
    wrdata s21_77.dat S_3_2
    noise v(rfout) v77 lin 17 77e9 81e9
    setplot previous
    let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
    wrdata nf_77.dat nf
  end
else
  * First pass in the 24 GHz mode, as in sparams.spice
  tran 1n 3u 2.95u 2n
  let first_supply = abs(i(vsupply)[length(i(vsupply)) - 1])
  set dasl_first_supply = "$&first_supply"
  set filetype=ascii
  write first_pass.raw
  shell python3 $ROOT/tools/second_pass.py first_pass.raw second_24.sp nodeset_24.spice
  set dasl_stage = 24
  source second_24.sp
  set dasl_stage = 77
  source second_77.sp
end
.endc
.end
