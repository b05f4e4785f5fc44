v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=band_sel}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=pd}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=en24}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=en24_b}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=en77}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=en77_b}
C {iopin.sym} -300 -360 0 0 {name=p7 lab=run}
C {iopin.sym} -300 -320 0 0 {name=p8 lab=run_b}
C {iopin.sym} -300 -280 0 0 {name=p9 lab=vcc}
C {iopin.sym} -300 -240 0 0 {name=p10 lab=gnd}
T {input inverters} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=Xinvbandn model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=band_b}
C {lab_pin.sym} -20 160 0 0 {name=l12 lab=band_sel}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 20 160 0 1 {name=l14 lab=gnd}
T {small input inverter, light load on the 1 kohm input} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 160 0 0 {name=Xinvbandp model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1}
C {lab_pin.sym} 440 130 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 400 160 0 0 {name=l16 lab=band_sel}
C {lab_pin.sym} 440 190 0 1 {name=l17 lab=band_b}
C {lab_pin.sym} 440 160 0 1 {name=l18 lab=vcc}
T {} 480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=Xinvpdn model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 130 0 1 {name=l19 lab=pd_b}
C {lab_pin.sym} 820 160 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 860 190 0 1 {name=l21 lab=gnd}
C {lab_pin.sym} 860 160 0 1 {name=l22 lab=gnd}
T {small input inverter} 900 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 160 0 0 {name=Xinvpdp model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1}
C {lab_pin.sym} 1280 130 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 1240 160 0 0 {name=l24 lab=pd}
C {lab_pin.sym} 1280 190 0 1 {name=l25 lab=pd_b}
C {lab_pin.sym} 1280 160 0 1 {name=l26 lab=vcc}
T {} 1320 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=Xinvpdbufn model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=pd_buf}
C {lab_pin.sym} -20 320 0 0 {name=l28 lab=pd_b}
C {lab_pin.sym} 20 350 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 20 320 0 1 {name=l30 lab=gnd}
T {restores pd for the run output} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=Xinvpdbufp model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1}
C {lab_pin.sym} 440 290 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 400 320 0 0 {name=l32 lab=pd_b}
C {lab_pin.sym} 440 350 0 1 {name=l33 lab=pd_buf}
C {lab_pin.sym} 440 320 0 1 {name=l34 lab=vcc}
T {} 480 310 0 0 0.2 0.2 {}
T {decode gates} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=Xnand24na model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 450 0 1 {name=l35 lab=n24}
C {lab_pin.sym} -20 480 0 0 {name=l36 lab=band_b}
C {lab_pin.sym} 20 510 0 1 {name=l37 lab=Xnand24_x}
C {lab_pin.sym} 20 480 0 1 {name=l38 lab=gnd}
T {drives one output inverter} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 480 0 0 {name=Xnand24nb model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 450 0 1 {name=l39 lab=Xnand24_x}
C {lab_pin.sym} 400 480 0 0 {name=l40 lab=pd_b}
C {lab_pin.sym} 440 510 0 1 {name=l41 lab=gnd}
C {lab_pin.sym} 440 480 0 1 {name=l42 lab=gnd}
T {} 480 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 480 0 0 {name=Xnand24pa model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1}
C {lab_pin.sym} 860 450 0 1 {name=l43 lab=vcc}
C {lab_pin.sym} 820 480 0 0 {name=l44 lab=band_b}
C {lab_pin.sym} 860 510 0 1 {name=l45 lab=n24}
C {lab_pin.sym} 860 480 0 1 {name=l46 lab=vcc}
T {} 900 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 480 0 0 {name=Xnand24pb model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1}
C {lab_pin.sym} 1280 450 0 1 {name=l47 lab=vcc}
C {lab_pin.sym} 1240 480 0 0 {name=l48 lab=pd_b}
C {lab_pin.sym} 1280 510 0 1 {name=l49 lab=n24}
C {lab_pin.sym} 1280 480 0 1 {name=l50 lab=vcc}
T {} 1320 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=Xnor24na model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 610 0 1 {name=l51 lab=o24}
C {lab_pin.sym} -20 640 0 0 {name=l52 lab=band_sel}
C {lab_pin.sym} 20 670 0 1 {name=l53 lab=gnd}
C {lab_pin.sym} 20 640 0 1 {name=l54 lab=gnd}
T {series pmos twice as wide} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=Xnor24nb model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 610 0 1 {name=l55 lab=o24}
C {lab_pin.sym} 400 640 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 440 670 0 1 {name=l57 lab=gnd}
C {lab_pin.sym} 440 640 0 1 {name=l58 lab=gnd}
T {} 480 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=Xnor24pa model=sg13_hv_pmos spiceprefix=X w=8u l=0.4u ng=1 m=1}
C {lab_pin.sym} 860 610 0 1 {name=l59 lab=vcc}
C {lab_pin.sym} 820 640 0 0 {name=l60 lab=band_sel}
C {lab_pin.sym} 860 670 0 1 {name=l61 lab=Xnor24_x}
C {lab_pin.sym} 860 640 0 1 {name=l62 lab=vcc}
T {} 900 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 640 0 0 {name=Xnor24pb model=sg13_hv_pmos spiceprefix=X w=8u l=0.4u ng=1 m=1}
C {lab_pin.sym} 1280 610 0 1 {name=l63 lab=Xnor24_x}
C {lab_pin.sym} 1240 640 0 0 {name=l64 lab=pd}
C {lab_pin.sym} 1280 670 0 1 {name=l65 lab=o24}
C {lab_pin.sym} 1280 640 0 1 {name=l66 lab=vcc}
T {} 1320 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Xnand77na model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 770 0 1 {name=l67 lab=n77}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=band_sel}
C {lab_pin.sym} 20 830 0 1 {name=l69 lab=Xnand77_x}
C {lab_pin.sym} 20 800 0 1 {name=l70 lab=gnd}
T {drives one output inverter} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=Xnand77nb model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 770 0 1 {name=l71 lab=Xnand77_x}
C {lab_pin.sym} 400 800 0 0 {name=l72 lab=pd_b}
C {lab_pin.sym} 440 830 0 1 {name=l73 lab=gnd}
C {lab_pin.sym} 440 800 0 1 {name=l74 lab=gnd}
T {} 480 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=Xnand77pa model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1}
C {lab_pin.sym} 860 770 0 1 {name=l75 lab=vcc}
C {lab_pin.sym} 820 800 0 0 {name=l76 lab=band_sel}
C {lab_pin.sym} 860 830 0 1 {name=l77 lab=n77}
C {lab_pin.sym} 860 800 0 1 {name=l78 lab=vcc}
T {} 900 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=Xnand77pb model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1}
C {lab_pin.sym} 1280 770 0 1 {name=l79 lab=vcc}
C {lab_pin.sym} 1240 800 0 0 {name=l80 lab=pd_b}
C {lab_pin.sym} 1280 830 0 1 {name=l81 lab=n77}
C {lab_pin.sym} 1280 800 0 1 {name=l82 lab=vcc}
T {} 1320 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=Xnor77na model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 930 0 1 {name=l83 lab=o77}
C {lab_pin.sym} -20 960 0 0 {name=l84 lab=band_b}
C {lab_pin.sym} 20 990 0 1 {name=l85 lab=gnd}
C {lab_pin.sym} 20 960 0 1 {name=l86 lab=gnd}
T {series pmos twice as wide} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 960 0 0 {name=Xnor77nb model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 930 0 1 {name=l87 lab=o77}
C {lab_pin.sym} 400 960 0 0 {name=l88 lab=pd}
C {lab_pin.sym} 440 990 0 1 {name=l89 lab=gnd}
C {lab_pin.sym} 440 960 0 1 {name=l90 lab=gnd}
T {} 480 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=Xnor77pa model=sg13_hv_pmos spiceprefix=X w=8u l=0.4u ng=1 m=1}
C {lab_pin.sym} 860 930 0 1 {name=l91 lab=vcc}
C {lab_pin.sym} 820 960 0 0 {name=l92 lab=band_b}
C {lab_pin.sym} 860 990 0 1 {name=l93 lab=Xnor77_x}
C {lab_pin.sym} 860 960 0 1 {name=l94 lab=vcc}
T {} 900 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 960 0 0 {name=Xnor77pb model=sg13_hv_pmos spiceprefix=X w=8u l=0.4u ng=1 m=1}
C {lab_pin.sym} 1280 930 0 1 {name=l95 lab=Xnor77_x}
C {lab_pin.sym} 1240 960 0 0 {name=l96 lab=pd}
C {lab_pin.sym} 1280 990 0 1 {name=l97 lab=o77}
C {lab_pin.sym} 1280 960 0 1 {name=l98 lab=vcc}
T {} 1320 950 0 0 0.2 0.2 {}
T {output drivers} 0 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=Xout24n model=sg13_hv_nmos spiceprefix=X w=12u l=0.45u ng=3 m=1}
C {lab_pin.sym} 20 1250 0 1 {name=l99 lab=en24}
C {lab_pin.sym} -20 1280 0 0 {name=l100 lab=n24}
C {lab_pin.sym} 20 1310 0 1 {name=l101 lab=gnd}
C {lab_pin.sym} 20 1280 0 1 {name=l102 lab=gnd}
T {sized for edges of about 1 ns into a few pF of switch gates} 60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1280 0 0 {name=Xout24p model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=6 m=1}
C {lab_pin.sym} 440 1250 0 1 {name=l103 lab=vcc}
C {lab_pin.sym} 400 1280 0 0 {name=l104 lab=n24}
C {lab_pin.sym} 440 1310 0 1 {name=l105 lab=en24}
C {lab_pin.sym} 440 1280 0 1 {name=l106 lab=vcc}
T {} 480 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1280 0 0 {name=Xout24bn model=sg13_hv_nmos spiceprefix=X w=12u l=0.45u ng=3 m=1}
C {lab_pin.sym} 860 1250 0 1 {name=l107 lab=en24_b}
C {lab_pin.sym} 820 1280 0 0 {name=l108 lab=o24}
C {lab_pin.sym} 860 1310 0 1 {name=l109 lab=gnd}
C {lab_pin.sym} 860 1280 0 1 {name=l110 lab=gnd}
T {sized for edges of about 1 ns into a few pF of switch gates} 900 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1280 0 0 {name=Xout24bp model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=6 m=1}
C {lab_pin.sym} 1280 1250 0 1 {name=l111 lab=vcc}
C {lab_pin.sym} 1240 1280 0 0 {name=l112 lab=o24}
C {lab_pin.sym} 1280 1310 0 1 {name=l113 lab=en24_b}
C {lab_pin.sym} 1280 1280 0 1 {name=l114 lab=vcc}
T {} 1320 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=Xout77n model=sg13_hv_nmos spiceprefix=X w=12u l=0.45u ng=3 m=1}
C {lab_pin.sym} 20 1410 0 1 {name=l115 lab=en77}
C {lab_pin.sym} -20 1440 0 0 {name=l116 lab=n77}
C {lab_pin.sym} 20 1470 0 1 {name=l117 lab=gnd}
C {lab_pin.sym} 20 1440 0 1 {name=l118 lab=gnd}
T {sized for edges of about 1 ns into a few pF of switch gates} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1440 0 0 {name=Xout77p model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=6 m=1}
C {lab_pin.sym} 440 1410 0 1 {name=l119 lab=vcc}
C {lab_pin.sym} 400 1440 0 0 {name=l120 lab=n77}
C {lab_pin.sym} 440 1470 0 1 {name=l121 lab=en77}
C {lab_pin.sym} 440 1440 0 1 {name=l122 lab=vcc}
T {} 480 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1440 0 0 {name=Xout77bn model=sg13_hv_nmos spiceprefix=X w=12u l=0.45u ng=3 m=1}
C {lab_pin.sym} 860 1410 0 1 {name=l123 lab=en77_b}
C {lab_pin.sym} 820 1440 0 0 {name=l124 lab=o77}
C {lab_pin.sym} 860 1470 0 1 {name=l125 lab=gnd}
C {lab_pin.sym} 860 1440 0 1 {name=l126 lab=gnd}
T {sized for edges of about 1 ns into a few pF of switch gates} 900 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1440 0 0 {name=Xout77bp model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=6 m=1}
C {lab_pin.sym} 1280 1410 0 1 {name=l127 lab=vcc}
C {lab_pin.sym} 1240 1440 0 0 {name=l128 lab=o77}
C {lab_pin.sym} 1280 1470 0 1 {name=l129 lab=en77_b}
C {lab_pin.sym} 1280 1440 0 1 {name=l130 lab=vcc}
T {} 1320 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=Xoutrunn model=sg13_hv_nmos spiceprefix=X w=12u l=0.45u ng=3 m=1}
C {lab_pin.sym} 20 1570 0 1 {name=l131 lab=run}
C {lab_pin.sym} -20 1600 0 0 {name=l132 lab=pd_buf}
C {lab_pin.sym} 20 1630 0 1 {name=l133 lab=gnd}
C {lab_pin.sym} 20 1600 0 1 {name=l134 lab=gnd}
T {sized for edges of about 1 ns into a few pF of switch gates} 60 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=Xoutrunp model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=6 m=1}
C {lab_pin.sym} 440 1570 0 1 {name=l135 lab=vcc}
C {lab_pin.sym} 400 1600 0 0 {name=l136 lab=pd_buf}
C {lab_pin.sym} 440 1630 0 1 {name=l137 lab=run}
C {lab_pin.sym} 440 1600 0 1 {name=l138 lab=vcc}
T {} 480 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=Xoutrunbn model=sg13_hv_nmos spiceprefix=X w=12u l=0.45u ng=3 m=1}
C {lab_pin.sym} 860 1570 0 1 {name=l139 lab=run_b}
C {lab_pin.sym} 820 1600 0 0 {name=l140 lab=pd_b}
C {lab_pin.sym} 860 1630 0 1 {name=l141 lab=gnd}
C {lab_pin.sym} 860 1600 0 1 {name=l142 lab=gnd}
T {sized for edges of about 1 ns into a few pF of switch gates} 900 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=Xoutrunbp model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=6 m=1}
C {lab_pin.sym} 1280 1570 0 1 {name=l143 lab=vcc}
C {lab_pin.sym} 1240 1600 0 0 {name=l144 lab=pd_b}
C {lab_pin.sym} 1280 1630 0 1 {name=l145 lab=run_b}
C {lab_pin.sym} 1280 1600 0 1 {name=l146 lab=vcc}
T {} 1320 1590 0 0 0.2 0.2 {}
