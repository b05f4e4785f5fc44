* DASL receive front end: the LNA and the quasi-subharmonic mixer

.include ../spice/dasl.spice
.include ../build/netlist/mixer_input.spice
.include ../build/netlist/tandem_switch.spice
.include ../build/netlist/if_amplifier.spice

* Dual-band input network with its coils from tools/mixer_input_design.py:
* the 2 f_LO trap and the DC return at the switches' side, and the tank that
* lifts the 24 GHz damping off the upper band
.subckt mixer_network in rf gnd
xinput in rf gnd trap damp mixer_input
xltrap rf trap coil l=197.77p
xlreturn rf gnd coil l=207.08p
xldamp damp gnd coil l=100p
.ends mixer_network

.subckt mixer in lo_p lo_n ifout pbias vcc gnd

xnetwork in rf gnd mixer_network

* Tandem switches, hold node, IF amplifier
xswitch rf hold lo_p lo_n pbias vcc gnd tandem_switch
xif hold ifout pbias vcc gnd if_amplifier

* Wiring at 0.1 fF/um: input network to switches 20 um, hold node to the IF
* amplifier 30 um
cw_rf rf gnd 2f
cw_hold hold gnd 3f
.ends mixer

.subckt dasl_rx rfin24 rfin77 lo_p lo_n ifout vcc gnd ibias band_sel pd

xlna rfin24 rfin77 rfout vcc gnd ibias band_sel pd pbias dasl
xmixer rfout lo_p lo_n ifout pbias vcc gnd mixer

* Line from the LNA's output to the mixer, the 10 fF of the mixer input model
* that the LNA's own benches carry
cw_rfout rfout gnd 10f

* LO and IF pads
cpad_lop lo_p gnd 20f
cpad_lon lo_n gnd 20f
cpad_if ifout gnd 20f

* Mixer's share of the pbias line, 200 um
cw_pbias pbias gnd 20f
.ends dasl_rx
