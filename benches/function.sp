* DASL whole-circuit function from power-up in both modes
.include common.spice

* Timeline
.param t24=4u
.param tband={t24+3n}
.param t77={tband+300n}
.param f24=24.1g
.param f77=79g

* Tone lengths, 24 and 40 cycles, measured over their second halves
.param gate24=1n
.param gate77=0.5n
.csparam gate24={gate24}
.csparam gate77={gate77}

* Tones of -40 dBm available, 6.3 mV open circuit
.param amp=6.325m

* Supply ramp, then 24 GHz mode until the band change
vsupply supply 0 pwl(0 0 1u {vdd})
vband band_drive 0 pwl(0 0 {tband} 0 {tband+100p} {vdd})
vpd pd_drive 0 0

* Gated tones behind 50 ohm
* The closing source starts at the phase the tone has reached at the end of
* its gate, so that the pair cancels on any gate length.
v24on tone24a 0 sin(0 {amp} {f24} {t24})
v24off tone24b tone24a sin(0 {-amp} {f24} {t24+gate24} 0 {360*(f24*gate24-floor(f24*gate24))})
r24 tone24b rfin24 50
v77on tone77a 0 sin(0 {amp} {f77} {t77})
v77off tone77b tone77a sin(0 {-amp} {f77} {t77+gate77} 0 {360*(f77*gate77-floor(f77*gate77))})
r77 tone77b rfin77 50

xmixer rfout 0 mixer_load

* Step pacing during the tones
* A sine source sets no breakpoints, and the truncation error alone lets the
* step grow past a whole 79 GHz period. These pulses put a breakpoint at
* every 1/32 period of each tone, and ngspice never steps across one.
.param pace24={1/(32*f24)}
.param pace77={1/(32*f77)}
vpace24 pace24 0 pulse(0 1 {t24} {pace24} {pace24} {pace24} {4*pace24} {ceil(8*f24*gate24)})
rpace24 pace24 0 1k
vpace77 pace77 0 pulse(0 1 {t77} {pace77} {pace77} {pace77} {4*pace77} {ceil(8*f77*gate77)})
rpace77 pace77 0 1k

* The step limit is 2 ns, as in the other power-up transients (see
* sparams.spice), and the band change is paced at 1 ns for its settling time
vpaceband paceband 0 pulse(0 1 {tband} 1n 1n 1n 4n {ceil((t77-tband)/4n)})
rpaceband paceband 0 1k

.save v(rfout) v(xdut.in77)

.control
let pi = 3.141592653589793

* Windows from the tone sources
let tone = @v24on[sin]
let amp = tone[1]
let f24 = tone[2]
let t24 = tone[3]
let tone = @v77on[sin]
let f77 = tone[2]
let t77 = tone[3]
let band = @vband[pwl]
let tband = band[2]
let tstop = t77 + gate77 + 50p

tran 1n $&tstop 0 2n

let n = length(time)
let tprev = time[0,n-2]
let tnext = time[1,n-1]
let step = tnext - tprev

* Largest step during each tone
* An aborted transient still leaves its vectors, so the run must also reach
* the end of the second tone before any figure is printed.
let inside = (tprev ge t24) & (tnext le t24 + gate24)
let step24 = vecmax(step*inside)
let inside = (tprev ge t77) & (tnext le t77 + gate77)
let step77 = vecmax(step*inside)
let complete = time[n-1] ge t77 + gate77
let paced = complete & (step24 le 1.001/(32*f24)) & (step77 le 1.001/(32*f77))

* Fundamental over the whole cycles of the second half of each tone
* Trapezoids on the raw points, since meas from= and to= take the window
* edges rounded to six digits, which moves them by picoseconds.
let wend = t24 + gate24
let wstart = wend - floor(f24*gate24/2)/f24
let inside = (tprev ge wstart) & (tnext le wend)
let s = v(rfout)*sin(2*pi*f24*time)
let c = v(rfout)*cos(2*pi*f24*time)
let si = mean((s[0,n-2] + s[1,n-1])*step*inside)*(n-1)/2
let ci = mean((c[0,n-2] + c[1,n-1])*step*inside)*(n-1)/2
let out24 = 2*sqrt(si^2 + ci^2)/(wend - wstart)
let gain_24_db = 20*log10(2*out24/amp)

let wend = t77 + gate77
let wstart = wend - floor(f77*gate77/2)/f77
let inside = (tprev ge wstart) & (tnext le wend)
let s = v(rfout)*sin(2*pi*f77*time)
let c = v(rfout)*cos(2*pi*f77*time)
let si = mean((s[0,n-2] + s[1,n-1])*step*inside)*(n-1)/2
let ci = mean((c[0,n-2] + c[1,n-1])*step*inside)*(n-1)/2
let out77 = 2*sqrt(si^2 + ci^2)/(wend - wstart)
let gain_77_db = 20*log10(2*out77/amp)

let modes = (gain_24_db ge 12) + (gain_77_db ge 8)

* Band change settling of the 77 GHz input base
let inside = (time ge t77 - 5n) & (time le t77)
let final = mean(v(xdut.in77)*inside)/mean(inside)
let settle = -1
if final gt 0.5
  let inside = (time ge tband) & (time le t77)
  let err = inside*abs(v(xdut.in77) - final)/(0.02*final)
  if vecmax(err) gt 1
    meas tran settle when err=1 fall=last
  else
    let settle = tband
  end
end

let step24_ps = step24*1e12
let step77_ps = step77*1e12
echo "step24_ps = $&step24_ps"
echo "step77_ps = $&step77_ps"
if paced
  echo "modes_working = $&modes"
  echo "gain_24_db = $&gain_24_db"
  echo "gain_77_db = $&gain_77_db"
  if settle gt 0
    let switch_settle_ns = (settle - tband)*1e9
    echo "switch_settle_ns = $&switch_settle_ns"
  else
    echo "note: the 77 GHz input base has no bias before the 79 GHz tone, no switch_settle_ns"
  end
else
  echo "note: the transient stopped early or a step during a tone exceeds 1/32 period, no figures"
end
shell python3 $ROOT/tools/bench_cpu.py
.endc
.end
