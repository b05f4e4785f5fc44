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
T {input stages} 0 80 0 0 0.3 0.3 {}
T {Only band_t and band_b, pd_buf and pd_b reach the gates, so that a mid-rail pin still gives one mode.} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=Xschbandn1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 130 0 1 {name=l201 lab=band_x_n}
C {lab_pin.sym} -20 160 0 0 {name=l202 lab=band_sel}
C {lab_pin.sym} 20 190 0 1 {name=l203 lab=gnd}
C {lab_pin.sym} 20 160 0 1 {name=l204 lab=gnd}
T {Schmitt trigger, stack 2.9 times the feedback device: rises at 0.59 to 0.67 vcc} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=Xschbandn2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 130 0 1 {name=l205 lab=band_b}
C {lab_pin.sym} 400 160 0 0 {name=l206 lab=band_sel}
C {lab_pin.sym} 440 190 0 1 {name=l207 lab=band_x_n}
C {lab_pin.sym} 440 160 0 1 {name=l208 lab=gnd}
T {} 480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=Xschbandnf model=sg13_hv_nmos spiceprefix=X w=0.7u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 130 0 1 {name=l209 lab=vcc}
C {lab_pin.sym} 820 160 0 0 {name=l210 lab=band_b}
C {lab_pin.sym} 860 190 0 1 {name=l211 lab=band_x_n}
C {lab_pin.sym} 860 160 0 1 {name=l212 lab=gnd}
T {feedback, hysteresis 0.25 to 0.47 V over the corners} 900 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 160 0 0 {name=Xschbandp1 model=sg13_hv_pmos spiceprefix=X w=6u l=0.4u ng=1 m=1}
C {lab_pin.sym} 1280 130 0 1 {name=l213 lab=vcc}
C {lab_pin.sym} 1240 160 0 0 {name=l214 lab=band_sel}
C {lab_pin.sym} 1280 190 0 1 {name=l215 lab=band_x_p}
C {lab_pin.sym} 1280 160 0 1 {name=l216 lab=vcc}
T {three times the nmos for the weaker pmos: falls at 0.32 to 0.44 vcc} 1320 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 160 0 0 {name=Xschbandp2 model=sg13_hv_pmos spiceprefix=X w=6u l=0.4u ng=1 m=1}
C {lab_pin.sym} 1700 130 0 1 {name=l217 lab=band_x_p}
C {lab_pin.sym} 1660 160 0 0 {name=l218 lab=band_sel}
C {lab_pin.sym} 1700 190 0 1 {name=l219 lab=band_b}
C {lab_pin.sym} 1700 160 0 1 {name=l220 lab=vcc}
T {} 1740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 160 0 0 {name=Xschbandpf model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1}
C {lab_pin.sym} 2120 130 0 1 {name=l221 lab=band_x_p}
C {lab_pin.sym} 2080 160 0 0 {name=l222 lab=band_b}
C {lab_pin.sym} 2120 190 0 1 {name=l223 lab=gnd}
C {lab_pin.sym} 2120 160 0 1 {name=l224 lab=vcc}
T {feedback} 2160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 160 0 0 {name=Xbandtn model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2540 130 0 1 {name=l225 lab=band_t}
C {lab_pin.sym} 2500 160 0 0 {name=l226 lab=band_b}
C {lab_pin.sym} 2540 190 0 1 {name=l227 lab=gnd}
C {lab_pin.sym} 2540 160 0 1 {name=l228 lab=gnd}
T {true band_sel for the NOR24 and NAND77 gates} 2580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 160 0 0 {name=Xbandtp model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1}
C {lab_pin.sym} 2960 130 0 1 {name=l229 lab=vcc}
C {lab_pin.sym} 2920 160 0 0 {name=l230 lab=band_b}
C {lab_pin.sym} 2960 190 0 1 {name=l231 lab=band_t}
C {lab_pin.sym} 2960 160 0 1 {name=l232 lab=vcc}
T {} 3000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=Xschpdn1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l233 lab=pd_x_n}
C {lab_pin.sym} -20 320 0 0 {name=l234 lab=pd}
C {lab_pin.sym} 20 350 0 1 {name=l235 lab=gnd}
C {lab_pin.sym} 20 320 0 1 {name=l236 lab=gnd}
T {same Schmitt trigger as band_sel} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 320 0 0 {name=Xschpdn2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 290 0 1 {name=l237 lab=pd_b}
C {lab_pin.sym} 400 320 0 0 {name=l238 lab=pd}
C {lab_pin.sym} 440 350 0 1 {name=l239 lab=pd_x_n}
C {lab_pin.sym} 440 320 0 1 {name=l240 lab=gnd}
T {} 480 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 320 0 0 {name=Xschpdnf model=sg13_hv_nmos spiceprefix=X w=0.7u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 290 0 1 {name=l241 lab=vcc}
C {lab_pin.sym} 820 320 0 0 {name=l242 lab=pd_b}
C {lab_pin.sym} 860 350 0 1 {name=l243 lab=pd_x_n}
C {lab_pin.sym} 860 320 0 1 {name=l244 lab=gnd}
T {} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=Xschpdp1 model=sg13_hv_pmos spiceprefix=X w=6u l=0.4u ng=1 m=1}
C {lab_pin.sym} 1280 290 0 1 {name=l245 lab=vcc}
C {lab_pin.sym} 1240 320 0 0 {name=l246 lab=pd}
C {lab_pin.sym} 1280 350 0 1 {name=l247 lab=pd_x_p}
C {lab_pin.sym} 1280 320 0 1 {name=l248 lab=vcc}
T {} 1320 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 320 0 0 {name=Xschpdp2 model=sg13_hv_pmos spiceprefix=X w=6u l=0.4u ng=1 m=1}
C {lab_pin.sym} 1700 290 0 1 {name=l249 lab=pd_x_p}
C {lab_pin.sym} 1660 320 0 0 {name=l250 lab=pd}
C {lab_pin.sym} 1700 350 0 1 {name=l251 lab=pd_b}
C {lab_pin.sym} 1700 320 0 1 {name=l252 lab=vcc}
T {} 1740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 320 0 0 {name=Xschpdpf model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1}
C {lab_pin.sym} 2120 290 0 1 {name=l253 lab=pd_x_p}
C {lab_pin.sym} 2080 320 0 0 {name=l254 lab=pd_b}
C {lab_pin.sym} 2120 350 0 1 {name=l255 lab=gnd}
C {lab_pin.sym} 2120 320 0 1 {name=l256 lab=vcc}
T {} 2160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 320 0 0 {name=Xinvpdbufn model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2540 290 0 1 {name=l257 lab=pd_buf}
C {lab_pin.sym} 2500 320 0 0 {name=l258 lab=pd_b}
C {lab_pin.sym} 2540 350 0 1 {name=l259 lab=gnd}
C {lab_pin.sym} 2540 320 0 1 {name=l260 lab=gnd}
T {true pd for the NOR gates and the run output} 2580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 320 0 0 {name=Xinvpdbufp model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1}
C {lab_pin.sym} 2960 290 0 1 {name=l261 lab=vcc}
C {lab_pin.sym} 2920 320 0 0 {name=l262 lab=pd_b}
C {lab_pin.sym} 2960 350 0 1 {name=l263 lab=pd_buf}
C {lab_pin.sym} 2960 320 0 1 {name=l264 lab=vcc}
T {} 3000 310 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 640 0 0 {name=l52 lab=band_t}
C {lab_pin.sym} 20 670 0 1 {name=l53 lab=gnd}
C {lab_pin.sym} 20 640 0 1 {name=l54 lab=gnd}
T {series pmos twice as wide} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=Xnor24nb model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 610 0 1 {name=l55 lab=o24}
C {lab_pin.sym} 400 640 0 0 {name=l56 lab=pd_buf}
C {lab_pin.sym} 440 670 0 1 {name=l57 lab=gnd}
C {lab_pin.sym} 440 640 0 1 {name=l58 lab=gnd}
T {} 480 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=Xnor24pa model=sg13_hv_pmos spiceprefix=X w=8u l=0.4u ng=1 m=1}
C {lab_pin.sym} 860 610 0 1 {name=l59 lab=vcc}
C {lab_pin.sym} 820 640 0 0 {name=l60 lab=band_t}
C {lab_pin.sym} 860 670 0 1 {name=l61 lab=Xnor24_x}
C {lab_pin.sym} 860 640 0 1 {name=l62 lab=vcc}
T {} 900 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 640 0 0 {name=Xnor24pb model=sg13_hv_pmos spiceprefix=X w=8u l=0.4u ng=1 m=1}
C {lab_pin.sym} 1280 610 0 1 {name=l63 lab=Xnor24_x}
C {lab_pin.sym} 1240 640 0 0 {name=l64 lab=pd_buf}
C {lab_pin.sym} 1280 670 0 1 {name=l65 lab=o24}
C {lab_pin.sym} 1280 640 0 1 {name=l66 lab=vcc}
T {} 1320 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Xnand77na model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 770 0 1 {name=l67 lab=n77}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=band_t}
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
C {lab_pin.sym} 820 800 0 0 {name=l76 lab=band_t}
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
C {lab_pin.sym} 400 960 0 0 {name=l88 lab=pd_buf}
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
C {lab_pin.sym} 1240 960 0 0 {name=l96 lab=pd_buf}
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
