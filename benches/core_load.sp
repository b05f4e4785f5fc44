* DASL drawn core alone: load-node capacitance and conductance at 79 GHz, 77 GHz mode
* Both cascodes and both bias switches as in spice/dasl_core.spice, biased by bench
* circuitry: a pbias diode fed from a current sink, enables from sources, the load
* node fed from vcc through a choke and probed by an AC source through a DC block.

vsupply vcc 0 {vdd}

* pbias line: a diode like the PTAT core's, carrying its current
xmpb pbias pbias vcc vcc sg13_hv_pmos w=40u l=1u ng=8 m=1
ipb pbias 0 40u

* 77 GHz mode
ven77 en77 0 {vdd}
ven77b en77_b 0 0
ven24 en24 0 0
ven24b en24_b 0 {vdd}

* inputs: gate coils and 50 ohm ports behind DC blocks; emitter coils
lg77 in77 g77 110p
cb77 g77 p77 0.6p
rp77 p77 0 50
le77 emit77 0 30p
lg24 in24 g24 900p
cb24 g24 p24 1.35p
rp24 p24 0 50
le24 emit24 0 25p

* the core
xc24 out mid24 in24 emit24 bias24 vcc 0 cascode24
xs24 bias24 in24 en24 en24_b pbias vcc 0 bias_switch
xc77 out mid77 in77 emit77 bias77 vcc 0 cascode77
xs77 bias77 in77 en77 en77_b pbias vcc 0 bias_switch

* load node: DC from vcc through a choke, AC probe through a DC block
lchoke vcc out 10u
cprobe pr out 10n
vac pr 0 dc 0 ac 1

.control
op
let supply_ma = abs(i(vsupply)) * 1e3
let pbias_vsg = v(vcc) - v(pbias)
let in77_v = v(in77)
print supply_ma pbias_vsg in77_v
ac lin 1 79e9 79e9
let y = -i(vac) / v(out)
let load_cap_ff = imag(y) / (2 * pi * 79e9) * 1e15
let load_g_ms = real(y) * 1e3
print load_cap_ff load_g_ms
shell python3 $ROOT/tools/bench_cpu.py
.endc
.end
