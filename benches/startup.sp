ptat_bias start-up after a supply ramp and after power-down release

.include ../build/netlist/ptat_bias.spice

.param release=2u

* supply ramp with run high
Vsupa supa 0 pwl(0 0 1u {vdd})
Lwirea supa wirea 0.5n
Rwirea wirea vcca 0.2
Iba 0 iba pwl(0 0 1u 10u)
Rba iba 0 1meg
Cba iba 0 0.5p
Vruna runsa 0 pwl(0 0 1u {vdd})
Rruna runsa runa 1k
Vrunba runbsa 0 0
Rrunba runbsa runba 1k
Xa iba runa runba pbiasa sinka24 sinka77 sinkabuf vcca 0 ptat_bias
XMcopya refa pbiasa vcca vcca sg13_hv_pmos w=1000u l=1u ng=200 m=1
XQloada1 refa refa 0 0 npn13G2 Nx=1
XQloada2 refa refa 0 0 npn13G2 Nx=1
Vsinka24 sinka24 0 0.35
Vsinka77 sinka77 0 1.3
Vsinkabuf sinkabuf 0 0.9

* steady supply, run held low and then released
Vsupb supb 0 pwl(0 0 10n {vdd})
Lwireb supb wireb 0.5n
Rwireb wireb vccb 0.2
Ibb 0 ibb pwl(0 0 10n 10u)
Rbb ibb 0 1meg
Cbb ibb 0 0.5p
Vrunb runsb 0 pwl(0 0 {release} 0 {release+100p} {vdd})
Rrunb runsb runb 1k
Vrunbb runbsb 0 pwl(0 0 10n {vdd} {release} {vdd} {release+100p} 0)
Rrunbb runbsb runbb 1k
Xb ibb runb runbb pbiasb sinkb24 sinkb77 sinkbbuf vccb 0 ptat_bias
XMcopyb refb pbiasb vccb vccb sg13_hv_pmos w=1000u l=1u ng=200 m=1
XQloadb1 refb refb 0 0 npn13G2 Nx=1
XQloadb2 refb refb 0 0 npn13G2 Nx=1
Vsinkb24 sinkb24 0 0.35
Vsinkb77 sinkb77 0 1.3
Vsinkbbuf sinkbbuf 0 0.9

.options method=gear reltol=1e-4
.save @n.xa.xmp2.nsg13_hv_pmos[ids] @n.xa.xmr.nsg13_hv_nmos[ids]
.save @n.xb.xmp2.nsg13_hv_pmos[ids] @n.xb.xmr.nsg13_hv_nmos[ids]
.save @n.xmcopya.nsg13_hv_pmos[ids] i(vsupa) i(vsinka24) i(vsinka77)
.save v(xa.base) v(xa.sense) v(xa.emitter) v(pbiasa) v(xa.detect) v(xa.release) v(vcca)

.control
set num_threads=1
tran 2n 10u 0 5n uic

* core and start-up leg currents
let corea = abs(@n.xa.xmp2.nsg13_hv_pmos[ids])
let lega = abs(@n.xa.xmr.nsg13_hv_nmos[ids])
let coreb = abs(@n.xb.xmp2.nsg13_hv_pmos[ids])
let legb = abs(@n.xb.xmr.nsg13_hv_nmos[ids])
meas tran finala avg corea from=9u to=10u
meas tran finalb avg coreb from=9u to=10u
meas tran legenda avg lega from=9u to=10u
meas tran legendb avg legb from=9u to=10u

* a leg still on at the end keeps the error above one, so the settle measure fails
let erra = abs(corea - finala) / (0.02 * finala)
let erra = erra + lega / (0.01 * finala) + 10 * (legenda > 0.01 * finala)
let errb = abs(coreb - finalb) / (0.02 * finalb)
let errb = errb + legb / (0.01 * finalb) + 10 * (legendb > 0.01 * finalb)
* a failed measure keeps the value set here, and a run that never settles
* reads as an infinite settling time
let settlea = -1
let settleb = -1
meas tran settlea when erra=1 fall=last
meas tran settleb when errb=1 fall=last
if settlea > 0 & settleb > 0
  let settle = max(settlea, settleb - 2u) * 1e6
  echo "settle_us = $&settle"
else
  echo "note: the start-up leg or the core current has not settled by the end of the run"
  echo "settle_us = inf"
end

* final currents
let core = finala * 1e6
let leg = legenda * 1e6
echo "core_ua = $&core"
echo "leg_ua = $&leg"
meas tran copy avg @n.xmcopya.nsg13_hv_pmos[ids] from=9u to=10u
meas tran supply avg i(vsupa) from=9u to=10u
meas tran sink24 avg i(vsinka24) from=9u to=10u
meas tran sink77 avg i(vsinka77) from=9u to=10u
let copy_unit = abs(copy) / 50 * 1e6
let cell_supply = (abs(supply) - abs(copy)) * 1e6
let sink24_ua = abs(sink24) * 1e6
let sink77_ua = abs(sink77) * 1e6
echo "copy_unit_ua = $&copy_unit"
echo "cell_supply_ua = $&cell_supply"
echo "sink24_ua = $&sink24_ua"
echo "sink77_ua = $&sink77_ua"
meas tran vbase avg v(xa.base) from=9u to=10u
meas tran vsense avg v(xa.sense) from=9u to=10u
let vcb = vsense - vbase
echo "q1_vcb_v = $&vcb"
shell python3 $ROOT/tools/bench_cpu.py
.endc
.end
