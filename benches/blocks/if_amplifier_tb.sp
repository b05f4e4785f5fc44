IF amplifier block at tt: gain, output match, noise, step and compression

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.5 temp_c=27

.include if_amplifier_bench.spice

.control
* output reflection seen through the DC block
alter vsrc acmag=0
alter vport acmag=1
ac dec 40 1meg 1g
let s22_db = db(2*v(load) - 1)
meas ac s22_worst_db max s22_db
meas ac s22_1g_db find s22_db at=1e9
alter vport acmag=0
alter vsrc acmag=1

* Equivalent input noise at 100 MHz from two runs with a noiseless source
* resistance and no hold capacitor. Taking en and in as uncorrelated, the
* input noise is en^2 + (in Rs)^2, and 50 ohm and 2 kohm solve for both.
alterparam chold=1e-18
alterparam rsrc=50
reset
noise v(load) vsrc lin 2 100meg 101meg
setplot previous
let density = inoise_spectrum[0]
set v50 = $&density
alterparam rsrc=2k
reset
noise v(load) vsrc lin 2 100meg 101meg
setplot previous
let density = inoise_spectrum[0]
set v2k = $&density
let v50 = $v50
let v2k = $v2k
let in_sq = (v2k^2 - v50^2)/(2000^2 - 50^2)
let en_sq = v50^2 - in_sq*50^2
let en_nv = sqrt(en_sq)*1e9
let in_pa = sqrt(in_sq)*1e12
echo "noise_en_100m_nv = $&en_nv"
echo "noise_in_100m_pa = $&in_pa"

* Step of 10 mV with 0.5 nH of bond wire in series with the load, driven
* from 50 ohm so that the hold node does not slow the edge
alterparam chold=0.5p
alterparam rsrc=50
alterparam lwire=0.5n
alterparam vstep=10m
reset
save v(load) v(hold)
tran 2p 4n 0 2p
meas tran step_final avg v(load) from=3n to=4n
meas tran step_peak max v(load) from=1n to=4n
meas tran step_peak_at when v(load)=step_peak
meas tran step_after_peak min v(load) from=step_peak_at to=4n
let overshoot = 100*(step_peak - step_final)/step_final
let undershoot = 100*(step_final - step_after_peak)/step_final
echo "step_overshoot_pct = $&overshoot"
echo "step_undershoot_after_peak_pct = $&undershoot"
let level10 = 0.1*step_final
let level90 = 0.9*step_final
meas tran rise10 when v(load)=level10 rise=1
meas tran rise90 when v(load)=level90 rise=1
let rise_ps = (rise90 - rise10)*1e12
echo "step_rise_10_90_ps = $&rise_ps"
alterparam rsrc=1k
alterparam lwire=1p
alterparam vstep=0

* Output compression from short transients at a few source levels, with the
* gain of the first level as the reference. The fundamentals at the load and
* at hold are taken over the second half of each run, which is far too short
* for the 100 nF block to charge.

set found = 0
set first = 1
foreach a 0.01 0.04 0.05 0.06 0.07 0.08 0.09 0.11
  alterparam tone_freq=100e6
  alterparam tone_amp=$a
  reset
  save v(load) v(hold)
  tran 0.25n 200n 0 0.25n
  linearize v(load) v(hold)
  let win = time ge 100n
  let wsin = sin(2*pi*100e6*time)*win
  let wcos = cos(2*pi*100e6*time)*win
  let out_amp = 2*sqrt(mean(v(load)*wsin)^2 + mean(v(load)*wcos)^2)/mean(win)
  let in_amp = 2*sqrt(mean(v(hold)*wsin)^2 + mean(v(hold)*wcos)^2)/mean(win)
  let pout = 10*log10(out_amp^2/(2*50)/1e-3)
  let gain = db(out_amp/in_amp)
  echo "compression 100m: source $a V, hold $&in_amp V, pout $&pout dBm, gain $&gain dB"
  if $first = 1
    set gain0 = $&gain
    set first = 0
  end
  let drop = $gain0 - gain
  if $found = 0
    if drop > 1
      let p1 = $pout_prev + (pout - $pout_prev)*(1 - $drop_prev)/(drop - $drop_prev)
      echo "p1db_out_100m_dbm = $&p1"
      set found = 1
    end
  end
  set pout_prev = $&pout
  set drop_prev = $&drop
end
if $found = 0
  echo "p1db_out_100m_dbm = above $pout_prev"
end

set found = 0
set first = 1
foreach a 0.03 0.12 0.16 0.19 0.22 0.25 0.28 0.32
  alterparam tone_freq=1e9
  alterparam tone_amp=$a
  reset
  save v(load) v(hold)
  tran 25p 20n 0 25p
  linearize v(load) v(hold)
  let win = time ge 10n
  let wsin = sin(2*pi*1e9*time)*win
  let wcos = cos(2*pi*1e9*time)*win
  let out_amp = 2*sqrt(mean(v(load)*wsin)^2 + mean(v(load)*wcos)^2)/mean(win)
  let in_amp = 2*sqrt(mean(v(hold)*wsin)^2 + mean(v(hold)*wcos)^2)/mean(win)
  let pout = 10*log10(out_amp^2/(2*50)/1e-3)
  let gain = db(out_amp/in_amp)
  echo "compression 1g: source $a V, hold $&in_amp V, pout $&pout dBm, gain $&gain dB"
  if $first = 1
    set gain0 = $&gain
    set first = 0
  end
  let drop = $gain0 - gain
  if $found = 0
    if drop > 1
      let p1 = $pout_prev + (pout - $pout_prev)*(1 - $drop_prev)/(drop - $drop_prev)
      echo "p1db_out_1g_dbm = $&p1"
      set found = 1
    end
  end
  set pout_prev = $&pout
  set drop_prev = $&drop
end
if $found = 0
  echo "p1db_out_1g_dbm = above $pout_prev"
end
.endc
.end
