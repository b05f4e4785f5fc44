v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -480 0 0 {name=p1 lab=bias}
C {iopin.sym} -300 -440 0 0 {name=p2 lab=in}
C {iopin.sym} -300 -400 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -360 0 0 {name=p4 lab=en_b}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=pbias}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=gnd}
T {reference current source} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=Mmirror model=sg13_hv_pmos spiceprefix=X w=1200u l=1u ng=30 m=1}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=vcc}
C {lab_pin.sym} -20 160 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 20 190 0 1 {name=l10 lab=bias}
C {lab_pin.sym} 20 160 0 1 {name=l11 lab=vcc}
T {60 units of 20 uA give 1.2 mA, one device so that its mismatch scales with area, drawn in 40 um fingers} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 160 0 0 {name=Cbias model=cap_cmim spiceprefix=X w=30e-6 l=30e-6 m=1}
C {lab_pin.sym} 420 130 0 1 {name=l12 lab=bias}
C {lab_pin.sym} 420 190 0 1 {name=l13 lab=gnd}
T {1.3 pF filters mirror noise on the reference node} 480 150 0 0 0.2 0.2 {}
T {local gate driver} 0 240 0 0 0.3 0.3 {}
T {The mirror gate carries about 2 pC, which a 20 uA gate line would take 200 ns to deliver. A local 120 uA diode drives it instead, so that a band change settles in tens of ns.} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=Msample model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=8 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l14 lab=vcc}
C {lab_pin.sym} -20 320 0 0 {name=l15 lab=pgate}
C {lab_pin.sym} 20 350 0 1 {name=l16 lab=sense}
C {lab_pin.sym} 20 320 0 1 {name=l17 lab=vcc}
T {2 units of the pbias unit, 40 uA, so that little charge is taken from pbias} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 320 0 0 {name=Msense model=sg13_hv_nmos spiceprefix=X w=80u l=1u ng=2 m=1}
C {lab_pin.sym} 440 290 0 1 {name=l18 lab=sense}
C {lab_pin.sym} 400 320 0 0 {name=l19 lab=sense}
C {lab_pin.sym} 440 350 0 1 {name=l20 lab=gnd}
C {lab_pin.sym} 440 320 0 1 {name=l21 lab=gnd}
T {diode at the density of Msink} 480 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 320 0 0 {name=Msink model=sg13_hv_nmos spiceprefix=X w=240u l=1u ng=6 m=1}
C {lab_pin.sym} 860 290 0 1 {name=l22 lab=gate}
C {lab_pin.sym} 820 320 0 0 {name=l23 lab=sense}
C {lab_pin.sym} 860 350 0 1 {name=l24 lab=gnd}
C {lab_pin.sym} 860 320 0 1 {name=l25 lab=gnd}
T {three times Msense, 120 uA, W/L 240/1 keeps it saturated at 0.36 V at ss_cold} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=Mdiode model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=3 m=1}
C {lab_pin.sym} 1280 290 0 1 {name=l26 lab=vcc}
C {lab_pin.sym} 1240 320 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 1280 350 0 1 {name=l28 lab=gate}
C {lab_pin.sym} 1280 320 0 1 {name=l29 lab=vcc}
T {6 units at 120 uA, sets the 6:60 ratio to Mmirror} 1320 310 0 0 0.2 0.2 {}
T {gate switches} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=Mpass model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 610 0 1 {name=l30 lab=pgate}
C {lab_pin.sym} -20 640 0 0 {name=l31 lab=en}
C {lab_pin.sym} 20 670 0 1 {name=l32 lab=pbias}
C {lab_pin.sym} 20 640 0 1 {name=l33 lab=gnd}
T {drives only the Msample gate} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=Mpullup1 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1}
C {lab_pin.sym} 440 610 0 1 {name=l34 lab=vcc}
C {lab_pin.sym} 400 640 0 0 {name=l35 lab=en}
C {lab_pin.sym} 440 670 0 1 {name=l36 lab=pgate}
C {lab_pin.sym} 440 640 0 1 {name=l37 lab=vcc}
T {turns Msample off} 480 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=Mpullup2 model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1}
C {lab_pin.sym} 860 610 0 1 {name=l38 lab=vcc}
C {lab_pin.sym} 820 640 0 0 {name=l39 lab=en}
C {lab_pin.sym} 860 670 0 1 {name=l40 lab=gate}
C {lab_pin.sym} 860 640 0 1 {name=l41 lab=vcc}
T {pulls the mirror gate to vcc so that the reference current stops} 900 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=Mpulldown model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 610 0 1 {name=l42 lab=sense}
C {lab_pin.sym} 1240 640 0 0 {name=l43 lab=en_b}
C {lab_pin.sym} 1280 670 0 1 {name=l44 lab=gnd}
C {lab_pin.sym} 1280 640 0 1 {name=l45 lab=gnd}
T {defines the idle sense node} 1320 630 0 0 0.2 0.2 {}
T {base hold-down} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=Mhold model=sg13_hv_nmos spiceprefix=X w=12u l=0.45u ng=4 m=1}
C {lab_pin.sym} 20 930 0 1 {name=l46 lab=in}
C {lab_pin.sym} -20 960 0 0 {name=l47 lab=en_b}
C {lab_pin.sym} 20 990 0 1 {name=l48 lab=gnd}
C {lab_pin.sym} 20 960 0 1 {name=l49 lab=gnd}
T {a few hundred ohm at ss_cold, fingers share drains to keep its capacitance on the input base small} 60 950 0 0 0.2 0.2 {}
