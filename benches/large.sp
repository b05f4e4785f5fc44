* DASL collector-emitter voltages at the largest input
.include common.spice

.param band=0 powerdown=0 ramp=1 amplitude24=0 amplitude77=0

* Supply ramp from zero for the settling runs, steady supply for the tone
* runs, which take their operating point from the end of the settling run
* of their case, as a nodeset
vsupply supply 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})
vband band_drive 0 {band*vdd}
vpd pd_drive 0 {powerdown*vdd}

* Ports, -10 dBm available being 0.2 V open-circuit behind 50 ohm
v24 source24 0 dc 0 sin(0 {amplitude24} 24.1e9 100p)
r24 source24 rfin24 50
v77 source77 0 dc 0 sin(0 {amplitude77} 79e9 100p)
r77 source77 rfin77 50
xmix rfout 0 mixer_load

.control
* Figures pass between the decks as control variables, preset to the
* missing mark, which a failed measure keeps. Measure printouts go to
* /dev/null, so that only figures read as name = value.
let missing = 1e30
set branches = ( v(xdut.mid24)-v(xdut.emit24) v(xdut.load)-v(xdut.mid24) v(xdut.mid77)-v(xdut.emit77) v(xdut.load)-v(xdut.mid77) v(xdut.buffer_mid)-v(xdut.xbuffer.emit) v(xdut.col)-v(xdut.buffer_mid) v(xdut.xbuffer.rbias)-v(xdut.xbuffer.remit) v(xdut.xcore.bias24) v(xdut.xcore.bias77) v(xdut.xbias.sense) v(xdut.xbias.base)-v(xdut.xbias.emitter) )

if $?dasl_case
  * Newton from the nodeset, else source stepping, as in sparams.spice
  optran 1 0 1 100n 10u 0

  * Tone run of one case from its settled bias, 40 cycles measured from 6
  * cycles after the tone starts. At ff_hot the 24 GHz case stalls in the
  * saturated buffer cascode with a step of 1/40 period, so it runs at 1/100.
  if $dasl_case = 24
    alterparam amplitude24=0.2
    set tone_frequency = 24.1e9
    set tone_division = 100
  end
  if $dasl_case = 77
    alterparam band=1
    alterparam amplitude77=0.2
    set tone_frequency = 79e9
    set tone_division = 40
  end
  if $dasl_case = 0
    alterparam powerdown=1
    alterparam amplitude24=0.2
    alterparam amplitude77=0.2
    set tone_frequency = 79e9
    set tone_division = 40
  end
  alterparam ramp=0
  reset
  let period = 1 / $tone_frequency
  let tone_step = period / $tone_division
  let tone_stop = 100p + 46 * period
  tran $&tone_step $&tone_stop 0 $&tone_step

  * The transient is now the current plot, which sees none of the vectors
  * made before it, so the window is made again here
  let missing = 1e30
  let period = 1 / $tone_frequency
  let tone_step = period / $tone_division
  let tone_start = 100p + 6 * period
  let tone_stop = tone_start + 40 * period

  * The run counts if it is complete and started from the settled bias
  let start_current = missing
  meas tran start_current avg i(vsupply) from=0 to=100p > /dev/null
  let good = (abs(start_current - $dasl_settled) lt (1e-2 * abs($dasl_settled) + 1e-6))
  let good = good * (time[length(time) - 1] gt (tone_stop - tone_step))
  set dasl_good = "$&good"

  let input_min = missing
  if $dasl_case = 24
    let vce = v(xdut.mid24) - v(xdut.emit24)
    meas tran input_min min vce from=$&tone_start to=$&tone_stop > /dev/null
  end
  if $dasl_case = 77
    let vce = v(xdut.mid77) - v(xdut.emit77)
    meas tran input_min min vce from=$&tone_start to=$&tone_stop > /dev/null
  end
  set dasl_input_min = "$&input_min"

  let case_peak = 0
  let case_missing = 0
  foreach branch $branches
    let vce = $branch
    let peak = missing
    meas tran peak max vce from=$&tone_start to=$&tone_stop > /dev/null
    let case_missing = case_missing + (peak ge missing)
    let case_peak = max(case_peak, peak)
  end
  let case_peak = case_peak + (case_missing gt 0) * missing
  set dasl_peak = "$&case_peak"
