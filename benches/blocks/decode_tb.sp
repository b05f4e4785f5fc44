Band decode alone: input thresholds and clean enables over slow control sweeps

.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=1.5

.include ../../build/netlist/band_decode.spice

vvcc vcc 0 {vdd}

* Triangles of 10 us each way through the pins' 1 kohm, band_sel first with
* pd low, then pd with band_sel low
vband band_drive 0 pwl(0 0 10u {vdd} 20u 0)
vpd pd_drive 0 pwl(0 0 20u 0 30u {vdd} 40u 0)
rband band_drive band_sel 1k
rpd pd_drive pd 1k
xdec band_sel pd en24 en24_b en77 en77_b run run_b vcc 0 band_decode

* Gate and wire load of one bias switch on each line
cen24 en24 0 50f
cen24b en24_b 0 50f
cen77 en77 0 50f
cen77b en77_b 0 50f
crun run 0 50f
crunb run_b 0 50f

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 1n 40u 0 1n

* Each line within 10 percent of a rail
let supply = vecmax(v(vcc))
let high = 0.9 * supply
let low = 0.1 * supply
let on24 = (v(en24) gt high) * (v(en24_b) lt low)
let off24 = (v(en24) lt low) * (v(en24_b) gt high)
let on77 = (v(en77) gt high) * (v(en77_b) lt low)
let off77 = (v(en77) lt low) * (v(en77_b) gt high)
let running = (v(run) gt high) * (v(run_b) lt low)
let stopped = (v(run) lt low) * (v(run_b) gt high)

* Valid states: one path with the core running, or both off with it stopped
let valid = on24 * off77 * running + off24 * on77 * running + off24 * off77 * stopped
let invalid = 1 - valid
meas tran invalid_s integ invalid from=0 to=40u
let invalid_ns = 1e9 * invalid_s

* Pin levels at which the decode switches, each way
let half = supply / 2
meas tran t_band_rise when v(en77)=half rise=1
meas tran t_band_fall when v(en77)=half fall=1
meas tran t_pd_rise when v(run)=half fall=1
meas tran t_pd_fall when v(run)=half rise=1
meas tran band_rise_v find v(band_sel) at=t_band_rise
meas tran band_fall_v find v(band_sel) at=t_band_fall
meas tran pd_rise_v find v(pd) at=t_pd_rise
meas tran pd_fall_v find v(pd) at=t_pd_fall
let band_hysteresis_v = band_rise_v - band_fall_v
let pd_hysteresis_v = pd_rise_v - pd_fall_v
echo "band_hysteresis_v = $&band_hysteresis_v"
echo "pd_hysteresis_v = $&pd_hysteresis_v"
echo "invalid_ns = $&invalid_ns"
.endc
.end
