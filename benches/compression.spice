* Input compression of DASL at 79 GHz in 77 GHz mode, from a stepped tone
* The deck that includes this sets the levels in dBm of available power, and
* the cycles of each level, of which the last window cycles are measured:
* .param reference_dbm=-40 first_dbm=-24 step_db=2 levels=6 cycles=20 window=12

.param f77=79g
.param ramp=1 tone=0
.param tstart={4/f77}
.param tlevel={cycles/f77}
.csparam reference_dbm={reference_dbm}
.csparam first_dbm={first_dbm}
.csparam step_db={step_db}
.csparam levels={levels}
.csparam f77={f77}
.csparam tstart={tstart}
.csparam tlevel={tlevel}
.csparam window={window}

* Supply ramp from zero for the settling run, steady supply for the tone
* run, which takes its operating point from the end of the settling run
vsupply supply 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})
vband band_drive 0 {vdd}
vpd pd_drive 0 0

* Stepped tone behind 50 ohm
* Level 0 is the small-signal reference, and level k from 1 to levels is
* first_dbm + (k - 1) step_db. Each source adds the open-circuit amplitude of
* its level to the one below and starts on a whole cycle, so that all are in
* phase. Sources above levels add nothing.
.func amplitude(dbm) {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
.func level(k) {first_dbm + (min(k, levels) - 1)*step_db}
.func rise(k) {tone*(amplitude(level(k)) - amplitude(level(k - 1)))}
.func start(k) {tstart + k*tlevel}
vlevel0 tone0 0 sin(0 {tone*amplitude(reference_dbm)} {f77} {start(0)})
vlevel1 tone1 tone0 sin(0 {tone*(amplitude(first_dbm) - amplitude(reference_dbm))} {f77} {start(1)})
vlevel2 tone2 tone1 sin(0 {rise(2)} {f77} {start(2)})
vlevel3 tone3 tone2 sin(0 {rise(3)} {f77} {start(3)})
vlevel4 tone4 tone3 sin(0 {rise(4)} {f77} {start(4)})
vlevel5 tone5 tone4 sin(0 {rise(5)} {f77} {start(5)})
vlevel6 tone6 tone5 sin(0 {rise(6)} {f77} {start(6)})
vlevel7 tone7 tone6 sin(0 {rise(7)} {f77} {start(7)})
vlevel8 tone8 tone7 sin(0 {rise(8)} {f77} {start(8)})
vlevel9 tone9 tone8 sin(0 {rise(9)} {f77} {start(9)})
vlevel10 tone10 tone9 sin(0 {rise(10)} {f77} {start(10)})
vlevel11 tone11 tone10 sin(0 {rise(11)} {f77} {start(11)})
vlevel12 tone12 tone11 sin(0 {rise(12)} {f77} {start(12)})
vlevel13 tone13 tone12 sin(0 {rise(13)} {f77} {start(13)})
vlevel14 tone14 tone13 sin(0 {rise(14)} {f77} {start(14)})
vlevel15 tone15 tone14 sin(0 {rise(15)} {f77} {start(15)})
vlevel16 tone16 tone15 sin(0 {rise(16)} {f77} {start(16)})
vlevel17 tone17 tone16 sin(0 {rise(17)} {f77} {start(17)})
vlevel18 tone18 tone17 sin(0 {rise(18)} {f77} {start(18)})
vlevel19 tone19 tone18 sin(0 {rise(19)} {f77} {start(19)})
vlevel20 tone20 tone19 sin(0 {rise(20)} {f77} {start(20)})
vlevel21 tone21 tone20 sin(0 {rise(21)} {f77} {start(21)})
vlevel22 tone22 tone21 sin(0 {rise(22)} {f77} {start(22)})
vlevel23 tone23 tone22 sin(0 {rise(23)} {f77} {start(23)})
vlevel24 tone24 tone23 sin(0 {rise(24)} {f77} {start(24)})
r77 tone24 rfin77 50
r24 rfin24 0 50

xmixer rfout 0 mixer_load

.control
let pi = 3.141592653589793
let bank = 24
if $?dasl_tone
  * Newton from the nodeset, else source stepping, as in sparams.spice
  optran 1 0 1 100n 10u 0

  * Tone run from the settled bias
  * A step limit of 1/32 period paces the tone, so that ngspice never steps
  * across a period. The tone used to follow the settling within one
  * transient with a 1 ns limit and a breakpoint every 1/32 period, which
  * stalled with "timestep too small" once the buffer's common-base units
  * saturated, and took about twice the steps.
  alterparam ramp=0
  alterparam tone=1
  reset
  let pace = 1/(32*f77)
  let tstop = tstart + (levels + 1)*tlevel + pace
  save v(rfout) vsupply#branch
  tran $&pace $&tstop 0 $&pace

  let pi = 3.141592653589793
  let missing = 1e30
  let pace = 1/(32*f77)
  let n = length(time)
  let tprev = time[0,n-2]
  let tnext = time[1,n-1]
  let step = tnext - tprev

  * Input levels, the reference first
  let dbm = vector(levels + 1)
  let dbm[0] = reference_dbm
  let k = 1
  while k le levels
    let dbm[k] = first_dbm + (k - 1)*step_db
    let k = k + 1
  end
  let amp = 2*sqrt(2*50*1e-3*10^(dbm/10))

  * Complete, paced and from the settled bias
  * An aborted transient still leaves its vectors, so the run must also reach
  * the end of the last level.
  let tend = tstart + (levels + 1)*tlevel
  let inside = (tprev ge tstart) & (tnext le tend)
  let step77 = vecmax(step*inside)
  let shortest = vecmin(step*inside + (1 - inside))
  let complete = time[n-1] ge tend
  let paced = step77 le 1.001*pace
  let before = time le tstart
  let start_current = mean(i(vsupply)*before)/mean(before)
  let settled = $dasl_settled
  let biased = abs(start_current - settled) lt (1e-2*abs(settled) + 1e-6)

  * Fundamental over the last window cycles of each level
  * Trapezoids on the raw points, since meas from= and to= take the window
  * edges rounded to six digits, which moves them by picoseconds. The paced
  * steps need not fall on the level's edges, so the window starts at the
  * last point before its nominal start and spans whole cycles from there;
  * a window cut to the points inside lost part of a step and read the
  * limiter case of tests/cases 0.01 to 0.02 dB high. It is divided by the
  * span of its steps.
  let s = v(rfout)*sin(2*pi*f77*time)
  let c = v(rfout)*cos(2*pi*f77*time)
  let sstep = (s[0,n-2] + s[1,n-1])*step
  let cstep = (c[0,n-2] + c[1,n-1])*step
  let gain = vector(levels + 1)
  let pout = vector(levels + 1)
  let k = 0
  while k le levels
    let wend = tstart + (k + 1)*tlevel
    let nominal = wend - window/f77
    let wstart = vecmax(time*(time le nominal))
    let wend = wstart + window/f77
    let inside = (tprev ge wstart - pace/100) & (tnext le wend + pace/100)
    let span = mean(step*inside)*(n - 1)
    let si = mean(sstep*inside)*(n - 1)/2
    let ci = mean(cstep*inside)*(n - 1)/2
    let out = 2*sqrt(si^2 + ci^2)/span
    let gain[k] = 20*log10(2*out/amp[k])
    let pout[k] = 10*log10(out^2/(2*50)/1e-3)
    let k = k + 1
  end

  * Compression against the reference gain, interpolated between the first
  * level 1 dB down and the one below it
  let drop = gain[0] - gain
  let found = 0
  let ip1db = missing
  let k = 2
  while k le levels
    if found eq 0
      if drop[k] ge 1
        let found = 1
        let below = k - 1
        let ip1db = dbm[below] + (dbm[k] - dbm[below])*(1 - drop[below])/(drop[k] - drop[below])
      end
    end
    let k = k + 1
  end

  let step77_ps = step77*1e12
  let step77_min_fs = shortest*1e15
  let start_current_ma = start_current*1e3
  echo "step77_ps = $&step77_ps"
  echo "step77_min_fs = $&step77_min_fs"
  echo "tone_start_current_ma = $&start_current_ma"
  if $dasl_still = 0
    echo "note: the supply current had not settled before the tone, no figures"
  else
    if biased = 0
      echo "note: the tone run did not start from the settled bias, no figures"
    else
      if complete = 0
        echo "note: the transient stopped before the end of the last level, no figures"
      else
        if paced = 0
          echo "note: a step during the tone exceeds 1/32 period, no figures"
        else
          let k = 0
          while k le levels
            let magnitude = floor(abs(dbm[k]) + 0.5)
            if dbm[k] lt 0
              set tag = m$&magnitude
            else
              set tag = p$&magnitude
            end
            let g = gain[k]
            let p = pout[k]
            echo "gain_{$tag}_db = $&g"
            echo "pout_{$tag}_dbm = $&p"
            let k = k + 1
          end
          if drop[1] ge 1
            echo "note: the gain at the first level is already 1 dB below the reference, no ip1db_dbm"
          else
            if found
              echo "ip1db_dbm = $&ip1db"
            else
              let top = dbm[levels]
              echo "note: no compression of 1 dB up to $&top dBm, no ip1db_dbm"
            end
          end
        end
      end
    end
  end
else
  if levels gt bank
    echo "Error: $&levels levels, but the tone has $&bank sources"
    quit 1
  end

  * Settling run from the supply ramp
  * Every node is kept, since its end becomes the nodeset of the tone run.
  * The supply current must move by under 0.5 percent plus 1 uA in the last
  * microsecond.
  let missing = 1e30
  let settled = missing
  let early = missing
  tran 2n 3u 1.8u 2n
  meas tran settled avg i(vsupply) from=2.9u to=3u > /dev/null
  meas tran early avg i(vsupply) from=1.9u to=2u > /dev/null
  let still = (settled lt missing) * (abs(settled - early) lt (5e-3*abs(settled) + 1e-6))
  set dasl_still = "$&still"
  set dasl_settled = "$&settled"
  set filetype=ascii
  write settle
  shell python3 $ROOT/tools/second_pass.py settle tone.sp nodeset.spice

  * The tone run is a copy of this deck with that nodeset, whose operating
  * point is solved as in the second pass of sparams.spice: by Newton, gmin or
  * source stepping, with no transient operating point
  set dasl_tone
  source tone.sp
  shell python3 $ROOT/tools/bench_cpu.py
end
.endc
