* Mixer conversion from two paced transients with opposite RF phase
* The deck that includes this sets the tone, the LO, the levels and what is
* measured, for example:
* .param f_rf=79g f_lo=19.5g lo_dbm=6 band=1
* .param reference_dbm=-30 first_dbm=-24 step_db=2 levels=0
* .param tsettle=0.6n window=1n measure_port=1 measure_oxide=0
* and connects the source's node port to the RF input. measure_port=1 is the
* mixer alone from the port's source; 0 is the chain, whose LNA output is read.

.param f_if={abs(f_rf - 4*f_lo)}
.param ramp=1 tone=0 lo_on=0
.param tstart={4/f_rf}
.param tlevel={ceil((tsettle + window)*f_rf)/f_rf}
.csparam f_rf={f_rf}
.csparam f_lo={f_lo}
.csparam f_if={f_if}
.csparam reference_dbm={reference_dbm}
.csparam first_dbm={first_dbm}
.csparam step_db={step_db}
.csparam levels={levels}
.csparam tstart={tstart}
.csparam tlevel={tlevel}
.csparam tsettle={tsettle}
.csparam window={window}
.csparam measure_port={measure_port}
.csparam measure_oxide={measure_oxide}

* Supply ramp from zero for the settling run, steady supply for the tone runs
vsupply supply 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})
vband band_drive 0 {band*vdd}
vpd pd_drive 0 0

* LO through 50 ohm on each side, 100 ohm differential
.param lo_amp={sqrt(8*100*1e-3*pwr(10, lo_dbm/10))/2}
vlop lo_src_p 0 sin(0 {lo_on*lo_amp} {f_lo})
vlon lo_src_n 0 sin(0 {-lo_on*lo_amp*pwr(10, -lo_imbalance_db/20)} {f_lo} 0 0 {lo_skew_deg})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

* IF into 50 ohm through the board's DC block, 3 nF, so that its low corner
* of about 0.5 MHz stays under the IF port's 1 MHz and it charges within
* the settling run
cifblock ifout ifload 3n
rifload ifload 0 50

