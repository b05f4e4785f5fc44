* DASL load probe: what everything but the shared load puts on the load node, per mode

* Two copies of the whole IP, one in each mode, each with the load left out
* (dasl_unloaded, which make builds from spice/dasl.spice): a 1 uH choke feeds
* the load node and a 1 A AC source drives it. signoff gives the cells
* whatever netlist it simulates (the extracted core), so the probe follows
* it. Each copy has its own supply source and bond wire, so that the two are
* independent in AC and their supply currents can be checked on their own.
* A second AC run drives the active input of each copy from 50 ohm instead,
* which gives the cascode's current into the load node. The post step
* (tools/load_design.py probe) fits the load node's admittance of each mode,
* and prints it and the chain gain (S21 = chain times |Z| of the load) at the
* band edges, the figures that tools/load_design.py --corner designs from.
.include ../spice/coil.spice
.include ../spice/dasl_core.spice
.include ../build/netlist/band_decode.spice
.include ../build/netlist/ptat_bias.spice
.include ../build/netlist/output_buffer.spice
.include ../build/netlist/dasl_unloaded.spice
.include ../spice/mixer_load.spice

* 24 GHz mode (band_sel low)
vsup24 supply24 0 dc {vdd} pwl(0 0 1u {vdd})
lbond24 supply24 bond24 0.5n
rbond24 bond24 vcc24 0.2
iref24 supply24 ibias24 10u
rref24 supply24 ibias24 1meg
cref24 supply24 ibias24 0.5p
rband24 0 band24 1k
rpd24 0 pd24 1k
vrf24a rf24a 0 dc 0 ac 0
rin24a rf24a rfin24a 50
rin77a rfin77a 0 50
xmix24 rfouta 0 mixer_load
xdut24 rfin24a rfin77a rfouta vcc24 0 ibias24 band24 pd24 pbias24 load24 dasl_unloaded
lchoke24 load24 vcc24 1u
iprobe24 0 load24 dc 0 ac 1

* 77 GHz mode (band_sel at the supply)
vsup77 supply77 0 dc {vdd} pwl(0 0 1u {vdd})
vband77 band77_drive 0 {vdd}
lbond77 supply77 bond77 0.5n
rbond77 bond77 vcc77 0.2
iref77 supply77 ibias77 10u
rref77 supply77 ibias77 1meg
cref77 supply77 ibias77 0.5p
rband77 band77_drive band77 1k
rpd77 0 pd77 1k
rin24b rfin24b 0 50
vrf77b rf77b 0 dc 0 ac 0
rin77b rf77b rfin77b 50
xmix77 rfoutb 0 mixer_load
xdut77 rfin24b rfin77b rfoutb vcc77 0 ibias77 band77 pd77 pbias77 load77 dasl_unloaded
lchoke77 load77 vcc77 1u
iprobe77 0 load77 dc 0 ac 1

* Kit references at this corner: two cap_cmim sizes give the area and the
* perimeter capacitance that C1 and C2 will have, one rppd the sheet
* resistance and temperature of R_mid and R_load
icmim10 0 cmim10 dc 0 ac 1
xcmim10 cmim10 0 cap_cmim w=10e-6 l=10e-6 m=1
icmim20 0 cmim20 dc 0 ac 1
xcmim20 cmim20 0 cap_cmim w=20e-6 l=20e-6 m=1
irppd 0 rppdref dc 0 ac 1
xrppd rppdref 0 0 rppd w=1e-6 l=10e-6 m=1 b=0

.control
set wr_singlescale
set wr_vecnames
if $?dasl_second_pass
  * Newton from the nodeset, else source stepping, as in sparams.spice
  optran 1 0 1 100n 10u 0

  * Second pass: the DC operating point from the nodeset of the first pass,
  * refused as in sparams.spice if either copy's supply current differs from
  * the transient's by more than 1 percent or its PTAT core is not running.
  * keepopinfo keeps the point of the first AC run, which is checked.
  option keepopinfo
  ac lin 889 1e9 112e9
  setplot previous
  let second24 = abs(i(vsup24))
  let second77 = abs(i(vsup77))
  let first24_ma = $dasl_first24 * 1e3
  let first77_ma = $dasl_first77 * 1e3
  let second24_ma = second24 * 1e3
  let second77_ma = second77 * 1e3
  echo "supply24_first_ma = $&first24_ma"
  echo "supply24_second_ma = $&second24_ma"
  echo "supply77_first_ma = $&first77_ma"
  echo "supply77_second_ma = $&second77_ma"
  if abs(second24 - $dasl_first24) > 0.01 * $dasl_first24
    echo "Error: supply current of the 24 GHz copy differs from the transient's by more than 1 percent"
  end
  if abs(second77 - $dasl_first77) > 0.01 * $dasl_first77
    echo "Error: supply current of the 77 GHz copy differs from the transient's by more than 1 percent"
  end
  if v(vcc24) - v(pbias24) < 0.3
    echo "Error: PTAT core of the 24 GHz copy not running at the operating point"
  end
  if v(vcc77) - v(pbias77) < 0.3
    echo "Error: PTAT core of the 77 GHz copy not running at the operating point"
  end
  setplot next
  * Two AC runs only, since each solves the operating point again (minutes on
  * the extracted core). The load node driven by the 1 A probe, which the
  * run above gave: its impedance, and the buffer's output against it
  wrdata probe.dat v(load24) v(load77) v(cmim10) v(cmim20) v(rppdref) v(rfouta) v(rfoutb)
  * The active input driven from 50 ohm instead: the cascode's current into
  * the load node, so that the tool can predict S21 with any load
  alter @iprobe24[acmag]=0
  alter @iprobe77[acmag]=0
  alter @vrf24a[acmag]=1
  alter @vrf77b[acmag]=1
  ac lin 889 1e9 112e9
  wrdata probe_rf.dat v(load24) v(load77) v(rfouta) v(rfoutb)
else
  * First pass: a 3 us transient from a 1 us supply ramp starts both PTAT
  * cores, and the node voltages at its end become the nodeset of the second
  * pass (as in sparams.spice)
  tran 1n 3u 2.95u 2n
  let first24 = abs(i(vsup24)[length(i(vsup24)) - 1])
  let first77 = abs(i(vsup77)[length(i(vsup77)) - 1])
  set dasl_first24 = "$&first24"
  set dasl_first77 = "$&first77"
  set filetype=ascii
  write first_pass.raw
  shell python3 $ROOT/tools/second_pass.py
  set dasl_second_pass
  source second_pass.sp
  shell python3 $ROOT/tools/bench_cpu.py
end
.endc
.end
