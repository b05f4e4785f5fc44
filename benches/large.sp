* DASL collector-emitter voltages at the largest input
.include common.spice

.param band=0 powerdown=0 ramp=1 amplitude24=0 amplitude77=0

* Supply ramp for the settling runs, steady supply for the tone runs
vsupply supply 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})
vband band_drive 0 {band*vdd}
vpd pd_drive 0 {powerdown*vdd}

* Ports, -10 dBm available being 0.2 V open-circuit behind 50 ohm
v24 source24 0 dc 0 sin(0 {amplitude24} 24.1e9 100p)
r24 source24 rfin24 50
v77 source77 0 dc 0 sin(0 {amplitude77} 79e9 100p)
r77 source77 rfin77 50
xmix rfout 0 mixer_load

* Collector and emitter of every npn13G2 group
.save i(vsupply)
.save v(xdut.load) v(xdut.mid24) v(xdut.emit24) v(xdut.mid77) v(xdut.emit77)
.save v(xdut.xcore.bias24) v(xdut.xcore.bias77)
.save v(xdut.col) v(xdut.buffer_mid) v(xdut.xbuffer.emit) v(xdut.xbuffer.rbias) v(xdut.xbuffer.remit)
.save v(xdut.xbias.sense) v(xdut.xbias.base) v(xdut.xbias.emitter)

.control
* Results live in the constant plot, so that every later plot sees them.
* Each is preset to the missing mark, which a failed measure keeps, and
* measure printouts go to /dev/null, so that only figures read as name = value.
let missing = 1e30
let peak = missing
let case_peak = 0
let case_missing = 0
let settled_24 = missing
let settled_77 = missing
let settled_pd = missing
let early_24 = missing
let early_77 = missing
let early_pd = missing
let op_24 = missing
let op_77 = missing
let op_pd = missing
let good_24 = 0
let good_77 = 0
let good_pd = 0
let input_min_24 = missing
let input_min_77 = missing
let peak_24 = missing
let peak_77 = missing
let peak_pd = missing
let period24 = 1/24.1e9
let period77 = 1/79e9
let tone_start = 0
let tone_stop = 0
let tone_step = 0

* Cascode inputs and cascodes, buffer and its cascode and reference, path references, PTAT core
set branches = ( v(xdut.mid24)-v(xdut.emit24) v(xdut.load)-v(xdut.mid24) v(xdut.mid77)-v(xdut.emit77) v(xdut.load)-v(xdut.mid77) v(xdut.buffer_mid)-v(xdut.xbuffer.emit) v(xdut.col)-v(xdut.buffer_mid) v(xdut.xbuffer.rbias)-v(xdut.xbuffer.remit) v(xdut.xcore.bias24) v(xdut.xcore.bias77) v(xdut.xbias.sense) v(xdut.xbias.base)-v(xdut.xbias.emitter) )

* Bias settled from the supply ramp in each mode. A tone run counts only if
* the supply current moved by under 0.5 percent plus 1 uA in the last
* microsecond here, and its operating point is within 1 percent plus 1 uA.
tran 2n 3u 0 2n
meas tran settled_24 avg i(vsupply) from=2.9u to=3u > /dev/null
meas tran early_24 avg i(vsupply) from=1.9u to=2u > /dev/null
alterparam band=1
reset
tran 2n 3u 0 2n
meas tran settled_77 avg i(vsupply) from=2.9u to=3u > /dev/null
meas tran early_77 avg i(vsupply) from=1.9u to=2u > /dev/null
alterparam powerdown=1
reset
tran 2n 3u 0 2n
meas tran settled_pd avg i(vsupply) from=2.9u to=3u > /dev/null
meas tran early_pd avg i(vsupply) from=1.9u to=2u > /dev/null

* Newton fails on the whole IP at most corners, so each tone run starts from
* the end of a 4 us transient with every source on from the start. The
* optran supply ramp is not used, because it fails from its all-zero start.
* The run's first 100 ps hold that bias, which must match the settled one.

