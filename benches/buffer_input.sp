* DASL output buffer alone: input capacitance and conductance at 79 GHz
* The buffer as in spice/dasl.spice, biased by bench circuitry: a pbias diode
* fed from a current sink and a keep-alive sink on its middle node. Its input
* is fed from vcc through a choke and probed by an AC source through a DC block.

.include ../spice/coil.spice
.include ../spice/mixer_load.spice

vsupply vcc 0 {vdd}

* pbias line: a diode like the PTAT core's, carrying its current
xmpb pbias pbias vcc vcc sg13_hv_pmos w=40u l=1u ng=8 m=1
ipb pbias 0 40u

* keep-alive sink of the PTAT cell (1/20 of ibias)
imid mid 0 0.5u

* the buffer with its peaking and match coils, wiring and the mixer input
xbuf in col rtop match out mid pbias vcc 0 output_buffer
xlpeak rtop vcc coil l=240p
xlmatch col match coil l=290p
cw_col col 0 3f
cw_match match 0 3f
xmix out 0 mixer_load

* input: DC from vcc through a choke, AC probe through a DC block
lchoke vcc in 10u
cprobe pr in 10n
vac pr 0 dc 0 ac 1

.control
op
let supply_ma = abs(i(vsupply)) * 1e3
let col_v = v(col)
let mid_v = v(mid)
print supply_ma col_v mid_v
ac lin 1 79e9 79e9
let y = -i(vac) / v(in)
let input_cap_ff = imag(y) / (2 * pi * 79e9) * 1e15
let input_g_ms = real(y) * 1e3
print input_cap_ff input_g_ms
shell python3 $ROOT/tools/bench_cpu.py
.endc
.end
