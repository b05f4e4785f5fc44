* DASL load node: capacitance and conductance of everything but the load
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.5
.option method=gear reltol=1e-4 rshunt=1e10
.include ../../spice/coil.spice
.include ../../spice/dasl_core.spice
.include ../../spice/mixer_load.spice
.include ../../build/netlist/band_decode.spice
.include ../../build/netlist/ptat_bias.spice
.include ../../build/netlist/output_buffer.spice

* Copy of the dasl subcircuit without its load, to be kept in step with spice/dasl.spice
.subckt dasl_unloaded rfin24 rfin77 rfout vcc gnd ibias band_sel pd load

* 24 GHz input: pad, DC block, gate and emitter coils
cpad24 rfin24 gnd 20f
xblk24 rfin24 gate24 cap_cmim w=30e-6 l=30e-6 m=1
xlg24 gate24 in24 coil l=900p
xle24 emit24 gnd coil l=25p

* 77 GHz input
cpad77 rfin77 gnd 20f
xblk77 rfin77 gate77 cap_cmim w=20e-6 l=20e-6 m=1
xlg77 gate77 in77 coil l=110p
xle77 emit77 gnd coil l=30p

* Drawn core, bias and decode
xcore load in24 emit24 mid24 in77 emit77 mid77 en24 en24_b en77 en77_b pbias vcc gnd dasl_core
xdecode band_sel pd en24 en24_b en77 en77_b run run_b vcc gnd band_decode
xbias ibias run run_b pbias mid24 mid77 buffer_mid vcc gnd ptat_bias

* The shared load is replaced by a choke, so that the probe sees only what
* the cascodes, the buffer and the wiring put on the load node
lchoke load vcc 1u

* Output buffer with its peaking and match coils
xbuffer load col rtop match rfout buffer_mid pbias vcc gnd output_buffer
xlpeak rtop vcc coil l=450p
xlmatch col match coil l=200p

* Supply decoupling, half of it damped by a series resistor against the
* bond-wire resonance near 1.5 GHz
xdecap1 vcc gnd cap_cmim w=50e-6 l=50e-6 m=1
xdecap2 vcc gnd cap_cmim w=50e-6 l=50e-6 m=1
xdecap3 vcc gnd cap_cmim w=50e-6 l=50e-6 m=1
xdecap4 vcc damp cap_cmim w=50e-6 l=50e-6 m=1
xdecap5 vcc damp cap_cmim w=50e-6 l=50e-6 m=1
xdecap6 vcc damp cap_cmim w=50e-6 l=50e-6 m=1
xdamp damp gnd gnd rsil w=10e-6 l=2e-6 m=1 b=0

* Wiring between blocks at 0.1 fF/um (Metal2 to Metal5 over substrate), with
* lengths from the floor plan: bias line 300 um, decode lines 150 um each,
* load node 60 um, mid node 40 um, buffer collector and match 30 um each
cw_pbias pbias gnd 30f
cw_en24 en24 gnd 15f
cw_en24b en24_b gnd 15f
cw_en77 en77 gnd 15f
cw_en77b en77_b gnd 15f
cw_load load gnd 6f
cw_mid mid gnd 4f
cw_col col gnd 3f
cw_match match gnd 3f
.ends dasl_unloaded

.param band=1
vsupply supply 0 {vdd}
lbond supply vcc 0.5n
iref supply ibias 10u
rref supply ibias 1meg
vband band_sel 0 {band*vdd}
vpd pd 0 0
r24 rfin24 0 50
r77 rfin77 0 50
xmix rfout 0 mixer_load
xdut rfin24 rfin77 rfout vcc 0 ibias band_sel pd load dasl_unloaded
iprobe 0 load dc 0 ac 1

.control
optran 0 0 0 1n 5u 0
op
ac lin 5 20e9 100e9
let y = 1/v(load)
let c_ff = imag(y)/(2*pi*frequency)*1e15
let g_ms = real(y)*1e3
print c_ff g_ms
.endc
.end
