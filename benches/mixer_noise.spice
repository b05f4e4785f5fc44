* Mixer noise estimate: the switches' conductance over the LO period, the hold
* node's capacitance, the input network's source resistance at the switches
* and the IF amplifier's input noise, for tools/mixer_noise.py
* The deck that includes this sets .param f_rf f_lo lo_dbm f_if_noise window,
* the last part of each run over which the IF and 1 GHz are taken.

.include mixer_bias.spice

.param ramp=1 lo_on=0 probe=1m r_hold=500
.csparam f_rf={f_rf}
.csparam f_lo={f_lo}
.csparam f_if_noise={f_if_noise}
.csparam window={window}
.param f_if={abs(f_rf - 4*f_lo)}
.csparam f_if={f_if}

vsupply supply 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})
vband band_drive 0 0
vpd pd_drive 0 0

* LO through 50 ohm on each side
.param lo_amp={sqrt(8*100*1e-3*pwr(10, lo_dbm/10))/2}
vlop lo_src_p 0 sin(0 {lo_on*lo_amp} {f_lo})
vlon lo_src_n 0 sin(0 {-lo_on*lo_amp} {f_lo})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50
cpad_lop lo_p 0 20f
cpad_lon lo_n 0 20f

* Switches with their input held at ground and the hold node held at
* +-1 mV, plus 1 mV at 1 GHz, which the two runs share; the IF amplifier
* loads the hold node as in the mixer
vrf rf 0 0
vhold hold 0 sin({probe} {lo_on*1m} 1g)
xswitch rf hold lo_p lo_n pbias vcc 0 tandem_switch
xif hold ifout pbias vcc 0 if_amplifier
cifblock ifout ifload 3n
rifload ifload 0 50

* A second set of switches driven at f_rf from an ideal source, whose hold
* node's IF gives the conversion that the conductance model leaves out the
* switches' own speed from
vrf_ideal rf_ideal 0 sin(0 {lo_on*probe} {f_rf})
xswitch_ideal rf_ideal hold_ideal lo_p lo_n pbias vcc 0 tandem_switch
xif_ideal hold_ideal ifout_ideal pbias vcc 0 if_amplifier
cw_hold_ideal hold_ideal 0 3f
cifblock_ideal ifout_ideal ifload_ideal 3n
rifload_ideal ifload_ideal 0 50

* The input network with 50 ohm at its input, driven from the switches' side
xnetwork net_in net_rf 0 mixer_network
rnet net_in 0 50
inet 0 net_rf dc 0 ac 1

* A second IF amplifier from a noiseless source of the hold node's
* resistance, for its input noise
vnoise noise_src 0 dc 0 ac 1
rnoise noise_src noise_hold {r_hold} noisy=0
cnoise_block noise_hold noise_base 1n
xif_noise noise_base noise_out pbias vcc 0 if_amplifier
cnoise_out noise_out noise_load 3n
rnoise_load noise_load 0 50
rnoise_dc noise_base 0 1g

.control
set wr_singlescale
set wr_vecnames
if $?noise_probe
  optran 1 0 1 100n 10u 0

  * Two runs with the hold node at +1 mV and -1 mV, on one uniform grid
  foreach run 0 1
    alterparam ramp=0
    alterparam lo_on=1
    if $run = 0
      alterparam probe=1m
    else
      alterparam probe=-1m
    end
    reset
    save i(vhold) v(hold_ideal)
    let tstep = 1/(256*f_lo)
    let tstop = window + 0.5e-9
    tran $&tstep $&tstop 0 $&tstep
    linearize i(vhold) v(hold_ideal)
    set probe_{$run} = $curplot
  end

  * Conductance from the difference, hold-node admittance at 1 GHz from the
  * half-sum, and the ideal source's conversion from the difference, over
  * the window at the end (whole periods of the LO, of 1 GHz and of the IF)
  setplot $probe_0
  let tstep = 1/(256*f_lo)
  let conductance = -(i(vhold) - {$probe_1}.i(vhold))/2e-3
  let common = -(i(vhold) + {$probe_1}.i(vhold))/2
  let pi = 3.141592653589793
  let n = length(time)
  let inside = time ge (time[n-1] - window)
  let w = 2*pi*1e9
  let real_part = 2*mean(common*sin(w*time)*inside)/mean(inside)/1e-3
  let imag_part = 2*mean(common*cos(w*time)*inside)/mean(inside)/1e-3
  let c_hold = imag_part/w
  let g_hold = real_part
  let r_hold = 1/g_hold
  let wif = 2*pi*f_if
  let odd = (v(hold_ideal) - {$probe_1}.v(hold_ideal))/2
  let if_sin = 2*mean(odd*sin(wif*time)*inside)/mean(inside)
  let if_cos = 2*mean(odd*cos(wif*time)*inside)/mean(inside)
  let measured_db = 20*log10(sqrt(if_sin^2 + if_cos^2)/1e-3)
  echo "conversion_ideal_source_db = $&measured_db"
  set noise_measured = "$&measured_db"

  * Last whole LO period of the conductance
  let period_points = floor(1/(f_lo*tstep) + 0.5)
  let last = n - 1
  let first = last - period_points
  let time_s = time[first,last] - time[first]
  let conductance_s = conductance[first,last]
  setscale time_s
  wrdata conductance.txt conductance_s
  let c_hold_ff = c_hold*1e15
  let g_mean_ms = mean(conductance_s)*1e3
  echo "c_hold_ff = $&c_hold_ff"
  echo "r_hold_ohm = $&r_hold"
  echo "g_mean_ms = $&g_mean_ms"
  let g_load = g_hold - mean(conductance_s)
  let g_load = g_load*(g_load gt 0)
  set noise_g_load = "$&g_load"
  set noise_c_hold = "$&c_hold"
  set noise_r_hold = "$&r_hold"

  * Source resistance of the input network at the switches' side at f_rf
  delete all
  save v(net_rf)
  ac lin 1 $&f_rf $&f_rf
  let r_source = real(v(net_rf))
  echo "r_source_ohm = $&r_source"
  set noise_r_source = "$&r_source"

  * IF amplifier's input noise from the hold node's resistance
  alterparam r_hold = $noise_r_hold
  alterparam lo_on=0
  reset
  delete all
  noise v(noise_load) vnoise lin 1 $&f_if_noise $&f_if_noise
  let e_if = mean(inoise_spectrum)
  let e_if_nv = e_if*1e9
  echo "if_input_noise_nv = $&e_if_nv"
  set noise_e_if = "$&e_if"

  shell python3 $ROOT/tools/mixer_noise.py conductance.txt --f-lo $&f_lo --c-hold $noise_c_hold --r-source $noise_r_source --e-noise $noise_e_if --g-load $noise_g_load --measured-conversion-db=$noise_measured
  shell python3 $ROOT/tools/bench_cpu.py
else
  * Settling run from the supply ramp with no LO and no RF, 7 us for the IF
  * amplifier's input coupling, as in conversion.spice
  tran 4n 7u 5.8u 4n
  set filetype=ascii
  write settle
  shell python3 $ROOT/tools/second_pass.py settle probe.sp nodeset.spice
  set noise_probe
  source probe.sp
end
.endc
