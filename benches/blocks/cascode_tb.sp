Cascode input stages with bias switches and band decode

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.5
.param temp_c=27

.include ../../build/netlist/cascode24.spice
.include ../../build/netlist/cascode77.spice
.include ../../build/netlist/bias_switch.spice
.include ../../build/netlist/band_decode.spice
.include ../../spice/coil.spice

* external coils and input DC blocks
.param lg24=900p le24=25p cblk24=30u
.param lg77=110p le77=30p cblk77=20u

* output stand-in, tuned for the collector capacitance
.param lout24=550p lout77=32p

.param bsel=0
.param iunit={20u*(273.15+temp_c)/300.15}

vvcc vcc 0 {vdd}
vsw24 vsw24 0 {vdd}
vsw77 vsw77 0 {vdd}

* pbias line from one diode-connected unit
xmpb pbias pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=4 m=1
ipb pbias 0 {iunit}

* band select through 1 kohm with 100 ps edges
vband bsrc 0 pwl(0 {bsel*vdd} 200n {bsel*vdd} 200.1n {(1-bsel)*vdd} 600n {(1-bsel)*vdd} 600.1n {bsel*vdd})
rband bsrc band_sel 1k
vpd pdsrc 0 0
rpd pdsrc pd 1k
xdec band_sel pd en24 en24_b en77 en77_b run run_b vcc 0 band_decode

* 24 GHz path
vrf24 p24 0 dc 0 ac 1 portnum 1 z0 50
cpad24 p24 0 20f
xcblk24 p24 a24 cap_cmim w={cblk24} l={cblk24} m=1
xlg24 a24 in24 coil l={lg24}
xle24 emit24 e24 coil l={le24}
vle24 e24 0 0
xcas24 out24 mid24 in24 emit24 bias24 vcc 0 cascode24
xsw24 bias24 in24 en24 en24_b pbias vsw24 0 bias_switch
imid24 mid24 0 0.5u
vld24 vcc ld24 0
rload24 ld24 out24 100 noisy=0
lload24 ld24 out24 {lout24}
cout24 out24 o24 10p
vout24 o24 0 dc 0 ac 0 portnum 2 z0 50

* 77 GHz path
vrf77 p77 0 dc 0 ac 0 portnum 3 z0 50
cpad77 p77 0 20f
xcblk77 p77 a77 cap_cmim w={cblk77} l={cblk77} m=1
xlg77 a77 in77 coil l={lg77}
xle77 emit77 e77 coil l={le77}
vle77 e77 0 0
xcas77 out77 mid77 in77 emit77 bias77 vcc 0 cascode77
xsw77 bias77 in77 en77 en77_b pbias vsw77 0 bias_switch
imid77 mid77 0 0.5u
vld77 vcc ld77 0
rload77 ld77 out77 100 noisy=0
lload77 ld77 out77 {lout77}
cout77 out77 o77 10p
vout77 o77 0 dc 0 ac 0 portnum 4 z0 50

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
* 4 k T0 R with T0 = 290 K and R = 50 ohm, as a literal because a vector would not reach the noise plots

* 24 GHz mode
op
let vce24 = v(mid24)-v(emit24)
let vcas24 = v(out24)-v(mid24)
let vsd24 = v(vcc) - v(bias24)
print vce24 vcas24 vsd24 v(in24) v(bias24) i(vle24) i(vld24) i(vsw24) i(vld77) v(mid77)-v(emit77)
let ie24_ma = -i(vle24)*1000
let iref24_ma = -i(vsw24)*1000
let idle77_ic_ua = i(vld77)*1e6
let idle77_vce = v(mid77)-v(emit77)
echo "vce_input_24 = $&vce24"
echo "vsd_mirror_24 = $&vsd24"
echo "ie_input_24_ma = $&ie24_ma"
echo "switch_supply_24_ma = $&iref24_ma"
echo "idle77_ic_ua = $&idle77_ic_ua"
echo "idle77_vce = $&idle77_vce"
sp lin 6 23.95e9 24.3e9
let s11db = db(s_1_1)
let s21db = db(s_2_1)
print s11db s21db
meas sp s11_24_max_db max s11db from=24e9 to=24.25e9
meas sp s21_24_min_db min s21db from=24e9 to=24.25e9
noise v(o24) vrf24 lin 2 24.1e9 24.2e9
setplot previous
let nf = 10*log10(1 + inoise_spectrum^2/8.0078e-19)
let nf241 = nf[0]
echo "nf_24_db = $&nf241"

* 77 GHz mode
alterparam bsel=1
reset
op
let vce77 = v(mid77)-v(emit77)
let vcas77 = v(out77)-v(mid77)
let vsd77 = v(vcc) - v(bias77)
print vce77 vcas77 vsd77 v(in77) v(bias77) i(vle77) i(vld77) i(vsw77) i(vld24) v(mid24)-v(emit24)
let ie77_ma = -i(vle77)*1000
let iref77_ma = -i(vsw77)*1000
let idle24_ic_ua = i(vld24)*1e6
let idle24_vce = v(mid24)-v(emit24)
echo "vce_input_77 = $&vce77"
echo "vsd_mirror_77 = $&vsd77"
echo "ie_input_77_ma = $&ie77_ma"
echo "switch_supply_77_ma = $&iref77_ma"
echo "idle24_ic_ua = $&idle24_ic_ua"
echo "idle24_vce = $&idle24_vce"
sp lin 9 77e9 81e9
let s33db = db(s_3_3)
let s43db = db(s_4_3)
print s33db s43db
meas sp s11_77_max_db max s33db
meas sp s21_77_min_db min s43db
noise v(o77) vrf77 lin 5 77e9 81e9
setplot previous
let nf = 10*log10(1 + inoise_spectrum^2/8.0078e-19)
print nf
let nf77max = vecmax(nf)
let nf79 = nf[2]
let nf81 = nf[4]
echo "nf_77_81_max_db = $&nf77max"
echo "nf_79_db = $&nf79"
echo "nf_81_db = $&nf81"

* band change, 24 to 77 at 200 ns and back at 600 ns
alterparam bsel=0
reset
save v(in24) v(in77) v(bias24) v(bias77) v(en24) v(en77) v(xsw24.gate) v(xsw77.gate) v(pbias)
tran 0.1n 1u 0 0.1n
meas tran in77_final avg v(in77) from=560n to=600n
meas tran in24_final avg v(in24) from=960n to=1000n
let out77 = abs(v(in77) - in77_final) gt 0.01*in77_final
let out24 = abs(v(in24) - in24_final) gt 0.01*in24_final
let off24 = abs(v(in24)) gt 0.01*in24_final
let settle77 = (vecmax(time*out77*(time lt 600n)) - 200n)*1e9
let settle24 = (vecmax(time*out24) - 600n)*1e9
let settle24off = (vecmax(time*off24*(time lt 600n)) - 200n)*1e9
echo "switch_settle_to77_ns = $&settle77"
echo "switch_settle_to24_ns = $&settle24"
echo "switch_off24_ns = $&settle24off"
.endc
.end
