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
T {input units, 0.6 mA each} 0 80 0 0 0.3 0.3 {}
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
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=Qin5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 290 0 1 {name=l24 lab=mid}
C {lab_pin.sym} -20 320 0 0 {name=l25 lab=in}
C {lab_pin.sym} 20 350 0 1 {name=l26 lab=emit}
C {lab_pin.sym} 20 320 0 1 {name=l27 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 320 0 0 {name=Qin6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 290 0 1 {name=l28 lab=mid}
C {lab_pin.sym} 400 320 0 0 {name=l29 lab=in}
C {lab_pin.sym} 440 350 0 1 {name=l30 lab=emit}
C {lab_pin.sym} 440 320 0 1 {name=l31 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 320 0 0 {name=Qin7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 290 0 1 {name=l32 lab=mid}
C {lab_pin.sym} 820 320 0 0 {name=l33 lab=in}
C {lab_pin.sym} 860 350 0 1 {name=l34 lab=emit}
C {lab_pin.sym} 860 320 0 1 {name=l35 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 320 0 0 {name=Qin8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 290 0 1 {name=l36 lab=mid}
C {lab_pin.sym} 1240 320 0 0 {name=l37 lab=in}
C {lab_pin.sym} 1280 350 0 1 {name=l38 lab=emit}
C {lab_pin.sym} 1280 320 0 1 {name=l39 lab=gnd}
T {cascode units, one over each input unit at its density, which keeps the middle node and the load node small} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 640 0 0 {name=Qcas1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 610 0 1 {name=l40 lab=out}
C {lab_pin.sym} -20 640 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 20 670 0 1 {name=l42 lab=mid}
C {lab_pin.sym} 20 640 0 1 {name=l43 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 640 0 0 {name=Qcas2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 610 0 1 {name=l44 lab=out}
C {lab_pin.sym} 400 640 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 440 670 0 1 {name=l46 lab=mid}
C {lab_pin.sym} 440 640 0 1 {name=l47 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 640 0 0 {name=Qcas3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 610 0 1 {name=l48 lab=out}
C {lab_pin.sym} 820 640 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 860 670 0 1 {name=l50 lab=mid}
C {lab_pin.sym} 860 640 0 1 {name=l51 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 640 0 0 {name=Qcas4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 610 0 1 {name=l52 lab=out}
C {lab_pin.sym} 1240 640 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1280 670 0 1 {name=l54 lab=mid}
C {lab_pin.sym} 1280 640 0 1 {name=l55 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Qcas5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 1 {name=l56 lab=out}
C {lab_pin.sym} -20 800 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 20 830 0 1 {name=l58 lab=mid}
C {lab_pin.sym} 20 800 0 1 {name=l59 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 800 0 0 {name=Qcas6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 770 0 1 {name=l60 lab=out}
C {lab_pin.sym} 400 800 0 0 {name=l61 lab=vcc}
C {lab_pin.sym} 440 830 0 1 {name=l62 lab=mid}
C {lab_pin.sym} 440 800 0 1 {name=l63 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 800 0 0 {name=Qcas7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 770 0 1 {name=l64 lab=out}
C {lab_pin.sym} 820 800 0 0 {name=l65 lab=vcc}
C {lab_pin.sym} 860 830 0 1 {name=l66 lab=mid}
C {lab_pin.sym} 860 800 0 1 {name=l67 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 800 0 0 {name=Qcas8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 770 0 1 {name=l68 lab=out}
C {lab_pin.sym} 1240 800 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 1280 830 0 1 {name=l70 lab=mid}
C {lab_pin.sym} 1280 800 0 1 {name=l71 lab=gnd}
T {reference units at the density of the input units, two of them halve the mirror mismatch} 0 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1440 0 0 {name=Qref1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1410 0 1 {name=l104 lab=bias}
C {lab_pin.sym} -20 1440 0 0 {name=l105 lab=refbase}
C {lab_pin.sym} 20 1470 0 1 {name=l106 lab=gnd}
C {lab_pin.sym} 20 1440 0 1 {name=l107 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 1440 0 0 {name=Qref2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1410 0 1 {name=l108 lab=bias}
C {lab_pin.sym} 400 1440 0 0 {name=l109 lab=refbase}
C {lab_pin.sym} 440 1470 0 1 {name=l110 lab=gnd}
C {lab_pin.sym} 440 1440 0 1 {name=l111 lab=gnd}
T {base feed and reference base} 0 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rfeed1 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 0 1570 0 1 {name=l112 lab=bias}
C {lab_pin.sym} 0 1630 0 1 {name=l113 lab=feed}
T {2.5 kohm unit, feed of 5 kohm keeps its noise current small against the source} 60 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1600 0 0 {name=Rfeed2 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 420 1570 0 1 {name=l114 lab=feed}
C {lab_pin.sym} 420 1630 0 1 {name=l115 lab=in}
T {second unit of the feed} 480 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1600 0 0 {name=Rref1 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
T {Rref units: N/2 times the feed, so that base currents drop equal voltages} 900 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1570 0 1 {name=l116 lab=bias}
C {lab_pin.sym} 840 1630 0 1 {name=l117 lab=rb1}
C {sg13g2_pr/rppd.sym} 1260 1600 0 0 {name=Rref2 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 1260 1570 0 1 {name=l118 lab=rb1}
C {lab_pin.sym} 1260 1630 0 1 {name=l119 lab=rb2}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=Rref3 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 0 1730 0 1 {name=l120 lab=rb2}
C {lab_pin.sym} 0 1790 0 1 {name=l121 lab=rb3}
C {sg13g2_pr/rppd.sym} 420 1760 0 0 {name=Rref4 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 420 1730 0 1 {name=l122 lab=rb3}
C {lab_pin.sym} 420 1790 0 1 {name=l123 lab=rb4}
C {sg13g2_pr/rppd.sym} 840 1760 0 0 {name=Rref5 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 840 1730 0 1 {name=l124 lab=rb4}
C {lab_pin.sym} 840 1790 0 1 {name=l125 lab=rb5}
C {sg13g2_pr/rppd.sym} 1260 1760 0 0 {name=Rref6 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 1260 1730 0 1 {name=l126 lab=rb5}
C {lab_pin.sym} 1260 1790 0 1 {name=l127 lab=rb6}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=Rref7 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 0 1890 0 1 {name=l128 lab=rb6}
C {lab_pin.sym} 0 1950 0 1 {name=l129 lab=rb7}
C {sg13g2_pr/rppd.sym} 420 1920 0 0 {name=Rref8 model=rppd spiceprefix=X w=1e-6 l=9.4e-6 m=1 b=0 body=gnd}
C {lab_pin.sym} 420 1890 0 1 {name=l130 lab=rb7}
C {lab_pin.sym} 420 1950 0 1 {name=l131 lab=refbase}
T {cascode base decoupling} 0 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=Cbase model=cap_cmim spiceprefix=X w=36e-6 l=36e-6 m=1}
C {lab_pin.sym} 0 2050 0 1 {name=l132 lab=vcc}
C {lab_pin.sym} 0 2110 0 1 {name=l133 lab=gnd}
T {about 2 pF holds the cascode base at RF ground} 60 2070 0 0 0.2 0.2 {}