* 24 GHz mode, measured over 40 cycles from 6 cycles after the tone starts
alterparam band=0
alterparam powerdown=0
alterparam ramp=0
alterparam amplitude24=0.2
reset
optran 0 0 0 2n 4u 0
let tone_start = 100p + 6 * period24
let tone_stop = tone_start + 40 * period24
* At ff_hot the 24 GHz case stalls in the saturated buffer cascode with a
* step of 1/40 period, so this case runs at 1/100
let tone_step = period24 / 100
tran $&tone_step $&tone_stop 0 $&tone_step
let op_24 = missing
meas tran op_24 avg i(vsupply) from=0 to=100p > /dev/null
let good_24 = (settled_24 lt missing) * (abs(settled_24 - early_24) lt (5e-3 * abs(settled_24) + 1e-6))
let good_24 = good_24 * (abs(op_24 - settled_24) lt (1e-2 * abs(settled_24) + 1e-6))
let good_24 = good_24 * (time[length(time) - 1] gt (tone_stop - tone_step))
let vce = v(xdut.mid24) - v(xdut.emit24)
meas tran input_min_24 min vce from=$&tone_start to=$&tone_stop > /dev/null
let case_peak = 0
let case_missing = 0
foreach branch $branches
  let vce = $branch
  let peak = missing
  meas tran peak max vce from=$&tone_start to=$&tone_stop > /dev/null
  let case_missing = case_missing + (peak ge missing)
  let case_peak = max(case_peak, peak)
end
if case_missing = 0
  let peak_24 = case_peak
end

* 77 GHz mode
alterparam band=1
alterparam amplitude24=0
alterparam amplitude77=0.2
reset
optran 0 0 0 2n 4u 0
let tone_start = 100p + 6 * period77
let tone_stop = tone_start + 40 * period77
let tone_step = period77 / 40
tran $&tone_step $&tone_stop 0 $&tone_step
let op_77 = missing
meas tran op_77 avg i(vsupply) from=0 to=100p > /dev/null
let good_77 = (settled_77 lt missing) * (abs(settled_77 - early_77) lt (5e-3 * abs(settled_77) + 1e-6))
let good_77 = good_77 * (abs(op_77 - settled_77) lt (1e-2 * abs(settled_77) + 1e-6))
let good_77 = good_77 * (time[length(time) - 1] gt (tone_stop - tone_step))
let vce = v(xdut.mid77) - v(xdut.emit77)
meas tran input_min_77 min vce from=$&tone_start to=$&tone_stop > /dev/null
let case_peak = 0
let case_missing = 0
foreach branch $branches
  let vce = $branch
  let peak = missing
  meas tran peak max vce from=$&tone_start to=$&tone_stop > /dev/null
  let case_missing = case_missing + (peak ge missing)
  let case_peak = max(case_peak, peak)
end
if case_missing = 0
  let peak_77 = case_peak
end

* Power-down with both tones, 40 cycles at 79 GHz
alterparam powerdown=1
alterparam amplitude24=0.2
reset
optran 0 0 0 2n 4u 0
let tone_start = 100p + 6 * period77
let tone_stop = tone_start + 40 * period77
let tone_step = period77 / 40
tran $&tone_step $&tone_stop 0 $&tone_step
let op_pd = missing
meas tran op_pd avg i(vsupply) from=0 to=100p > /dev/null
let good_pd = (settled_pd lt missing) * (abs(settled_pd - early_pd) lt (5e-3 * abs(settled_pd) + 1e-6))
let good_pd = good_pd * (abs(op_pd - settled_pd) lt (1e-2 * abs(settled_pd) + 1e-6))
let good_pd = good_pd * (time[length(time) - 1] gt (tone_stop - tone_step))
let case_peak = 0
let case_missing = 0
foreach branch $branches
  let vce = $branch
  let peak = missing
  meas tran peak max vce from=$&tone_start to=$&tone_stop > /dev/null
  let case_missing = case_missing + (peak ge missing)
  let case_peak = max(case_peak, peak)
end
if case_missing = 0
  let peak_pd = case_peak
end

* Figures of complete runs from the settled bias only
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
.endc
.end
