* DASL idle currents and voltages in each mode
.include common.spice

* Supply ramp, 24 GHz mode, 77 GHz mode from 5 us, power-down from 8 us.
* Power-down gets 12 us, because at -40 C the buffer's power-down detector
* switches only 5.5 us after pd rises, and the supply current then creeps
* down for some 6 us more. band_sel at vdd/2 has a bench of its own (decode).
vsupply supply 0 pwl(0 0 1u {vdd})
vband band_drive 0 pwl(0 0 5u 0 5.0001u {vdd})
vpd pd_drive 0 pwl(0 0 8u 0 8.0001u {vdd})

* Ports terminated, no RF
r24 rfin24 0 50
r77 rfin77 0 50
xmix rfout 0 mixer_load

* Supply, PTAT core and the nodes of every cascode and buffer unit
.save v(supply) i(vsupply)
.save @n.xdut.xbias.xmp2.nsg13_hv_pmos[ids] v(xdut.xbias.sense) v(xdut.xbias.base)
.save v(xdut.load) v(xdut.mid24) v(xdut.emit24) v(xdut.mid77) v(xdut.emit77)
.save v(xdut.col) v(xdut.buffer_mid) v(xdut.xbuffer.emit)

* Currents of both paths. The extracted core merges its parallel units, so
* the paths are read from the emitter coils and the keep-alive sinks. An
* input device's emitter current bounds its collector current from above,
* and its cascode carries at most that plus its sink, so both figures err on
* the high side.
.save @l.xdut.xle77.lcoil[i] @l.xdut.xle24.lcoil[i]
.save @n.xdut.xbias.xms77.nsg13_hv_nmos[ids] @n.xdut.xbias.xms24.nsg13_hv_nmos[ids]

.control
* Only bias moves here, but the step limit is 2 ns, as in the other
* power-up transients (see sparams.spice)
tran 2n 20u 0 2n

* Figures in the units they are printed in
let power_mw = -1e3 * v(supply) * i(vsupply)
let current_ua = -1e6 * i(vsupply)
let core_ua = 1e6 * abs(@n.xdut.xbias.xmp2.nsg13_hv_pmos[ids])
let vcb = v(xdut.xbias.sense) - v(xdut.xbias.base)

* Input devices and cascodes of both paths
let in77_ua = 1e6 * abs(@l.xdut.xle77.lcoil[i])
let in24_ua = 1e6 * abs(@l.xdut.xle24.lcoil[i])
let cas77_ua = in77_ua + 1e6 * abs(@n.xdut.xbias.xms77.nsg13_hv_nmos[ids])
let cas24_ua = in24_ua + 1e6 * abs(@n.xdut.xbias.xms24.nsg13_hv_nmos[ids])

* Collector-emitter voltages
let vce_in24 = v(xdut.mid24) - v(xdut.emit24)
let vce_cas24 = v(xdut.load) - v(xdut.mid24)
let vce_in77 = v(xdut.mid77) - v(xdut.emit77)
let vce_cas77 = v(xdut.load) - v(xdut.mid77)
let vce_buffer = v(xdut.buffer_mid) - v(xdut.xbuffer.emit)
let vce_buffer_cascode = v(xdut.col) - v(xdut.buffer_mid)

* Every measure is preset to the missing mark, which a failed measure keeps.
* Its printout goes to /dev/null, so that only the figures read as name = value.
let missing = 1e30

* A window counts as settled when each vector's mean over its last 100 ns is
* within 0.5 percent, plus 1e-3 in the vector's unit, of its mean 1 us earlier
let moved_24 = 0
foreach vector power_mw in77_ua cas77_ua core_ua vcb vce_in24 vce_cas24 vce_in77 vce_cas77 vce_buffer vce_buffer_cascode
  let late = missing
  let early = missing
  meas tran late avg $vector from=4.9u to=5u > /dev/null
  meas tran early avg $vector from=3.9u to=4u > /dev/null
  let moved_24 = moved_24 + (late ge missing) + (abs(late - early) gt (5e-3 * abs(late) + 1e-3))
