* DASL noise figure in 77 GHz mode
.include common.spice
.param band=1

* The breakdown by device and the two-port noise parameters are records of
* make noise-record (record=1), not of the sign-off
.param record=0
.csparam record={record}
.include noise.spice
* The port source is noiseless in .noise, like the idle and output terminations
vsrc rfin77 0 dc 0 ac 1 portnum 1 z0 50
ridle rfin24 0 50 noisy=0

.control
if $?dasl_second_pass
  * Newton from the nodeset, else source stepping, as in sparams.spice
  optran 1 0 1 100n 10u 0

  * Second pass: the DC operating point from the nodeset of the first pass,
  * solved and refused as in sparams.spice. keepopinfo keeps the point of
  * the noise run, one plot behind its spectrum.
  option keepopinfo
  noise v(rfout) vsrc lin 17 77e9 81e9
  setplot previous
  setplot previous
  let first_supply_ma = $dasl_first_supply * 1e3
  let second_supply_ma = abs(i(vsupply)) * 1e3
  echo "first_pass_supply_ma = $&first_supply_ma"
  echo "second_pass_supply_ma = $&second_supply_ma"
  if abs(second_supply_ma - first_supply_ma) > 0.01 * first_supply_ma
    echo "Error: supply current of the second pass differs from the transient's by more than 1 percent"
  end
  if v(vcc) - v(pbias) < 0.3
    echo "Error: PTAT core not running at the operating point"
  end
  let kelvin = v(celsius) + 273.15
  set dasl_kelvin = "$&kelvin"
  setplot next
  let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
  let nf_max_db = vecmax(nf)
  print nf_max_db
  set wr_singlescale
  set wr_vecnames
  wrdata nf.dat nf

  if record > 0
    * Integrated noise of each device near both band edges, for
    * tools/noise_breakdown.py
    noise v(rfout) vsrc lin 2 76.95e9 77.05e9 1
    print all > breakdown_77g.txt
    noise v(rfout) vsrc lin 2 80.95e9 81.05e9 1
    print all > breakdown_81g.txt

    * Two-port noise parameters. ngspice refers NF and NFmin to the circuit
    * temperature, so both are converted to 290 K; nf_sp_max_db must agree
    * with nf_max_db.
    sp lin 17 77e9 81e9 1
    let nfmin_290 = 10*log10(1 + (10^(real(NFmin)/10) - 1) * $dasl_kelvin / 290)
    let nf_290 = 10*log10(1 + (10^(real(NF)/10) - 1) * $dasl_kelvin / 290)
    let nfmin_max_db = vecmax(nfmin_290)
    let nf_sp_max_db = vecmax(nf_290)
    print nfmin_max_db nf_sp_max_db
  end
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
