* Mixer input network: match into the switches' stand-in, and the 2 f_LO trap

.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.option method=gear reltol=1e-4

.include ../../build/netlist/mixer_input.spice
.include ../../spice/coil.spice

* switches' sampled input from the tandem switch's transient, parallel R and C
* of each band, with 2 fF of wiring
.param r24=231 c24=57.8f r79=76.3 c79=28.8f
.csparam r24={r24} r79={r79}

* coils of the SPICE level
.param lt=197.77p lout=207.08p ldamp=100p

* 24 GHz match: 1 V source in 50 ohm, 24 GHz stand-in
va24 src24 0 dc 0 ac 1
rs24 src24 in24 50
xm24 in24 out24 0 trap24 damp24 mixer_input
xld24 damp24 0 coil l={ldamp}
xlt24 out24 trap24 coil l={lt}
xlo24 out24 0 coil l={lout}
rsw24 out24 0 {r24}
csw24 out24 0 {c24}

* 77 to 81 GHz match, 79 GHz stand-in
va79 src79 0 dc 0 ac 1
rs79 src79 in79 50
xm79 in79 out79 0 trap79 damp79 mixer_input
xld79 damp79 0 coil l={ldamp}
xlt79 out79 trap79 coil l={lt}
xlo79 out79 0 coil l={lout}
rsw79 out79 0 {r79}
csw79 out79 0 {c79}

* 1 mA into out with 50 ohm at in, with the trap
rl_t in_t 0 50
xm_t in_t out_t 0 trap_t damp_t mixer_input
xld_t damp_t 0 coil l={ldamp}
xlt_t out_t trap_t coil l={lt}
xlo_t out_t 0 coil l={lout}
rsw_t out_t 0 {r79}
csw_t out_t 0 {c79}
ii_t 0 out_t dc 0 ac 1m

* the same without the trap: Lt left out and Ct shorted
rl_n in_n 0 50
xm_n in_n out_n 0 0 damp_n mixer_input
xld_n damp_n 0 coil l={ldamp}
xlo_n out_n 0 coil l={lout}
rsw_n out_n 0 {r79}
csw_n out_n 0 {c79}
ii_n 0 out_n dc 0 ac 1m

.control
set num_threads=1
* 10 MHz steps from 1 to 110 GHz, so that 24.1, 39.5 and 79 GHz are points
ac lin 10901 1e9 110e9

* S11 is 2 V(in) - 1 for a 1 V source in 50 ohm, and the loss compares the
* source's available 1/(8*50) W with |V(out)|^2/(2 R) in the stand-in
let s11_24 = db(2*v(in24) - 1)
let s11_79 = db(2*v(in79) - 1)
let il_24 = 10*log10(r24/(200*mag(v(out24))^2))
let il_79 = 10*log10(r79/(200*mag(v(out79))^2))

let tr_trap = db(v(in_t))
let tr_notrap = db(v(in_n))
let trap_gain = tr_notrap - tr_trap
let slope = deriv(tr_trap)
meas ac s11_24_worst_db max s11_24 from=24e9 to=24.25e9
meas ac s11_77_81_worst_db max s11_79 from=77e9 to=81e9
meas ac il_24p1_db find il_24 at=24.1e9
meas ac il_79_db find il_79 at=79e9

meas ac trap_39p5_db find tr_trap at=39.5e9
meas ac notrap_39p5_db find tr_notrap at=39.5e9
meas ac trap_worst_db max tr_trap from=38.5e9 to=40.5e9
meas ac notrap_worst_db max tr_notrap from=38.5e9 to=40.5e9
meas ac trap_gain_worst_db min trap_gain from=38.5e9 to=40.5e9
meas ac notch_hz when slope=0 cross=1 from=30e9 to=50e9
meas ac trap_19p5_db find tr_trap at=19.5e9
meas ac notrap_19p5_db find tr_notrap at=19.5e9
meas ac trap_78_db find tr_trap at=78e9
meas ac notrap_78_db find tr_notrap at=78e9
let notch_ghz = notch_hz/1e9

echo "s11_24g_worst_db = $&s11_24_worst_db"
echo "s11_77_81g_worst_db = $&s11_77_81_worst_db"
echo "loss_24p1g_db = $&il_24p1_db"
echo "loss_79g_db = $&il_79_db"
echo "transfer_39p5g_trap_db = $&trap_39p5_db"
echo "transfer_39p5g_notrap_db = $&notrap_39p5_db"
echo "transfer_38p5_40p5g_worst_trap_db = $&trap_worst_db"
echo "transfer_38p5_40p5g_worst_notrap_db = $&notrap_worst_db"
echo "trap_attenuation_worst_db = $&trap_gain_worst_db"
echo "transfer_19p5g_trap_db = $&trap_19p5_db"
echo "transfer_19p5g_notrap_db = $&notrap_19p5_db"
echo "transfer_78g_trap_db = $&trap_78_db"
echo "transfer_78g_notrap_db = $&notrap_78_db"
echo "notch_ghz = $&notch_ghz"
.endc

* Coils that the SPICE level places beside xNAME in out gnd trap damp
* mixer_input, from tools/mixer_input_design.py:
*   xltrap out trap coil l=197.77p
*   xlreturn out gnd coil l=207.08p
*   xldamp damp gnd coil l=100p
.end
