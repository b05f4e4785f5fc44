* Tandem switch fixture and measurements, included by the corner decks

.include ../../build/netlist/tandem_switch.spice

.param frf=79e9 flo=19.5e9 arf=0.02 rfsign=1
.param alo=0.894
.param iunit={20u*(273.15+temp_c)/300.15}

vvcc vcc 0 {vdd}
vsupply vcc vcc_cell 0

* pbias line from one diode-connected PTAT unit
xmpb pbias pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=4 m=1
ipb pbias 0 {iunit}

* RF port, 50 ohm, with a 0 V source for its current
vrf rfsrc 0 sin(0 {rfsign*arf} {frf})
rrf rfsrc port 50
vport port in 0

* LO, two opposite phases behind 50 ohm each
vlop lopsrc 0 sin(0 {alo} {flo})
vlon lonsrc 0 sin(0 {-alo} {flo})
rlop lopsrc lo_p 50
rlon lonsrc lo_n 50

xdut in hold lo_p lo_n pbias vcc_cell 0 tandem_switch

* IF amplifier input stand-in
cifc hold ifc 0.2p
rif ifc 0 10k
cifp hold 0 100f

.option method=gear reltol=1e-4

.control
set num_threads=1
set numdgt=10
define final(x) x[length(x)-1]
set cpu_now = ( `python3 ../../tools/bench_cpu.py` )
set cpu_last = $cpu_now[3]

* operating point
op
let bias_v = v(xdut.bias)
let cell_supply_ua = i(vsupply) * 1e6
echo "bias_v = $&bias_v"
echo "cell_supply_ua = $&cell_supply_ua"

