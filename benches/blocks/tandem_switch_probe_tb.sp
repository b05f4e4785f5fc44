Tandem switch conductance over the LO period at tt

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.5
.param temp_c=27

.include ../../build/netlist/tandem_switch.spice

.param flo=19.5e9 vhold=1m
.param alo=0.894
.param iunit={20u*(273.15+temp_c)/300.15}

vvcc vcc 0 {vdd}

* pbias line from one diode-connected PTAT unit
xmpb pbias pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=4 m=1
ipb pbias 0 {iunit}

* LO, two opposite phases behind 50 ohm each
vlop lopsrc 0 sin(0 {alo} {flo})
vlon lonsrc 0 sin(0 {-alo} {flo})
rlop lopsrc lo_p 50
rlon lonsrc lo_n 50

* input held at ground, hold node held 1 mV above or below it
vin in 0 0
vhold hold 0 {vhold}

xdut in hold lo_p lo_n pbias vcc 0 tandem_switch

.option method=gear reltol=1e-4

.control
set num_threads=1
set numdgt=10
if $?rundir
  set outdir = $rundir
else
  set outdir = ../../build/blocks
end
shell mkdir -p $outdir

* The difference of the two runs, over 2 mV, is the small-signal
* conductance from hold to in. The LO's own coupling into the hold
* source is the same in both runs and drops out. The charge that the mid
* nodes carry across in each window counts as conductance too (about
* 4 C f_LO), so the mean rises with the LO frequency.
foreach lo 19.5 6
  if $lo = 6
    set band = "6g"
    set tstop = 3e-9
  else
    set band = "19g5"
    set tstop = 2e-9
  end
  set flo = "{$lo}e9"
  alterparam flo=$flo
  let tstep = 1/(256*$flo)
  set tstep = "$&tstep"
  foreach run 1 2
    if $run = 1
      alterparam vhold=1m
    else
      alterparam vhold=-1m
    end
    reset
    save i(vhold)
    tran $tstep $tstop 0 $tstep
    linearize i(vhold)
    set linear_$run = $curplot
  end

  * last LO period of the run, 256 points
  setplot $linear_1
  let conductance = -(i(vhold) - {$linear_2}.i(vhold)) / 2e-3
  let last = length(time) - 1
  let first = last - 255
  let period_time = time[first, last]
  let time_s = period_time - period_time[0]
  let conductance_s = conductance[first, last]
  let g_mean_ms = mean(conductance_s) * 1e3
  let g_peak_ms = vecmax(conductance_s) * 1e3
  let g_window = mean(conductance_s gt 0.1 * vecmax(conductance_s))
  let hold_source_ohm = 1e3 / g_mean_ms
  echo "g_mean_{$band}_ms = $&g_mean_ms"
  echo "g_peak_{$band}_ms = $&g_peak_ms"
  echo "g_window_{$band} = $&g_window"
  echo "hold_source_{$band}_ohm = $&hold_source_ohm"
  setscale time_s
  set wr_singlescale
  set wr_vecnames
  wrdata $outdir/tandem_switch_conductance_{$band}.txt conductance_s
end

set cpu_now = ( `python3 ../../tools/bench_cpu.py` )
echo "bench_cpu_s = $cpu_now[3]"
.endc
.end
