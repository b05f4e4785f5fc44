v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB model=sg13_hv_nmos spiceprefix=X m=1 w=20u l=4u ng=20}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {ibias diode, 20 fingers of 1u/4u at 0.5 uA each} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MS24 model=sg13_hv_nmos spiceprefix=X m=1 w=1u l=4u ng=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=sink24}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=gnd}
T {one finger gives ibias/20, long L holds it from 0.3 V} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MSbuf model=sg13_hv_nmos spiceprefix=X m=1 w=1u l=4u ng=1}
C {lab_pin.sym} 420 -230 0 1 {name=l901 lab=sinkbuf}
C {lab_pin.sym} 380 -200 0 0 {name=l902 lab=ibias}
C {lab_pin.sym} 420 -170 0 1 {name=l903 lab=gnd}
C {lab_pin.sym} 420 -200 0 1 {name=l904 lab=gnd}
T {keep-alive sink of the output buffer's cascode} 460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MS77 model=sg13_hv_nmos spiceprefix=X m=1 w=1u l=4u ng=1}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=sink77}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=gnd}
T {one finger gives ibias/20, long L holds it from 0.3 V} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MD model=sg13_hv_nmos spiceprefix=X m=1 w=4u l=4u ng=4}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=detect}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=gnd}
T {ibias/5 threshold, trips at 40 percent of core current} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MK model=sg13_hv_nmos spiceprefix=X m=1 w=20u l=4u ng=20}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=kick}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=gnd}
T {start-up kick of about ibias} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MR model=sg13_hv_nmos spiceprefix=X m=1 w=4u l=0.5u ng=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=kick}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=release}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=gnd}
T {release switch, source at ground} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MNA model=sg13_hv_pmos spiceprefix=X m=1 w=2u l=0.5u ng=1}
C {lab_pin.sym} 2420 30 0 1 {name=l25 lab=nor_mid}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=detect}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vcc}
T {release NOR, drives one gate} 2460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MNB model=sg13_hv_pmos spiceprefix=X m=1 w=2u l=0.5u ng=1}
C {lab_pin.sym} 2820 30 0 1 {name=l29 lab=release}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=run_b}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 lab=nor_mid}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vcc}
T {release NOR, drives one gate} 2860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNC model=sg13_hv_nmos spiceprefix=X m=1 w=1u l=0.5u ng=1}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=release}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=detect}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=gnd}
T {release NOR} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MND model=sg13_hv_nmos spiceprefix=X m=1 w=1u l=0.5u ng=1}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=release}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=run_b}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=gnd}
T {release NOR} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X m=1 w=20u l=1u ng=4}
C {lab_pin.sym} 820 330 0 1 {name=l41 lab=sense}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 820 270 0 1 {name=l43 lab=vcc}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=vcc}
T {pbias unit, 20 uA at tt} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X m=1 w=20u l=1u ng=4}
C {lab_pin.sym} 1220 330 0 1 {name=l45 lab=base}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1220 270 0 1 {name=l47 lab=vcc}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=vcc}
T {pbias unit, 20 uA at tt} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X m=1 w=40u l=1u ng=8}
C {lab_pin.sym} 1620 330 0 1 {name=l49 lab=pbias}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1620 270 0 1 {name=l51 lab=vcc}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=vcc}
T {two units, low pbias impedance against the copies} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X m=1 w=40u l=4u ng=8}
C {lab_pin.sym} 2020 270 0 1 {name=l53 lab=pbias}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=sense}
C {lab_pin.sym} 2020 330 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=gnd}
T {Vgs sets sense about 0.15 V above base} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X m=1 w=5u l=1u ng=1}
C {lab_pin.sym} 2420 330 0 1 {name=l57 lab=detect}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 2420 270 0 1 {name=l59 lab=vcc}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=vcc}
T {quarter unit, core current sense} 2460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=MPD model=sg13_hv_pmos spiceprefix=X m=1 w=2u l=0.5u ng=1}
C {lab_pin.sym} 2820 330 0 1 {name=l61 lab=pbias}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=run}
C {lab_pin.sym} 2820 270 0 1 {name=l63 lab=vcc}
C {lab_pin.sym} 2820 300 0 1 {name=l64 lab=vcc}
T {power-down pull-up of pbias} 2860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MXD model=sg13_hv_nmos spiceprefix=X m=1 w=1u l=0.5u ng=1}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=sense}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=run_b}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=gnd}
T {power-down hold of the loop gate} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 420 570 0 1 {name=l69 lab=sense}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=base}
C {lab_pin.sym} 420 630 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 420 600 0 1 {name=l72 lab=gnd}
T {unit side, four repeated units} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=sense}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=base}
C {lab_pin.sym} 820 630 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1220 570 0 1 {name=l77 lab=sense}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=base}
C {lab_pin.sym} 1220 630 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1620 570 0 1 {name=l81 lab=sense}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=base}
C {lab_pin.sym} 1620 630 0 1 {name=l83 lab=gnd}
C {lab_pin.sym} 1620 600 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2020 570 0 1 {name=l85 lab=base}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=base}
C {lab_pin.sym} 2020 630 0 1 {name=l87 lab=emitter}
C {lab_pin.sym} 2020 600 0 1 {name=l88 lab=gnd}
T {eight times the units, repeated} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2420 570 0 1 {name=l89 lab=base}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=base}
C {lab_pin.sym} 2420 630 0 1 {name=l91 lab=emitter}
C {lab_pin.sym} 2420 600 0 1 {name=l92 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 600 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2820 570 0 1 {name=l93 lab=base}
C {lab_pin.sym} 2780 600 0 0 {name=l94 lab=base}
C {lab_pin.sym} 2820 630 0 1 {name=l95 lab=emitter}
C {lab_pin.sym} 2820 600 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=base}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=base}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=emitter}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 900 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 420 870 0 1 {name=l101 lab=base}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=base}
C {lab_pin.sym} 420 930 0 1 {name=l103 lab=emitter}
C {lab_pin.sym} 420 900 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 820 870 0 1 {name=l105 lab=base}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=base}
C {lab_pin.sym} 820 930 0 1 {name=l107 lab=emitter}
C {lab_pin.sym} 820 900 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1220 870 0 1 {name=l109 lab=base}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=base}
C {lab_pin.sym} 1220 930 0 1 {name=l111 lab=emitter}
C {lab_pin.sym} 1220 900 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 900 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1620 870 0 1 {name=l113 lab=base}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=base}
C {lab_pin.sym} 1620 930 0 1 {name=l115 lab=emitter}
C {lab_pin.sym} 1620 900 0 1 {name=l116 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 900 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2020 870 0 1 {name=l117 lab=base}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=base}
C {lab_pin.sym} 2020 930 0 1 {name=l119 lab=emitter}
C {lab_pin.sym} 2020 900 0 1 {name=l120 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 900 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2420 870 0 1 {name=l121 lab=base}
C {lab_pin.sym} 2380 900 0 0 {name=l122 lab=base}
C {lab_pin.sym} 2420 930 0 1 {name=l123 lab=emitter}
C {lab_pin.sym} 2420 900 0 1 {name=l124 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 900 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2820 870 0 1 {name=l125 lab=base}
C {lab_pin.sym} 2780 900 0 0 {name=l126 lab=base}
C {lab_pin.sym} 2820 930 0 1 {name=l127 lab=emitter}
C {lab_pin.sym} 2820 900 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 1170 0 1 {name=l129 lab=base}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=base}
C {lab_pin.sym} 20 1230 0 1 {name=l131 lab=emitter}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 420 1170 0 1 {name=l133 lab=base}
C {lab_pin.sym} 380 1200 0 0 {name=l134 lab=base}
C {lab_pin.sym} 420 1230 0 1 {name=l135 lab=emitter}
C {lab_pin.sym} 420 1200 0 1 {name=l136 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 820 1170 0 1 {name=l137 lab=base}
C {lab_pin.sym} 780 1200 0 0 {name=l138 lab=base}
C {lab_pin.sym} 820 1230 0 1 {name=l139 lab=emitter}
C {lab_pin.sym} 820 1200 0 1 {name=l140 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1220 1170 0 1 {name=l141 lab=base}
C {lab_pin.sym} 1180 1200 0 0 {name=l142 lab=base}
C {lab_pin.sym} 1220 1230 0 1 {name=l143 lab=emitter}
C {lab_pin.sym} 1220 1200 0 1 {name=l144 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 1200 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1620 1170 0 1 {name=l145 lab=base}
C {lab_pin.sym} 1580 1200 0 0 {name=l146 lab=base}
C {lab_pin.sym} 1620 1230 0 1 {name=l147 lab=emitter}
C {lab_pin.sym} 1620 1200 0 1 {name=l148 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1200 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2020 1170 0 1 {name=l149 lab=base}
C {lab_pin.sym} 1980 1200 0 0 {name=l150 lab=base}
C {lab_pin.sym} 2020 1230 0 1 {name=l151 lab=emitter}
C {lab_pin.sym} 2020 1200 0 1 {name=l152 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 1200 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2420 1170 0 1 {name=l153 lab=base}
C {lab_pin.sym} 2380 1200 0 0 {name=l154 lab=base}
C {lab_pin.sym} 2420 1230 0 1 {name=l155 lab=emitter}
C {lab_pin.sym} 2420 1200 0 1 {name=l156 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 1200 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2820 1170 0 1 {name=l157 lab=base}
C {lab_pin.sym} 2780 1200 0 0 {name=l158 lab=base}
C {lab_pin.sym} 2820 1230 0 1 {name=l159 lab=emitter}
C {lab_pin.sym} 2820 1200 0 1 {name=l160 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 1470 0 1 {name=l161 lab=base}
C {lab_pin.sym} -20 1500 0 0 {name=l162 lab=base}
C {lab_pin.sym} 20 1530 0 1 {name=l163 lab=emitter}
C {lab_pin.sym} 20 1500 0 1 {name=l164 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1500 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 420 1470 0 1 {name=l165 lab=base}
C {lab_pin.sym} 380 1500 0 0 {name=l166 lab=base}
C {lab_pin.sym} 420 1530 0 1 {name=l167 lab=emitter}
C {lab_pin.sym} 420 1500 0 1 {name=l168 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1500 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 820 1470 0 1 {name=l169 lab=base}
C {lab_pin.sym} 780 1500 0 0 {name=l170 lab=base}
C {lab_pin.sym} 820 1530 0 1 {name=l171 lab=emitter}
C {lab_pin.sym} 820 1500 0 1 {name=l172 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1220 1470 0 1 {name=l173 lab=base}
C {lab_pin.sym} 1180 1500 0 0 {name=l174 lab=base}
C {lab_pin.sym} 1220 1530 0 1 {name=l175 lab=emitter}
C {lab_pin.sym} 1220 1500 0 1 {name=l176 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 1500 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1620 1470 0 1 {name=l177 lab=base}
C {lab_pin.sym} 1580 1500 0 0 {name=l178 lab=base}
C {lab_pin.sym} 1620 1530 0 1 {name=l179 lab=emitter}
C {lab_pin.sym} 1620 1500 0 1 {name=l180 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1500 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2020 1470 0 1 {name=l181 lab=base}
C {lab_pin.sym} 1980 1500 0 0 {name=l182 lab=base}
C {lab_pin.sym} 2020 1530 0 1 {name=l183 lab=emitter}
C {lab_pin.sym} 2020 1500 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 1500 0 0 {name=Q2_25 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2420 1470 0 1 {name=l185 lab=base}
C {lab_pin.sym} 2380 1500 0 0 {name=l186 lab=base}
C {lab_pin.sym} 2420 1530 0 1 {name=l187 lab=emitter}
C {lab_pin.sym} 2420 1500 0 1 {name=l188 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 1500 0 0 {name=Q2_26 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 2820 1470 0 1 {name=l189 lab=base}
C {lab_pin.sym} 2780 1500 0 0 {name=l190 lab=base}
C {lab_pin.sym} 2820 1530 0 1 {name=l191 lab=emitter}
C {lab_pin.sym} 2820 1500 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=Q2_27 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 1770 0 1 {name=l193 lab=base}
C {lab_pin.sym} -20 1800 0 0 {name=l194 lab=base}
C {lab_pin.sym} 20 1830 0 1 {name=l195 lab=emitter}
C {lab_pin.sym} 20 1800 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1800 0 0 {name=Q2_28 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 420 1770 0 1 {name=l197 lab=base}
C {lab_pin.sym} 380 1800 0 0 {name=l198 lab=base}
C {lab_pin.sym} 420 1830 0 1 {name=l199 lab=emitter}
C {lab_pin.sym} 420 1800 0 1 {name=l200 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1800 0 0 {name=Q2_29 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 820 1770 0 1 {name=l201 lab=base}
C {lab_pin.sym} 780 1800 0 0 {name=l202 lab=base}
C {lab_pin.sym} 820 1830 0 1 {name=l203 lab=emitter}
C {lab_pin.sym} 820 1800 0 1 {name=l204 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=Q2_30 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1220 1770 0 1 {name=l205 lab=base}
C {lab_pin.sym} 1180 1800 0 0 {name=l206 lab=base}
C {lab_pin.sym} 1220 1830 0 1 {name=l207 lab=emitter}
C {lab_pin.sym} 1220 1800 0 1 {name=l208 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 1800 0 0 {name=Q2_31 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1620 1770 0 1 {name=l209 lab=base}
C {lab_pin.sym} 1580 1800 0 0 {name=l210 lab=base}
C {lab_pin.sym} 1620 1830 0 1 {name=l211 lab=emitter}
C {lab_pin.sym} 1620 1800 0 1 {name=l212 lab=gnd}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=R1 model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=5.15u}
C {lab_pin.sym} 2000 1770 0 1 {name=l213 lab=emitter}
C {lab_pin.sym} 2000 1830 0 1 {name=l214 lab=gnd}
T {delta Vbe over about 2.7k gives 20 uA} 2060 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1800 0 0 {name=CC model=cap_cmim spiceprefix=X m=1 w=40u l=40u}
C {lab_pin.sym} 2400 1770 0 1 {name=l215 lab=sense}
C {lab_pin.sym} 2400 1830 0 1 {name=l216 lab=gnd}
T {loop compensation, dominant pole on sense} 2460 1840 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=l217 lab=ibias}
C {iopin.sym} -400 40 0 0 {name=l218 lab=run}
C {iopin.sym} -400 80 0 0 {name=l219 lab=run_b}
C {iopin.sym} -400 120 0 0 {name=l220 lab=pbias}
C {iopin.sym} -400 160 0 0 {name=l221 lab=sink24}
C {iopin.sym} -400 200 0 0 {name=l222 lab=sink77}
C {iopin.sym} -400 220 0 0 {name=l225 lab=sinkbuf}
C {iopin.sym} -400 240 0 0 {name=l223 lab=vcc}
C {iopin.sym} -400 280 0 0 {name=l224 lab=gnd}