* Each case is two transients with opposite RF phase. Their difference
* keeps the RF response and drops the LO ripple and the slow settling,
* their half-sum keeps the LO leakage. The window holds whole periods of
* the IF, the LO and the RF, and ends with the run.
foreach level $levels
  if $level = 1
    * -30 dBm available
    alterparam arf=0.02
  else
    * -3 dBm available
    alterparam arf=0.4477
  end
  foreach band $bands
    if $band = 79
      set frf = 79e9
      set flo = 19.5e9
      set fif = 1e9
      set t0 = 1e-9
      set t1 = 3e-9
    else
      set frf = 24.1e9
      set flo = 6e9
      set fif = 0.1e9
      set t0 = 2e-9
      set t1 = 12e-9
    end
    if $level = 1
      set case = "$band"
    else
      set case = "{$band}_m3dbm"
    end
    alterparam frf=$frf
    alterparam flo=$flo
    let tmax = 1/(32*$frf)
    set tmax = "$&tmax"

    foreach run 1 2
      if $run = 1
        alterparam rfsign=1
      else
        alterparam rfsign=-1
      end
      reset
      save v(port) i(vport) v(hold) v(in) v(xdut.gate_p) v(xdut.gate_n) v(xdut.mid_a) v(xdut.mid_b) v(xdut.bias)
      tran $tmax $t1 0 $tmax
      if time[length(time)-1] < $t1 * 0.999
        echo "Error: case $case run $run stopped before the end of its window"
      end

      * Fourier integrals over the window: the IF at the hold node, the
      * RF and the LO harmonics at the port
      define windowed(x) final(integ(x * (time ge $t0)))
      let wif = 2*pi*$fif
      let wrf = 2*pi*$frf
      let wlo = 2*pi*$flo
      let integral = windowed(v(hold) * cos(wif*time))
      set hold_c_$run = "$&integral"
      let integral = windowed(v(hold) * sin(wif*time))
      set hold_s_$run = "$&integral"
      let integral = windowed(v(port) * cos(wrf*time))
      set port_vc_$run = "$&integral"
      let integral = windowed(v(port) * sin(wrf*time))
      set port_vs_$run = "$&integral"
      let integral = windowed(i(vport) * cos(wrf*time))
      set port_ic_$run = "$&integral"
      let integral = windowed(i(vport) * sin(wrf*time))
      set port_is_$run = "$&integral"
      let integral = windowed(i(vport) * cos(wlo*time))
      set lo1_c_$run = "$&integral"
      let integral = windowed(i(vport) * sin(wlo*time))
      set lo1_s_$run = "$&integral"
      let integral = windowed(i(vport) * cos(2*wlo*time))
      set lo2_c_$run = "$&integral"
      let integral = windowed(i(vport) * sin(2*wlo*time))
      set lo2_s_$run = "$&integral"
      let integral = windowed(i(vport) * cos(4*wlo*time))
      set lo4_c_$run = "$&integral"
      let integral = windowed(i(vport) * sin(4*wlo*time))
      set lo4_s_$run = "$&integral"

      * Peak terminal voltages of the thin-oxide devices. One run is
      * enough, since the IF sweeps every RF phase past the LO peaks.
      if $level = 2
        if $run = 1
          let gate_p = v(xdut.gate_p)
          let gate_n = v(xdut.gate_n)
          let mid_a = v(xdut.mid_a)
          let mid_b = v(xdut.mid_b)
          let bias = v(xdut.bias)
          let vgs_max_ma_in = vecmax(abs(gate_p - v(in)))
          let vgd_max_ma_in = vecmax(abs(gate_p - mid_a))
          let vgb_max_ma_in = vecmax(abs(gate_p))
          let vds_max_ma_in = vecmax(abs(mid_a - v(in)))
          let vgs_max_ma_hold = vecmax(abs(gate_n - v(hold)))
          let vgd_max_ma_hold = vecmax(abs(gate_n - mid_a))
          let vgb_max_ma_hold = vecmax(abs(gate_n))
          let vds_max_ma_hold = vecmax(abs(mid_a - v(hold)))
          let vgs_max_mb_in = vecmax(abs(gate_n - v(in)))
          let vgd_max_mb_in = vecmax(abs(gate_n - mid_b))
          let vgb_max_mb_in = vecmax(abs(gate_n))
          let vds_max_mb_in = vecmax(abs(mid_b - v(in)))
          let vgs_max_mb_hold = vecmax(abs(gate_p - v(hold)))
          let vgd_max_mb_hold = vecmax(abs(gate_p - mid_b))
          let vgb_max_mb_hold = vecmax(abs(gate_p))
          let vds_max_mb_hold = vecmax(abs(mid_b - v(hold)))
          * the replica is a diode, so its gate-drain voltage is zero
          let vgs_max_mrep = vecmax(abs(bias))
          let vgd_max_mrep = 0
          let vgb_max_mrep = vgs_max_mrep
          let vds_max_mrep = vgs_max_mrep
          let thin_oxide_peak = 0
          foreach device ma_in ma_hold mb_in mb_hold mrep
            foreach pair vgs vgd vgb vds
              let peak = {$pair}_max_$device
              echo "{$pair}_max_$device = $&peak"
              let thin_oxide_peak = max(thin_oxide_peak, peak)
            end
          end
          echo "thin_oxide_peak = $&thin_oxide_peak"
          if thin_oxide_peak > 1.2
            echo "Error: a thin-oxide device sees more than 1.2 V"
          end
        end
      end

      set cpu_now = ( `python3 ../../tools/bench_cpu.py` )
      let cpu_run = $cpu_now[3] - $cpu_last
      set cpu_last = $cpu_now[3]
      echo "cpu_{$case}_run{$run}_s = $&cpu_run"
    end

    * difference for the RF response, half-sum for the LO leakage
    let window = $t1 - $t0
    let hold_if = ($hold_c_1 - $hold_c_2 - j($hold_s_1 - $hold_s_2)) / window
    let port_v = ($port_vc_1 - $port_vc_2 - j($port_vs_1 - $port_vs_2)) / window
    let port_i = ($port_ic_1 - $port_ic_2 - j($port_is_1 - $port_is_2)) / window
    let conv_db = 20*log10(mag(hold_if) / mag(port_v))
    let zin = port_v / port_i
    let yin = 1 / zin
    let zin_rp_ohm = 1 / real(yin)
    let zin_cp_ff = imag(yin) / (2*pi*$frf) * 1e15
    let gamma = mag((zin - 50) / (zin + 50))
    let gamma_db = 20*log10(gamma)
    let port_v_mv = mag(port_v) * 1e3
    let hold_if_mv = mag(hold_if) * 1e3
    echo "port_v_{$case}_mv = $&port_v_mv"
    echo "hold_if_{$case}_mv = $&hold_if_mv"
    echo "conv_{$case}_db = $&conv_db"
    echo "zin_{$case}_rp_ohm = $&zin_rp_ohm"
    echo "zin_{$case}_cp_ff = $&zin_cp_ff"
    echo "zin_{$case}_gamma = $&gamma"
    echo "zin_{$case}_gamma_db = $&gamma_db"
    let leak = ($lo1_c_1 + $lo1_c_2 - j($lo1_s_1 + $lo1_s_2)) / window
    let leak_dbm = 10*log10(mag(leak)^2 * 50 / 2 / 1e-3)
    echo "lo_leak_{$case}_f1_dbm = $&leak_dbm"
    let leak = ($lo2_c_1 + $lo2_c_2 - j($lo2_s_1 + $lo2_s_2)) / window
    let leak_dbm = 10*log10(mag(leak)^2 * 50 / 2 / 1e-3)
    echo "lo_leak_{$case}_f2_dbm = $&leak_dbm"
    let leak = ($lo4_c_1 + $lo4_c_2 - j($lo4_s_1 + $lo4_s_2)) / window
    let leak_dbm = 10*log10(mag(leak)^2 * 50 / 2 / 1e-3)
    echo "lo_leak_{$case}_f4_dbm = $&leak_dbm"
  end
end

set cpu_now = ( `python3 ../../tools/bench_cpu.py` )
echo "bench_cpu_s = $cpu_now[3]"
.endc