end
let moved_77 = 0
foreach vector power_mw in24_ua cas24_ua core_ua vcb vce_in24 vce_cas24 vce_in77 vce_cas77 vce_buffer vce_buffer_cascode
  let late = missing
  let early = missing
  meas tran late avg $vector from=7.9u to=8u > /dev/null
  meas tran early avg $vector from=6.9u to=7u > /dev/null
  let moved_77 = moved_77 + (late ge missing) + (abs(late - early) gt (5e-3 * abs(late) + 1e-3))
end
let moved_pd = 0
foreach vector current_ua vce_in24 vce_cas24 vce_in77 vce_cas77 vce_buffer vce_buffer_cascode
  let late = missing
  let early = missing
  meas tran late avg $vector from=19.9u to=20u > /dev/null
  meas tran early avg $vector from=18.9u to=19u > /dev/null
  let moved_pd = moved_pd + (late ge missing) + (abs(late - early) gt (5e-3 * abs(late) + 1e-3))
end

* Last 100 ns of each window
let power_24 = missing
let power_77 = missing
let current_pd = missing
meas tran power_24 avg power_mw from=4.9u to=5u > /dev/null
meas tran power_77 avg power_mw from=7.9u to=8u > /dev/null
meas tran current_pd avg current_ua from=19.9u to=20u > /dev/null

let off_in77 = missing
let off_cas77 = missing
let off_in24 = missing
let off_cas24 = missing
meas tran off_in77 max in77_ua from=4.9u to=5u > /dev/null
meas tran off_cas77 max cas77_ua from=4.9u to=5u > /dev/null
meas tran off_in24 max in24_ua from=7.9u to=8u > /dev/null
meas tran off_cas24 max cas24_ua from=7.9u to=8u > /dev/null

let core_24 = missing
let core_77 = missing
let vcb_24 = missing
let vcb_77 = missing
meas tran core_24 avg core_ua from=4.9u to=5u > /dev/null
meas tran core_77 avg core_ua from=7.9u to=8u > /dev/null
meas tran vcb_24 min vcb from=4.9u to=5u > /dev/null
meas tran vcb_77 min vcb from=7.9u to=8u > /dev/null

let vce_max = 0
let vce_missing = 0
foreach branch vce_in24 vce_cas24 vce_in77 vce_cas77 vce_buffer vce_buffer_cascode
  foreach stop 5u 8u 20u
    let start = $stop - 100n
    let peak = missing
    meas tran peak max $branch from=$&start to=$stop > /dev/null
    let vce_missing = vce_missing + (peak ge missing)
    let vce_max = max(vce_max, peak)
  end
end

* Figures of settled windows only
if moved_24 > 0
  echo "note: 24 GHz mode not settled at 5 us"
end
if moved_77 > 0
  echo "note: 77 GHz mode not settled at 8 us"
end
if moved_pd > 0
  echo "note: power-down not settled at 20 us"
end
if moved_24 = 0 & power_24 < missing
  echo "power_24_mw = $&power_24"
end
if moved_77 = 0 & power_77 < missing
  echo "power_77_mw = $&power_77"
end
if moved_24 = 0 & moved_77 = 0 & off_in77 < missing & off_cas77 < missing & off_in24 < missing & off_cas24 < missing
  let off_ic_max_ua = max(max(off_in77, off_cas77), max(off_in24, off_cas24))
  echo "off_ic_max_ua = $&off_ic_max_ua"
end
if moved_24 = 0 & moved_77 = 0 & moved_pd = 0 & vce_missing = 0
  echo "idle_vce_max_v = $&vce_max"
end
if moved_pd = 0 & current_pd < missing
  echo "pd_current_ua = $&current_pd"
end
if moved_24 = 0 & moved_77 = 0 & vcb_24 < missing & vcb_77 < missing
  let ptat_vcb_min_v = min(vcb_24, vcb_77)
  echo "ptat_vcb_min_v = $&ptat_vcb_min_v"
end
if moved_24 = 0 & moved_77 = 0 & core_24 < missing & core_77 < missing
  let ptat_core_ua = min(core_24, core_77)
  echo "ptat_core_ua = $&ptat_core_ua"
end
shell python3 $ROOT/tools/bench_cpu.py
.endc
.end
