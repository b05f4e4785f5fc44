* DASL band_sel at vdd/2: paths enabled after the 24 GHz mode, against each mode's own
.include common.spice

* Supply ramp, 24 GHz mode, band_sel at vdd/2 from 3.5 us, 77 GHz mode from 5 us
vsupply supply 0 pwl(0 0 1u {vdd})
vband band_drive 0 pwl(0 0 3.5u 0 3.5001u {vdd/2} 5u {vdd/2} 5.0001u {vdd})
vpd pd_drive 0 0

* Ports terminated, no RF
r24 rfin24 0 50
r77 rfin77 0 50
xmix rfout 0 mixer_load

* Path currents from the emitter coils, as in the idle bench
.save v(supply) i(vsupply)
.save @l.xdut.xle77.lcoil[i] @l.xdut.xle24.lcoil[i]

.control
* Only bias moves here, but the supply ramp needs the 2 ns step limit of the
* other power-up transients (see sparams.spice)
tran 2n 6.5u 0 2n

let in24_ua = 1e6 * abs(@l.xdut.xle24.lcoil[i])
let in77_ua = 1e6 * abs(@l.xdut.xle77.lcoil[i])
let missing = 1e30

* Settled windows
* Each path current's mean over the last 100 ns of a window must lie within
* 0.5 percent, plus 1 nA, of its mean 500 ns earlier.
set windows = ( 3.5u 5u 6.5u )
let moved = 0
foreach stop $windows
  let late_end = $stop
  let late_start = late_end - 100n
  let early_end = late_end - 500n
  let early_start = early_end - 100n
  foreach vector in24_ua in77_ua
    let late = missing
    let early = missing
    meas tran late avg $vector from=$&late_start to=$&late_end > /dev/null
    meas tran early avg $vector from=$&early_start to=$&early_end > /dev/null
    let moved = moved + (late ge missing) + (abs(late - early) gt (5e-3 * abs(late) + 1e-3))
  end
end

* Input devices in their own modes and with band_sel at vdd/2
let own_in24 = missing
let own_in77 = missing
let mid_in24 = missing
let mid_in77 = missing
meas tran own_in24 avg in24_ua from=3.4u to=3.5u > /dev/null
meas tran mid_in24 avg in24_ua from=4.9u to=5u > /dev/null
meas tran mid_in77 avg in77_ua from=4.9u to=5u > /dev/null
meas tran own_in77 avg in77_ua from=6.4u to=6.5u > /dev/null

echo "own_in24_ua = $&own_in24"
echo "own_in77_ua = $&own_in77"
echo "mid_in24_ua = $&mid_in24"
echo "mid_in77_ua = $&mid_in77"

* A path counts as on at 90 percent or more of its own mode's input current
* and as off at 1 uA or less. A path in between gives no figure.
if moved > 0
  echo "note: a window had not settled, no midrail_paths"
else
  let on24 = mid_in24 ge 0.9 * own_in24
  let on77 = mid_in77 ge 0.9 * own_in77
  let off24 = mid_in24 le 1
  let off77 = mid_in77 le 1
  if (on24 | off24) & (on77 | off77)
    let midrail_paths = on24 + on77
    echo "midrail_paths = $&midrail_paths"
  else
    echo "error: band_sel at vdd/2 leaves a path half on, 24 GHz $&mid_in24 uA of $&own_in24 uA, 77 GHz $&mid_in77 uA of $&own_in77 uA"
  end
end
shell python3 $ROOT/tools/bench_cpu.py
.endc
.end
