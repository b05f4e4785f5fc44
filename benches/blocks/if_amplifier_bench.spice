* IF amplifier block fixture with its operating point and gain, shared by the corner decks

.include ../../build/netlist/if_amplifier.spice

.param rsrc=1k chold=0.5p lwire=1p tone_amp=0 tone_freq=100meg vstep=0
.param iunit={20u*(273.15+temp_c)/300.15}

vvcc vcc 0 {vdd}

* pbias line from one diode-connected unit, PTAT like the bias cell
xmpb pbias pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=4 m=1
ipb pbias 0 {iunit}

* switches and hold capacitor stand-in
vsrc src step dc 0 ac 1 sin(0 {tone_amp} {tone_freq})
vstep step 0 dc 0 pulse(0 {vstep} 1n 25p 25p 1 2)
rsrc src hold {rsrc} noisy=0
chold hold 0 {chold}

xdut hold ifout pbias vcc 0 if_amplifier

* bond wire (1 pH, 0.5 nH in the step run), board DC block and 50 ohm load
lwire ifout pad {lwire}
cblock pad load 100n
rload load port 50 noisy=0
vport port 0 dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1

* operating point
op
let supply_ma = -i(vvcc)*1000
echo "supply_ma = $&supply_ma"
foreach n 1 2 3 4 5 6
  let ic = @q.xdut.xqin{$n}.qnpn13g2[ic]*1000
  let vce = v(xdut.sum) - v(xdut.ein{$n})
  echo "ic_qin{$n}_ma = $&ic"
  echo "vce_qin{$n} = $&vce"
end
foreach n 1 2 3 4 5 6 7 8
  let ic = @q.xdut.xqout{$n}.qnpn13g2[ic]*1000
  let vce = v(ifout) - v(xdut.eout{$n})
  echo "ic_qout{$n}_ma = $&ic"
  echo "vce_qout{$n} = $&vce"
end
let ic = @q.xdut.xqref_in.qnpn13g2[ic]*1000
let vce = v(xdut.ref_in) - v(xdut.eref_in)
echo "ic_qref_in_ma = $&ic"
echo "vce_qref_in = $&vce"
let ic = @q.xdut.xqref_out.qnpn13g2[ic]*1000
let vce = v(xdut.ref_out)
echo "ic_qref_out_ma = $&ic"
echo "vce_qref_out = $&vce"
let v_ifout = v(ifout)
let v_sum = v(xdut.sum)
let vsd_mout = v(vcc) - v(ifout)
echo "v_ifout = $&v_ifout"
echo "v_sum = $&v_sum"
echo "vsd_mout = $&vsd_mout"

* gain from hold to ifout into the 50 ohm load
ac dec 40 10k 20g
let gain_db = db(v(ifout)/v(hold))
meas ac gain_1m_db find gain_db at=1e6
meas ac gain_100m_db find gain_db at=100e6
meas ac gain_1g_db find gain_db at=1e9
meas ac gain_max_db max gain_db
meas ac gain_min_band_db min gain_db from=1e6 to=1e9
meas ac gain_max_band_db max gain_db from=1e6 to=1e9
let low3 = gain_100m_db - 3
meas ac corner_low_hz when gain_db=low3 rise=1
meas ac corner_high_hz when gain_db=low3 fall=last
let peaking_db = gain_max_db - gain_100m_db
let ripple_band_db = gain_max_band_db - gain_min_band_db
echo "peaking_db = $&peaking_db"
echo "ripple_1m_1g_db = $&ripple_band_db"

* input admittance at hold with the bench capacitor taken off
let yin = ((v(src) - v(hold))/1000 - j(2*pi*frequency*0.5e-12)*v(hold))/v(hold)
let rin = 1e-3/real(yin)
let cin = 1e15*imag(yin)/(2*pi*frequency)
meas ac rin_1m_kohm find rin at=1e6
meas ac rin_100m_kohm find rin at=100e6
meas ac cin_100m_ff find cin at=100e6
meas ac cin_1g_ff find cin at=1e9
.endc