else
  * Every node is kept, since the end of each settling run becomes a nodeset.
  * Each case settles from the supply ramp, and counts only if the supply
  * current moved by under 0.5 percent plus 1 uA in the last microsecond.
  * Newton and ngspice's transient operating point both fail on the whole IP
  * at some corners (the latter at ss_cold, in the self-heating of the
  * extracted core's shorted dummies), so the tone run of each case is a
  * copy of this deck whose nodeset is the end of that settling run.
  foreach case 24 77 0
    alterparam band=0
    alterparam powerdown=0
    if $case = 77
      alterparam band=1
    end
    if $case = 0
      alterparam powerdown=1
    end
    reset
    tran 2n 3u 1.8u 2n
    let missing = 1e30
    let settled = missing
    let early = missing
    meas tran settled avg i(vsupply) from=2.9u to=3u > /dev/null
    meas tran early avg i(vsupply) from=1.9u to=2u > /dev/null
    let still = (settled lt missing) * (abs(settled - early) lt (5e-3 * abs(settled) + 1e-6))
    set still_$case = "$&still"
    set settled_$case = "$&settled"
    set filetype=ascii
    write settle_$case
    shell python3 $ROOT/tools/second_pass.py settle_$case tone_$case nodeset_$case
  end

  * Tone runs, each of which replaces the circuit. Their operating points
  * are solved as in the second pass of sparams.spice: from the nodeset by
  * Newton, gmin or source stepping, with no transient operating point.
  foreach case 24 77 0
    if $case = 24
      set dasl_settled = "$settled_24"
    end
    if $case = 77
      set dasl_settled = "$settled_77"
    end
    if $case = 0
      set dasl_settled = "$settled_0"
    end
    set dasl_good = 0
    set dasl_input_min = 1e30
    set dasl_peak = 1e30
    set dasl_case = $case
    source tone_$case
    unset dasl_case
    set good_$case = "$dasl_good"
    set input_min_$case = "$dasl_input_min"
    set peak_$case = "$dasl_peak"
  end

  * Figures of complete runs from the settled bias only
  let missing = 1e30
  let good_24 = $still_24 * $good_24
  let good_77 = $still_77 * $good_77
  let good_pd = $still_0 * $good_0
  let input_min_24 = $input_min_24
  let input_min_77 = $input_min_77
  let peak_24 = $peak_24
  let peak_77 = $peak_77
  let peak_pd = $peak_0
  if good_24 = 0
    echo "note: 24 GHz case not from the settled bias or not complete"
  end
  if good_77 = 0
    echo "note: 77 GHz case not from the settled bias or not complete"
  end
  if good_pd = 0
    echo "note: power-down case not from the settled bias or not complete"
  end
  if good_24 > 0 & input_min_24 < missing
    echo "vce_input_min_24_v = $&input_min_24"
  end
  if good_77 > 0 & input_min_77 < missing
    echo "vce_input_min_77_v = $&input_min_77"
  end
  if good_24 > 0 & peak_24 < missing
    echo "vce_peak_24_v = $&peak_24"
  end
  if good_77 > 0 & peak_77 < missing
    echo "vce_peak_77_v = $&peak_77"
  end
  if good_pd > 0 & peak_pd < missing
    echo "vce_peak_pd_v = $&peak_pd"
  end
  if good_24 > 0 & good_77 > 0 & input_min_24 < missing & input_min_77 < missing
    let vce_input_min_v = min(input_min_24, input_min_77)
    echo "vce_input_min_v = $&vce_input_min_v"
  end
  if good_24 > 0 & good_77 > 0 & good_pd > 0 & peak_24 < missing & peak_77 < missing & peak_pd < missing
    let vce_peak_v = max(max(peak_24, peak_77), peak_pd)
    echo "vce_peak_v = $&vce_peak_v"
  end
  shell python3 $ROOT/tools/bench_cpu.py
end
.endc
.end