* Stepped tone behind 50 ohm
* Level 0 is the small-signal reference, and level k from 1 to levels is
* first_dbm + (k - 1) step_db. Each source adds the open-circuit amplitude of
* its level to the one below and starts on a whole RF cycle, so that all are in
* phase. tone is +1 or -1 in the two tone runs and 0 while settling.
.func amplitude(dbm) {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
.func atlevel(k) {amplitude(reference_dbm) + min(k, 1)*(amplitude(first_dbm + (k - 1)*step_db) - amplitude(reference_dbm))}
.func rise(k) {tone*(atlevel(min(k, levels)) - atlevel(min(k - 1, levels)))}
.func start(k) {tstart + k*tlevel}
vlevel0 tone0 0 sin(0 {tone*amplitude(reference_dbm)} {f_rf} {start(0)})
vlevel1 tone1 tone0 sin(0 {rise(1)} {f_rf} {start(1)})
vlevel2 tone2 tone1 sin(0 {rise(2)} {f_rf} {start(2)})
vlevel3 tone3 tone2 sin(0 {rise(3)} {f_rf} {start(3)})
vlevel4 tone4 tone3 sin(0 {rise(4)} {f_rf} {start(4)})
vlevel5 tone5 tone4 sin(0 {rise(5)} {f_rf} {start(5)})
vlevel6 tone6 tone5 sin(0 {rise(6)} {f_rf} {start(6)})
vlevel7 tone7 tone6 sin(0 {rise(7)} {f_rf} {start(7)})
vlevel8 tone8 tone7 sin(0 {rise(8)} {f_rf} {start(8)})
vlevel9 tone9 tone8 sin(0 {rise(9)} {f_rf} {start(9)})
vlevel10 tone10 tone9 sin(0 {rise(10)} {f_rf} {start(10)})
vlevel11 tone11 tone10 sin(0 {rise(11)} {f_rf} {start(11)})
vlevel12 tone12 tone11 sin(0 {rise(12)} {f_rf} {start(12)})
rsource tone12 port 50

.control
set wr_singlescale
set wr_vecnames
let bank = 12
if $?rx_tone
  * Newton from the nodeset, else source stepping, as in sparams.spice
  optran 1 0 1 100n 10u 0

  * Windows and source levels, one per level
  let k = 0
  while k le levels
    let wstart = tstart + k*tlevel + tsettle
    let wstop = wstart + window
    if k eq 0
      let level = reference_dbm
      set windows = "$&wstart:$&wstop"
      set sources = "$&level"
    else
      let level = first_dbm + (k - 1)*step_db
      set windows = "$windows,$&wstart:$&wstop"
      set sources = "$sources,$&level"
    end
    let k = k + 1
  end

  * Two tone runs from the settled bias, the second with the RF inverted
  * A step limit of 1/32 RF period paces the tone and the LO. Vectors made
  * with let belong to the plot of the run, so each run's figures are worked
  * out from the parameters again, and the run count is a variable.
  set good = 1

  * The mixer is xmixer in the mixer's own benches and inside xdut in the
  * chain's
  if measure_port
    set oxide_at = xmixer
  else
    set oxide_at = xdut.xmixer
  end
  foreach run 0 1
    * The thin-oxide case needs one run
    if measure_oxide
      if $run = 1
        break
      end
    end
    alterparam ramp=0
    alterparam lo_on=1
    if $run = 0
      alterparam tone=1
    else
      alterparam tone=-1
    end
    reset
    if measure_port
      save v(ifload) v(port) i(vport) i(vsupply) i(vmixer) v(vcc)
    else
      save v(ifload) v(xdut.rfout) i(vsupply) v(vcc)
    end
    if measure_oxide
      save v({$oxide_at}.rf) v({$oxide_at}.hold) v({$oxide_at}.xswitch.mid_a) v({$oxide_at}.xswitch.mid_b)
      save v({$oxide_at}.xswitch.gate_p) v({$oxide_at}.xswitch.gate_n) v({$oxide_at}.xswitch.bias)
    end
    let pace = 1/(32*f_rf)
    let tstop = tstart + (levels + 1)*tlevel + pace
    tran $&pace $&tstop 0 $&pace

    let pace = 1/(32*f_rf)
    let tend = tstart + (levels + 1)*tlevel
    let n = length(time)
    let step = time[1,n-1] - time[0,n-2]
    let inside = (time[0,n-2] ge tstart) & (time[1,n-1] le tend)
    let longest = vecmax(step*inside)
    let longest_ps = longest*1e12
    echo "run$run step_max_ps = $&longest_ps"
    if time[n-1] lt tend
      echo "note: tone run $run stopped before the end of the last level, no figures"
      set good = 0
    end
    if longest gt 1.001*pace
      echo "note: a step of tone run $run exceeds 1/32 RF period, no figures"
      set good = 0
    end
    * The operating point at time zero, since the LO starts there
    let start_current = i(vsupply)[0]
    let settled = $rx_settled
    let start_ma = start_current*1e3
    let settled_ma = settled*1e3
    echo "run$run start_supply_ma = $&start_ma"
    echo "run$run settled_supply_ma = $&settled_ma"
    if abs(start_current - settled) gt (1e-2*abs(settled) + 1e-6)
      echo "note: tone run $run did not start from the settled bias, no figures"
      set good = 0
    end

    * Mixer supply power over the first window
    if measure_port
      let wstart = tstart + tsettle
      let inside = (time ge wstart) & (time le wstart + window)
      let supply_ma = mean(i(vmixer)*inside)/mean(inside)*1e3
      let power_mw = supply_ma*v(vcc)[n-1]
      echo "run$run mixer_supply_ma = $&supply_ma"
      if $run = 0
        echo "mixer_power_mw = $&power_mw"
      end
    end

    * Thin oxide: every terminal pair of every sg13_lv device, bulk at ground
    if measure_oxide
      let rf = v({$oxide_at}.rf)
      let hold = v({$oxide_at}.hold)
      let mid_a = v({$oxide_at}.xswitch.mid_a)
      let mid_b = v({$oxide_at}.xswitch.mid_b)
      let gate_p = v({$oxide_at}.xswitch.gate_p)
      let gate_n = v({$oxide_at}.xswitch.gate_n)
      let bias = v({$oxide_at}.xswitch.bias)
      let peaks = vector(19)
      let peaks[0] = vecmax(abs(gate_p - rf))
      let peaks[1] = vecmax(abs(gate_p - mid_a))
      let peaks[2] = vecmax(abs(mid_a - rf))
      let peaks[3] = vecmax(abs(gate_n - mid_a))
      let peaks[4] = vecmax(abs(gate_n - hold))
      let peaks[5] = vecmax(abs(hold - mid_a))
      let peaks[6] = vecmax(abs(gate_n - rf))
      let peaks[7] = vecmax(abs(gate_n - mid_b))
      let peaks[8] = vecmax(abs(mid_b - rf))
      let peaks[9] = vecmax(abs(gate_p - mid_b))
      let peaks[10] = vecmax(abs(gate_p - hold))
      let peaks[11] = vecmax(abs(hold - mid_b))
      let peaks[12] = vecmax(abs(gate_p))
      let peaks[13] = vecmax(abs(gate_n))
      let peaks[14] = vecmax(abs(rf))
      let peaks[15] = vecmax(abs(mid_a))
      let peaks[16] = vecmax(abs(mid_b))
      let peaks[17] = vecmax(abs(hold))
      let peaks[18] = vecmax(abs(bias))
      let peak = vecmax(peaks)
      echo "peak_v = $&peak"
    end

    if measure_port
      wrdata tone{$run}.dat v(ifload) v(port) i(vport)
    else
      wrdata tone{$run}.dat v(ifload) v(xdut.rfout)
    end
  end

  if $rx_still = 0
    echo "note: the supply current had not settled before the tone, no figures"
  else
    if measure_oxide
      echo "note: the thin-oxide case runs once, so it gives no conversion figures"
    else
      if $good = 1
        if measure_port
          shell python3 $ROOT/tools/conversion.py tone0.dat tone1.dat --f-rf $&f_rf --f-lo $&f_lo --f-if $&f_if --windows $windows --source-dbm=$sources --port "v(port)" --port-current "i(vport)"
        else
          shell python3 $ROOT/tools/conversion.py tone0.dat tone1.dat --f-rf $&f_rf --f-lo $&f_lo --f-if $&f_if --windows $windows --source-dbm=$sources --stage-output "v(xdut.rfout)"
        end
      end
    end
  end
  shell python3 $ROOT/tools/bench_cpu.py
else
  if levels gt bank
    echo "Error: $&levels levels, but the tone has $&bank sources"
    quit 1
  end

  * Settling run from the supply ramp with no LO and no RF
  * Every node is kept, since its end becomes the nodeset of the tone runs.
  * The supply current must move by under 0.5 percent plus 1 uA in the last
  * microsecond. The IF amplifier's input coupling (10 pF on 60 kohm, for
  * its 0.3 MHz corner) takes about 5 us to charge, so the run is 7 us
  * long at steps of up to 4 ns.
  let missing = 1e30
  let settled = missing
  let early = missing
  tran 4n 7u 5.8u 4n
  meas tran settled avg i(vsupply) from=6.9u to=7u > /dev/null
  meas tran early avg i(vsupply) from=5.9u to=6u > /dev/null
  let still = (settled lt missing) * (abs(settled - early) lt (5e-3*abs(settled) + 1e-6))
  set rx_still = "$&still"
  set rx_settled = "$&settled"
  set filetype=ascii
  write settle
  shell python3 $ROOT/tools/second_pass.py settle tone.sp nodeset.spice

  set rx_tone
  source tone.sp
end
.endc
