* DASL input 1 dB compression at 79 GHz in 77 GHz mode
.include common.spice

* Timeline, levels of 40 cycles each
.param tstart=4u
.param f77=79g
.param cycles=40
.param tlevel={cycles/f77}

* Open-circuit amplitude behind 50 ohm for an available power in dBm
.func amplitude(dbm) {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}

* Supply ramp in 77 GHz mode
vsupply supply 0 pwl(0 0 1u {vdd})
vband band_drive 0 {vdd}
vpd pd_drive 0 0

* Stepped tone at the 77 GHz port
* Each source adds the amplitude of the next level and starts on a whole
* cycle, so that all are in phase. The first level, at -40 dBm, is the
* small-signal reference that shows whether -24 dBm is already compressed.
vlevel0 tone0 0 sin(0 {amplitude(-40)} {f77} {tstart})
vlevel1 tone1 tone0 sin(0 {amplitude(-24)-amplitude(-40)} {f77} {tstart+tlevel})
vlevel2 tone2 tone1 sin(0 {amplitude(-22)-amplitude(-24)} {f77} {tstart+2*tlevel})
vlevel3 tone3 tone2 sin(0 {amplitude(-20)-amplitude(-22)} {f77} {tstart+3*tlevel})
vlevel4 tone4 tone3 sin(0 {amplitude(-18)-amplitude(-20)} {f77} {tstart+4*tlevel})
vlevel5 tone5 tone4 sin(0 {amplitude(-16)-amplitude(-18)} {f77} {tstart+5*tlevel})
vlevel6 tone6 tone5 sin(0 {amplitude(-14)-amplitude(-16)} {f77} {tstart+6*tlevel})
r77 tone6 rfin77 50
r24 rfin24 0 50

xmixer rfout 0 mixer_load

* Step pacing during the tone
* A sine source sets no breakpoints, and the truncation error alone lets the
* step grow past a whole period. This pulse puts a breakpoint at every 1/32
* period, and ngspice never steps across one.
.param pace={1/(32*f77)}
vpace pace 0 pulse(0 1 {tstart} {pace} {pace} {pace} {4*pace} {8*7*cycles})
rpace pace 0 1k

.save v(rfout)

.control
let pi = 3.141592653589793
let levels = 7

* Windows and levels from the tone sources
let start = vector(levels)
let amp = vector(levels)
let total = 0
foreach k 0 1 2 3 4 5 6
  let tone = @vlevel{$k}[sin]
  let total = total + tone[1]
  let amp[$k] = total
  let start[$k] = tone[3]
end
let f77 = tone[2]
let tlevel = start[1] - start[0]
let dbm = 10*log10(amp^2/(8*50)/1e-3)
let tstop = start[levels-1] + tlevel + 0.05n

tran 1n $&tstop 0 1n

let n = length(time)
let tprev = time[0,n-2]
let tnext = time[1,n-1]
let step = tnext - tprev

* Largest step during the tone
* An aborted transient still leaves its vectors, so the run must also reach
* the end of the last level before any figure is printed.
let inside = (tprev ge start[0]) & (tnext le start[levels-1] + tlevel)
let step77 = vecmax(step*inside)
let complete = time[n-1] ge start[levels-1] + tlevel
let paced = complete & (step77 le 1.001/(32*f77))

* Fundamental over the last 30 cycles of each level
* Trapezoids on the raw points, since meas from= and to= take the window
* edges rounded to six digits, which moves them by picoseconds.
let s = v(rfout)*sin(2*pi*f77*time)
let c = v(rfout)*cos(2*pi*f77*time)
let sstep = (s[0,n-2] + s[1,n-1])*step
let cstep = (c[0,n-2] + c[1,n-1])*step
let gain = vector(levels)
foreach k 0 1 2 3 4 5 6
  let wend = start[$k] + tlevel
  let wstart = wend - 30/f77
  let inside = (tprev ge wstart) & (tnext le wend)
  let si = mean(sstep*inside)*(n-1)/2
  let ci = mean(cstep*inside)*(n-1)/2
  let out = 2*sqrt(si^2 + ci^2)/(wend - wstart)
  let gain[$k] = 20*log10(2*out/amp[$k])
end

* Compression against the -40 dBm gain
let drop = gain[0] - gain
let found = 0
let ip1db = 0
foreach k 2 3 4 5 6
  if found eq 0
    let below = $k - 1
    if drop[$k] ge 1
      let found = 1
      let ip1db = dbm[below] + (dbm[$k] - dbm[below])*(1 - drop[below])/(drop[$k] - drop[below])
    end
  end
end

let step77_ps = step77*1e12
echo "step77_ps = $&step77_ps"
if paced
  foreach k 0 1 2 3 4 5 6
    let level = floor(-dbm[$k] + 0.5)
    set tag = m$&level
    let g = gain[$k]
    echo "gain_{$tag}_db = $&g"
  end
  let small = gain[0] - gain[1]
  if small ge 1
    echo "note: the gain at the lowest level is already 1 dB below the -40 dBm gain, no ip1db_dbm"
  else
    if found
      echo "ip1db_dbm = $&ip1db"
    else
      let top = dbm[levels-1]
      echo "ip1db_above_dbm = $&top"
    end
  end
else
  echo "note: the transient stopped early or a step during the tone exceeds 1/32 period, no figures"
end
.endc
.end
