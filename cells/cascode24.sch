v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -480 0 0 {name=p1 lab=out}
C {iopin.sym} -300 -440 0 0 {name=p2 lab=mid}
C {iopin.sym} -300 -400 0 0 {name=p3 lab=in}
C {iopin.sym} -300 -360 0 0 {name=p4 lab=emit}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=bias}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=gnd}
T {input units, 0.6 mA each; four, because the idle collectors of this path load the shared node in the 77 GHz mode and the 24 GHz gain has margin, while three lose the stretch noise row} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=Qin1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=mid}
C {lab_pin.sym} -20 160 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 190 0 1 {name=l10 lab=emit}
C {lab_pin.sym} 20 160 0 1 {name=l11 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 160 0 0 {name=Qin2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 130 0 1 {name=l12 lab=mid}
C {lab_pin.sym} 400 160 0 0 {name=l13 lab=in}
C {lab_pin.sym} 440 190 0 1 {name=l14 lab=emit}
C {lab_pin.sym} 440 160 0 1 {name=l15 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 160 0 0 {name=Qin3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 130 0 1 {name=l16 lab=mid}
C {lab_pin.sym} 820 160 0 0 {name=l17 lab=in}
C {lab_pin.sym} 860 190 0 1 {name=l18 lab=emit}
C {lab_pin.sym} 860 160 0 1 {name=l19 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 160 0 0 {name=Qin4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 130 0 1 {name=l20 lab=mid}
C {lab_pin.sym} 1240 160 0 0 {name=l21 lab=in}
C {lab_pin.sym} 1280 190 0 1 {name=l22 lab=emit}
C {lab_pin.sym} 1280 160 0 1 {name=l23 lab=gnd}
T {cascode units, twice the input units so that large-signal peaks keep the input device out of saturation} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 480 0 0 {name=Qcas1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 450 0 1 {name=l28 lab=out}
C {lab_pin.sym} -20 480 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 20 510 0 1 {name=l30 lab=mid}
C {lab_pin.sym} 20 480 0 1 {name=l31 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 480 0 0 {name=Qcas2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 450 0 1 {name=l32 lab=out}
C {lab_pin.sym} 400 480 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 440 510 0 1 {name=l34 lab=mid}
C {lab_pin.sym} 440 480 0 1 {name=l35 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 480 0 0 {name=Qcas3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 450 0 1 {name=l36 lab=out}
C {lab_pin.sym} 820 480 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 860 510 0 1 {name=l38 lab=mid}
C {lab_pin.sym} 860 480 0 1 {name=l39 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 480 0 0 {name=Qcas4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 450 0 1 {name=l40 lab=out}
C {lab_pin.sym} 1240 480 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1280 510 0 1 {name=l42 lab=mid}
C {lab_pin.sym} 1280 480 0 1 {name=l43 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 640 0 0 {name=Qcas5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 610 0 1 {name=l44 lab=out}
C {lab_pin.sym} -20 640 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 20 670 0 1 {name=l46 lab=mid}
C {lab_pin.sym} 20 640 0 1 {name=l47 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 640 0 0 {name=Qcas6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 610 0 1 {name=l48 lab=out}
C {lab_pin.sym} 400 640 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 440 670 0 1 {name=l50 lab=mid}
C {lab_pin.sym} 440 640 0 1 {name=l51 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 640 0 0 {name=Qcas7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 610 0 1 {name=l52 lab=out}
C {lab_pin.sym} 820 640 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 860 670 0 1 {name=l54 lab=mid}
C {lab_pin.sym} 860 640 0 1 {name=l55 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 640 0 0 {name=Qcas8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 610 0 1 {name=l56 lab=out}
C {lab_pin.sym} 1240 640 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 1280 670 0 1 {name=l58 lab=mid}
C {lab_pin.sym} 1280 640 0 1 {name=l59 lab=gnd}
T {reference units at the density of the input units, two of them halve the mirror mismatch} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=Qref1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 930 0 1 {name=l68 lab=bias}
C {lab_pin.sym} -20 960 0 0 {name=l69 lab=refbase}
C {lab_pin.sym} 20 990 0 1 {name=l70 lab=gnd}
C {lab_pin.sym} 20 960 0 1 {name=l71 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 960 0 0 {name=Qref2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 930 0 1 {name=l72 lab=bias}
C {lab_pin.sym} 400 960 0 0 {name=l73 lab=refbase}
C {lab_pin.sym} 440 990 0 1 {name=l74 lab=gnd}
C {lab_pin.sym} 440 960 0 1 {name=l75 lab=gnd}
T {base feed and reference base} 0 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=Rfeed1 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 0 1090 0 1 {name=l76 lab=bias}
C {lab_pin.sym} 0 1150 0 1 {name=l77 lab=feed}
T {2.5 kohm unit, feed of 5 kohm keeps its noise current small against the source} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1120 0 0 {name=Rfeed2 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 420 1090 0 1 {name=l78 lab=feed}
C {lab_pin.sym} 420 1150 0 1 {name=l79 lab=in}
T {second unit of the feed} 480 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1120 0 0 {name=Rref1 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
T {Rref units: N/2 times the feed, so that base currents drop equal voltages} 900 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1090 0 1 {name=l80 lab=bias}
C {lab_pin.sym} 840 1150 0 1 {name=l81 lab=rb1}
C {sg13g2_pr/rppd.sym} 1260 1120 0 0 {name=Rref2 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 1260 1090 0 1 {name=l82 lab=rb1}
C {lab_pin.sym} 1260 1150 0 1 {name=l83 lab=rb2}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=Rref3 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 0 1250 0 1 {name=l84 lab=rb2}
C {lab_pin.sym} 0 1310 0 1 {name=l85 lab=rb3}
C {sg13g2_pr/rppd.sym} 420 1280 0 0 {name=Rref4 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 420 1250 0 1 {name=l86 lab=rb3}
C {lab_pin.sym} 420 1310 0 1 {name=l87 lab=refbase}
T {cascode base decoupling} 0 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=Cbase model=cap_cmim spiceprefix=X w=36e-6 l=36e-6 m=1}
C {lab_pin.sym} 0 1410 0 1 {name=l90 lab=vcc}
C {lab_pin.sym} 0 1470 0 1 {name=l91 lab=gnd}
T {about 2 pF holds the cascode base at RF ground} 60 1430 0 0 0.2 0.2 {}
