v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -480 0 0 {name=p1 lab=hold}
C {iopin.sym} -300 -440 0 0 {name=p2 lab=ifout}
C {iopin.sym} -300 -400 0 0 {name=p3 lab=pbias}
C {iopin.sym} -300 -360 0 0 {name=p4 lab=vcc}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=gnd}
T {input coupling, AC because hold sits at 0 V} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=Cin model=cap_cmim spiceprefix=X m=1 w=81.6e-6 l=81.6e-6}
C {lab_pin.sym} 0 130 0 1 {name=l1 lab=hold}
C {lab_pin.sym} 0 190 0 1 {name=l2 lab=base}
T {10 pF for a 0.28 MHz corner on the bias resistance, top plate on hold} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 160 0 0 {name=Rbias model=rppd spiceprefix=X b=0 m=1 body=gnd w=0.5e-6 l=117.88e-6}
C {lab_pin.sym} 420 130 0 1 {name=l3 lab=ref_in}
C {lab_pin.sym} 420 190 0 1 {name=l4 lab=base}
T {60 kohm, the input resistance seen by the hold node} 480 150 0 0 0.2 0.2 {}
T {gain stage: six units at about 46 uA, gain is Rfb against the six emitter branches in parallel} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Qin1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 370 0 1 {name=l5 lab=sum}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=base}
C {lab_pin.sym} 20 430 0 1 {name=l7 lab=ein1}
C {lab_pin.sym} 20 400 0 1 {name=l8 lab=gnd}
T {density of Qref_in} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 400 0 0 {name=Qin2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 440 370 0 1 {name=l9 lab=sum}
C {lab_pin.sym} 400 400 0 0 {name=l10 lab=base}
C {lab_pin.sym} 440 430 0 1 {name=l11 lab=ein2}
C {lab_pin.sym} 440 400 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 400 0 0 {name=Qin3 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 860 370 0 1 {name=l13 lab=sum}
C {lab_pin.sym} 820 400 0 0 {name=l14 lab=base}
C {lab_pin.sym} 860 430 0 1 {name=l15 lab=ein3}
C {lab_pin.sym} 860 400 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 400 0 0 {name=Qin4 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1280 370 0 1 {name=l17 lab=sum}
C {lab_pin.sym} 1240 400 0 0 {name=l18 lab=base}
C {lab_pin.sym} 1280 430 0 1 {name=l19 lab=ein4}
C {lab_pin.sym} 1280 400 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 560 0 0 {name=Qin5 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 530 0 1 {name=l21 lab=sum}
C {lab_pin.sym} -20 560 0 0 {name=l22 lab=base}
C {lab_pin.sym} 20 590 0 1 {name=l23 lab=ein5}
C {lab_pin.sym} 20 560 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 560 0 0 {name=Qin6 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 440 530 0 1 {name=l25 lab=sum}
C {lab_pin.sym} 400 560 0 0 {name=l26 lab=base}
C {lab_pin.sym} 440 590 0 1 {name=l27 lab=ein6}
C {lab_pin.sym} 440 560 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=Rin1 model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=11.29e-6}
C {lab_pin.sym} 0 690 0 1 {name=l29 lab=ein1}
C {lab_pin.sym} 0 750 0 1 {name=l30 lab=gnd}
T {2.97 kohm, the gain trim point} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 720 0 0 {name=Rin2 model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=11.29e-6}
C {lab_pin.sym} 420 690 0 1 {name=l31 lab=ein2}
C {lab_pin.sym} 420 750 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/rppd.sym} 840 720 0 0 {name=Rin3 model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=11.29e-6}
C {lab_pin.sym} 840 690 0 1 {name=l33 lab=ein3}
C {lab_pin.sym} 840 750 0 1 {name=l34 lab=gnd}
C {sg13g2_pr/rppd.sym} 1260 720 0 0 {name=Rin4 model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=11.29e-6}
C {lab_pin.sym} 1260 690 0 1 {name=l35 lab=ein4}
C {lab_pin.sym} 1260 750 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=Rin5 model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=11.29e-6}
C {lab_pin.sym} 0 850 0 1 {name=l37 lab=ein5}
C {lab_pin.sym} 0 910 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/rppd.sym} 420 880 0 0 {name=Rin6 model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=11.29e-6}
C {lab_pin.sym} 420 850 0 1 {name=l39 lab=ein6}
C {lab_pin.sym} 420 910 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=Cpeak1 model=cap_cmim spiceprefix=X m=1 w=5.6e-6 l=5.6e-6}
C {lab_pin.sym} 0 1010 0 1 {name=l41 lab=ein1}
C {lab_pin.sym} 0 1070 0 1 {name=l42 lab=gnd}
T {48 fF, its zero near 1.1 GHz cancels the pole of the sum node} 60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1040 0 0 {name=Cpeak2 model=cap_cmim spiceprefix=X m=1 w=5.6e-6 l=5.6e-6}
C {lab_pin.sym} 420 1010 0 1 {name=l43 lab=ein2}
C {lab_pin.sym} 420 1070 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 840 1040 0 0 {name=Cpeak3 model=cap_cmim spiceprefix=X m=1 w=5.6e-6 l=5.6e-6}
C {lab_pin.sym} 840 1010 0 1 {name=l45 lab=ein3}
C {lab_pin.sym} 840 1070 0 1 {name=l46 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1260 1040 0 0 {name=Cpeak4 model=cap_cmim spiceprefix=X m=1 w=5.6e-6 l=5.6e-6}
C {lab_pin.sym} 1260 1010 0 1 {name=l47 lab=ein4}
C {lab_pin.sym} 1260 1070 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cpeak5 model=cap_cmim spiceprefix=X m=1 w=5.6e-6 l=5.6e-6}
C {lab_pin.sym} 0 1170 0 1 {name=l49 lab=ein5}
C {lab_pin.sym} 0 1230 0 1 {name=l50 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=Cpeak6 model=cap_cmim spiceprefix=X m=1 w=5.6e-6 l=5.6e-6}
C {lab_pin.sym} 420 1170 0 1 {name=l51 lab=ein6}
C {lab_pin.sym} 420 1230 0 1 {name=l52 lab=gnd}
T {gain stage reference} 0 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1440 0 0 {name=Qref_in model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 1410 0 1 {name=l53 lab=ref_in}
C {lab_pin.sym} -20 1440 0 0 {name=l54 lab=ref_in_base}
C {lab_pin.sym} 20 1470 0 1 {name=l55 lab=eref_in}
C {lab_pin.sym} 20 1440 0 1 {name=l56 lab=gnd}
T {one unit at about 46 uA, 1:6} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1440 0 0 {name=Rref_in_emit model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=11.29e-6}
C {lab_pin.sym} 420 1410 0 1 {name=l57 lab=eref_in}
C {lab_pin.sym} 420 1470 0 1 {name=l58 lab=gnd}
T {as each Rin} 480 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1440 0 0 {name=Rref_in_base model=rppd spiceprefix=X b=0 m=1 body=gnd w=0.5e-6 l=708.66e-6}
C {lab_pin.sym} 840 1410 0 1 {name=l59 lab=ref_in}
C {lab_pin.sym} 840 1470 0 1 {name=l60 lab=ref_in_base}
T {360 kohm, six times Rbias, matches the base current drop} 900 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1440 0 0 {name=Mref_in model=sg13_hv_pmos spiceprefix=X m=1 w=10u l=0.5u ng=1}
C {lab_pin.sym} 1280 1470 0 1 {name=l61 lab=ref_in}
C {lab_pin.sym} 1240 1440 0 0 {name=l62 lab=gfilt}
C {lab_pin.sym} 1280 1410 0 1 {name=l63 lab=vcc}
C {lab_pin.sym} 1280 1440 0 1 {name=l64 lab=vcc}
T {one finger, about 46 uA} 1320 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=Cref model=cap_cmim spiceprefix=X m=1 w=36.5e-6 l=36.5e-6}
C {lab_pin.sym} 0 1570 0 1 {name=l65 lab=ref_in}
C {lab_pin.sym} 0 1630 0 1 {name=l66 lab=gnd}
T {2 pF, without it the reference looks inductive through its base resistor (24 kohm at 100 MHz) and its noise reaches the base} 60 1590 0 0 0.2 0.2 {}
T {output stage: eight units sink a constant pull-up current, Rfb sets the output resistance near 50 ohm} 0 1760 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1840 0 0 {name=Qout1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 1810 0 1 {name=l67 lab=ifout}
C {lab_pin.sym} -20 1840 0 0 {name=l68 lab=sum}
C {lab_pin.sym} 20 1870 0 1 {name=l69 lab=eout1}
C {lab_pin.sym} 20 1840 0 1 {name=l70 lab=gnd}
T {0.69 mA each, a third of the high-injection knee} 60 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1840 0 0 {name=Qout2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 440 1810 0 1 {name=l71 lab=ifout}
C {lab_pin.sym} 400 1840 0 0 {name=l72 lab=sum}
C {lab_pin.sym} 440 1870 0 1 {name=l73 lab=eout2}
C {lab_pin.sym} 440 1840 0 1 {name=l74 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 1840 0 0 {name=Qout3 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 860 1810 0 1 {name=l75 lab=ifout}
C {lab_pin.sym} 820 1840 0 0 {name=l76 lab=sum}
C {lab_pin.sym} 860 1870 0 1 {name=l77 lab=eout3}
C {lab_pin.sym} 860 1840 0 1 {name=l78 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 1840 0 0 {name=Qout4 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1280 1810 0 1 {name=l79 lab=ifout}
C {lab_pin.sym} 1240 1840 0 0 {name=l80 lab=sum}
C {lab_pin.sym} 1280 1870 0 1 {name=l81 lab=eout4}
C {lab_pin.sym} 1280 1840 0 1 {name=l82 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 2000 0 0 {name=Qout5 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 1970 0 1 {name=l83 lab=ifout}
C {lab_pin.sym} -20 2000 0 0 {name=l84 lab=sum}
C {lab_pin.sym} 20 2030 0 1 {name=l85 lab=eout5}
C {lab_pin.sym} 20 2000 0 1 {name=l86 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 2000 0 0 {name=Qout6 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 440 1970 0 1 {name=l87 lab=ifout}
C {lab_pin.sym} 400 2000 0 0 {name=l88 lab=sum}
C {lab_pin.sym} 440 2030 0 1 {name=l89 lab=eout6}
C {lab_pin.sym} 440 2000 0 1 {name=l90 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 2000 0 0 {name=Qout7 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 860 1970 0 1 {name=l91 lab=ifout}
C {lab_pin.sym} 820 2000 0 0 {name=l92 lab=sum}
C {lab_pin.sym} 860 2030 0 1 {name=l93 lab=eout7}
C {lab_pin.sym} 860 2000 0 1 {name=l94 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 2000 0 0 {name=Qout8 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1280 1970 0 1 {name=l95 lab=ifout}
C {lab_pin.sym} 1240 2000 0 0 {name=l96 lab=sum}
C {lab_pin.sym} 1280 2030 0 1 {name=l97 lab=eout8}
C {lab_pin.sym} 1280 2000 0 1 {name=l98 lab=gnd}
C {sg13g2_pr/rsil.sym} 0 2160 0 0 {name=Rout1 model=rsil spiceprefix=X b=0 m=1 body=gnd w=4e-6 l=12.46e-6}
C {lab_pin.sym} 0 2130 0 1 {name=l99 lab=eout1}
C {lab_pin.sym} 0 2190 0 1 {name=l100 lab=gnd}
T {24 ohm, linearises and ballasts each unit} 60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 420 2160 0 0 {name=Rout2 model=rsil spiceprefix=X b=0 m=1 body=gnd w=4e-6 l=12.46e-6}
C {lab_pin.sym} 420 2130 0 1 {name=l101 lab=eout2}
C {lab_pin.sym} 420 2190 0 1 {name=l102 lab=gnd}
C {sg13g2_pr/rsil.sym} 840 2160 0 0 {name=Rout3 model=rsil spiceprefix=X b=0 m=1 body=gnd w=4e-6 l=12.46e-6}
C {lab_pin.sym} 840 2130 0 1 {name=l103 lab=eout3}
C {lab_pin.sym} 840 2190 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/rsil.sym} 1260 2160 0 0 {name=Rout4 model=rsil spiceprefix=X b=0 m=1 body=gnd w=4e-6 l=12.46e-6}
C {lab_pin.sym} 1260 2130 0 1 {name=l105 lab=eout4}
C {lab_pin.sym} 1260 2190 0 1 {name=l106 lab=gnd}
C {sg13g2_pr/rsil.sym} 0 2320 0 0 {name=Rout5 model=rsil spiceprefix=X b=0 m=1 body=gnd w=4e-6 l=12.46e-6}
C {lab_pin.sym} 0 2290 0 1 {name=l107 lab=eout5}
C {lab_pin.sym} 0 2350 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/rsil.sym} 420 2320 0 0 {name=Rout6 model=rsil spiceprefix=X b=0 m=1 body=gnd w=4e-6 l=12.46e-6}
C {lab_pin.sym} 420 2290 0 1 {name=l109 lab=eout6}
C {lab_pin.sym} 420 2350 0 1 {name=l110 lab=gnd}
C {sg13g2_pr/rsil.sym} 840 2320 0 0 {name=Rout7 model=rsil spiceprefix=X b=0 m=1 body=gnd w=4e-6 l=12.46e-6}
C {lab_pin.sym} 840 2290 0 1 {name=l111 lab=eout7}
C {lab_pin.sym} 840 2350 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/rsil.sym} 1260 2320 0 0 {name=Rout8 model=rsil spiceprefix=X b=0 m=1 body=gnd w=4e-6 l=12.46e-6}
C {lab_pin.sym} 1260 2290 0 1 {name=l113 lab=eout8}
C {lab_pin.sym} 1260 2350 0 1 {name=l114 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 2480 0 0 {name=Rfb model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=23.08e-6}
C {lab_pin.sym} 0 2450 0 1 {name=l115 lab=ifout}
C {lab_pin.sym} 0 2510 0 1 {name=l116 lab=sum}
T {6 kohm shunt feedback, output 46 to 54 ohm} 60 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2480 0 0 {name=Rlift model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=12e-6}
C {lab_pin.sym} 420 2450 0 1 {name=l117 lab=sum}
C {lab_pin.sym} 420 2510 0 1 {name=l118 lab=ref_out}
T {3.15 kohm, lifts Qref_out to the Vbe of the output units} 480 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 2480 0 0 {name=Qref_out model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 860 2450 0 1 {name=l119 lab=ref_out}
C {lab_pin.sym} 820 2480 0 0 {name=l120 lab=ref_out}
C {lab_pin.sym} 860 2510 0 1 {name=l121 lab=gnd}
C {lab_pin.sym} 860 2480 0 1 {name=l122 lab=gnd}
T {diode near 35 uA, defines the sum node} 900 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2640 0 0 {name=Mout model=sg13_hv_pmos spiceprefix=X m=1 w=1170u l=0.5u ng=117}
C {lab_pin.sym} 20 2670 0 1 {name=l123 lab=ifout}
C {lab_pin.sym} -20 2640 0 0 {name=l124 lab=gbias}
C {lab_pin.sym} 20 2610 0 1 {name=l125 lab=vcc}
C {lab_pin.sym} 20 2640 0 1 {name=l126 lab=vcc}
T {117 fingers, 5.5 mA, the largest load current of the class-A output} 60 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2640 0 0 {name=Cgate model=cap_cmim spiceprefix=X m=1 w=81.6e-6 l=81.6e-6}
C {lab_pin.sym} 420 2610 0 1 {name=l127 lab=gbias}
C {lab_pin.sym} 420 2670 0 1 {name=l128 lab=vcc}
T {10 pF holds the Mout gate against its drain coupling} 480 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2640 0 0 {name=Mfeed model=sg13_hv_pmos spiceprefix=X m=1 w=70u l=0.5u ng=7}
C {lab_pin.sym} 860 2670 0 1 {name=l129 lab=sum}
C {lab_pin.sym} 820 2640 0 0 {name=l130 lab=gfilt}
C {lab_pin.sym} 860 2610 0 1 {name=l131 lab=vcc}
C {lab_pin.sym} 860 2640 0 1 {name=l132 lab=vcc}
T {seven fingers, 0.32 mA for the gain stage and Qref_out} 900 2630 0 0 0.2 0.2 {}
T {bias from pbias} 0 2800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2880 0 0 {name=Msample model=sg13_hv_pmos spiceprefix=X m=1 w=20u l=1u ng=4}
C {lab_pin.sym} 20 2910 0 1 {name=l133 lab=sense}
C {lab_pin.sym} -20 2880 0 0 {name=l134 lab=pbias}
C {lab_pin.sym} 20 2850 0 1 {name=l135 lab=vcc}
C {lab_pin.sym} 20 2880 0 1 {name=l136 lab=vcc}
T {one pbias unit, 20 uA} 60 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2880 0 0 {name=Msense model=sg13_hv_nmos spiceprefix=X m=1 w=4u l=1u ng=2}
C {lab_pin.sym} 440 2850 0 1 {name=l137 lab=sense}
C {lab_pin.sym} 400 2880 0 0 {name=l138 lab=sense}
C {lab_pin.sym} 440 2910 0 1 {name=l139 lab=gnd}
C {lab_pin.sym} 440 2880 0 1 {name=l140 lab=gnd}
T {diode at the density of Mgain} 480 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2880 0 0 {name=Mgain model=sg13_hv_nmos spiceprefix=X m=1 w=10u l=1u ng=5}
C {lab_pin.sym} 860 2850 0 1 {name=l141 lab=gbias}
C {lab_pin.sym} 820 2880 0 0 {name=l142 lab=sense}
C {lab_pin.sym} 860 2910 0 1 {name=l143 lab=gnd}
C {lab_pin.sym} 860 2880 0 1 {name=l144 lab=gnd}
T {times 2.5, about 47 uA} 900 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2880 0 0 {name=Mdiode model=sg13_hv_pmos spiceprefix=X m=1 w=10u l=0.5u ng=1}
C {lab_pin.sym} 1280 2910 0 1 {name=l145 lab=gbias}
C {lab_pin.sym} 1240 2880 0 0 {name=l146 lab=gbias}
C {lab_pin.sym} 1280 2850 0 1 {name=l147 lab=vcc}
C {lab_pin.sym} 1280 2880 0 1 {name=l148 lab=vcc}
T {local diode, the 10 um finger of every copy} 1320 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3040 0 0 {name=Rfilt model=rppd spiceprefix=X b=0 m=1 body=gnd w=0.5e-6 l=196.65e-6}
C {lab_pin.sym} 0 3010 0 1 {name=l149 lab=gbias}
C {lab_pin.sym} 0 3070 0 1 {name=l150 lab=gfilt}
T {100 kohm, with Cfilt a 0.4 MHz low-pass on the gates of the copies} 60 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3040 0 0 {name=Cfilt model=cap_cmim spiceprefix=X m=1 w=51.6e-6 l=51.6e-6}
C {lab_pin.sym} 420 3010 0 1 {name=l151 lab=gfilt}
C {lab_pin.sym} 420 3070 0 1 {name=l152 lab=vcc}
T {4 pF, keeps the noise of the mirror chain off the sum node} 480 3030 0 0 0.2 0.2 {}
