* DASL: dual-band 24/77 GHz LNA

.include ../spice/coil.spice
.include ../spice/dasl_core.spice
.include ../build/netlist/band_decode.spice
.include ../build/netlist/ptat_bias.spice
.include ../build/netlist/dual_band_load.spice
.include ../build/netlist/output_buffer.spice

.subckt dasl rfin24 rfin77 rfout vcc gnd ibias band_sel pd pbias

* 24 GHz input: pad, DC block, gate and emitter coils
cpad24 rfin24 gnd 20f
xblk24 rfin24 gate24 cap_cmim w=30e-6 l=30e-6 m=1
xlg24 gate24 in24 coil l=0.8n
xle24 strap24 gnd coil l=20p

* 77 GHz input
cpad77 rfin77 gnd 20f
xblk77 rfin77 gate77 cap_cmim w=20e-6 l=20e-6 m=1
xlg77 gate77 in77 coil l=110p
xle77 strap77 gnd coil l=30p

* Drawn core, bias and decode
xcore load in24 emit24 mid24 in77 emit77 mid77 en24 en24_b en77 en77_b pbias vcc gnd dasl_core
xdecode band_sel pd en24 en24_b en77 en77_b run run_b vcc gnd band_decode
xbias ibias run run_b pbias mid24 mid77 buffer_mid vcc gnd ptat_bias

* Shared fourth-order load, L1 and L2 from tools/load_design.py (see the note
* in cells/dual_band_load.sch)
xload load mid vcc gnd dual_band_load
xl1 mid vcc coil l=49.87p
xl2 load mid coil l=35.24p

* Output buffer with its peaking coil, and the series coil of the output
* match (290 pH against the buffer's 70 fF Cout)
xbuffer load col rtop match rfout buffer_mid pbias vcc gnd output_buffer
xlpeak rtop vcc coil l=240p
xlmatch col match coil l=290p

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

* Emitter straps of the drawn core, which extraction does not see. Grover's
* formula for a straight bar gives 24.7 pH for each half of the Metal3 strap
* of cascode77 (30.2 um, 1.2 um wide) and 12.2 pH for cascode24 (17.4 um).
* The units tap their current along each half, and both halves meet at the
* centre tap, which leaves 6.5 pH and 3.8 pH in series with the coils.
lstrap24 emit24 strap24 3.8p
lstrap77 emit77 strap77 6.5p
.ends dasl
