v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -480 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -440 0 0 {name=p2 lab=col}
C {iopin.sym} -300 -400 0 0 {name=p3 lab=rtop}
C {iopin.sym} -300 -360 0 0 {name=p4 lab=match}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=out}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=mid}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=pbias}
C {iopin.sym} -300 -200 0 0 {name=p8 lab=vcc}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=gnd}
T {input coupling} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=Cin model=cap_cmim spiceprefix=X m=1 w=20e-6 l=20e-6}
C {lab_pin.sym} 0 130 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 190 0 1 {name=l2 lab=base}
T {600 fF, so that most of the load swing reaches the base} 60 150 0 0 0.2 0.2 {}
T {cascode stage: five common-emitter units at 0.66 mA each under five common-base units, which take the Miller load off the shared load} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Qout1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 370 0 1 {name=l3 lab=mid}
C {lab_pin.sym} -20 400 0 0 {name=l4 lab=base}
C {lab_pin.sym} 20 430 0 1 {name=l5 lab=emit}
C {lab_pin.sym} 20 400 0 1 {name=l6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 400 0 0 {name=Qout2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 440 370 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 400 400 0 0 {name=l8 lab=base}
C {lab_pin.sym} 440 430 0 1 {name=l9 lab=emit}
C {lab_pin.sym} 440 400 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 400 0 0 {name=Qout3 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 860 370 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 820 400 0 0 {name=l12 lab=base}
C {lab_pin.sym} 860 430 0 1 {name=l13 lab=emit}
C {lab_pin.sym} 860 400 0 1 {name=l14 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 400 0 0 {name=Qout4 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1280 370 0 1 {name=l15 lab=mid}
C {lab_pin.sym} 1240 400 0 0 {name=l16 lab=base}
C {lab_pin.sym} 1280 430 0 1 {name=l17 lab=emit}
C {lab_pin.sym} 1280 400 0 1 {name=l18 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 560 0 0 {name=Qout5 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=mid}
C {lab_pin.sym} -20 560 0 0 {name=l20 lab=base}
C {lab_pin.sym} 20 590 0 1 {name=l21 lab=emit}
C {lab_pin.sym} 20 560 0 1 {name=l22 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 560 0 0 {name=Qcas1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 440 530 0 1 {name=l23 lab=col}
C {lab_pin.sym} 400 560 0 0 {name=l24 lab=vcc}
C {lab_pin.sym} 440 590 0 1 {name=l25 lab=mid}
C {lab_pin.sym} 440 560 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 560 0 0 {name=Qcas2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 860 530 0 1 {name=l27 lab=col}
C {lab_pin.sym} 820 560 0 0 {name=l28 lab=vcc}
C {lab_pin.sym} 860 590 0 1 {name=l29 lab=mid}
C {lab_pin.sym} 860 560 0 1 {name=l30 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 560 0 0 {name=Qcas3 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1280 530 0 1 {name=l31 lab=col}
C {lab_pin.sym} 1240 560 0 0 {name=l32 lab=vcc}
C {lab_pin.sym} 1280 590 0 1 {name=l33 lab=mid}
C {lab_pin.sym} 1280 560 0 1 {name=l34 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 720 0 0 {name=Qcas4 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 690 0 1 {name=l35 lab=col}
C {lab_pin.sym} -20 720 0 0 {name=l36 lab=vcc}
C {lab_pin.sym} 20 750 0 1 {name=l37 lab=mid}
C {lab_pin.sym} 20 720 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 720 0 0 {name=Qcas5 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 440 690 0 1 {name=l39 lab=col}
C {lab_pin.sym} 400 720 0 0 {name=l40 lab=vcc}
C {lab_pin.sym} 440 750 0 1 {name=l41 lab=mid}
C {lab_pin.sym} 440 720 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 840 720 0 0 {name=Cbase model=cap_cmim spiceprefix=X m=1 w=20e-6 l=20e-6}
C {lab_pin.sym} 840 690 0 1 {name=l43 lab=vcc}
C {lab_pin.sym} 840 750 0 1 {name=l44 lab=gnd}
T {local decoupling of the common-base bases} 900 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1260 720 0 0 {name=Remit model=rsil spiceprefix=X b=0 m=1 body=gnd w=20e-6 l=7.3e-6}
C {lab_pin.sym} 1260 690 0 1 {name=l45 lab=emit}
C {lab_pin.sym} 1260 750 0 1 {name=l46 lab=gnd}
T {3 ohm light degeneration, wide for the current density} 1320 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 880 0 0 {name=Rcol model=rsil spiceprefix=X b=0 m=1 body=gnd w=4e-6 l=7.97e-6}
C {lab_pin.sym} 0 850 0 1 {name=l47 lab=col}
C {lab_pin.sym} 0 910 0 1 {name=l48 lab=rtop}
T {15 ohm in series with the peaking coil: its loss sets the collector's parallel resistance at 77 to 81 GHz, and its body capacitance resonates with the coil, so the match is tuned with it in place} 60 870 0 0 0.2 0.2 {}
T {reference} 0 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1120 0 0 {name=Qref1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 1090 0 1 {name=l49 lab=rbias}
C {lab_pin.sym} -20 1120 0 0 {name=l50 lab=rbase}
C {lab_pin.sym} 20 1150 0 1 {name=l51 lab=remit}
C {lab_pin.sym} 20 1120 0 1 {name=l52 lab=gnd}
T {two units at the density of the output units, 2:5} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1120 0 0 {name=Qref2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 440 1090 0 1 {name=l53 lab=rbias}
C {lab_pin.sym} 400 1120 0 0 {name=l54 lab=rbase}
C {lab_pin.sym} 440 1150 0 1 {name=l55 lab=remit}
C {lab_pin.sym} 440 1120 0 1 {name=l56 lab=gnd}
T {second unit halves the mirror mismatch} 480 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 1120 0 0 {name=Rref_emit model=rsil spiceprefix=X b=0 m=1 body=gnd w=8e-6 l=7.32e-6}
C {lab_pin.sym} 840 1090 0 1 {name=l57 lab=remit}
C {lab_pin.sym} 840 1150 0 1 {name=l58 lab=gnd}
T {7.5 ohm, 5/2 of Remit, at the current density of Remit} 900 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1120 0 0 {name=Rref_base model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=9.46e-6}
C {lab_pin.sym} 1260 1090 0 1 {name=l59 lab=rbias}
C {lab_pin.sym} 1260 1150 0 1 {name=l60 lab=rbase}
T {2.5 kohm, 5/2 of Rfeed, matches the base current drops} 1320 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=Rfeed model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=3.62e-6}
C {lab_pin.sym} 0 1250 0 1 {name=l61 lab=rbias}
C {lab_pin.sym} 0 1310 0 1 {name=l62 lab=base}
T {1 kohm feed, keeps the bias drop near 10 mV} 60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1280 0 0 {name=Cref model=cap_cmim spiceprefix=X m=1 w=20e-6 l=20e-6}
C {lab_pin.sym} 420 1250 0 1 {name=l63 lab=rbias}
C {lab_pin.sym} 420 1310 0 1 {name=l64 lab=gnd}
T {600 fF decoupling of the reference node} 480 1270 0 0 0.2 0.2 {}
T {reference current from pbias} 0 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1520 0 0 {name=Msample model=sg13_hv_pmos spiceprefix=X m=1 w=40u l=1u ng=8}
C {lab_pin.sym} 20 1550 0 1 {name=l65 lab=sense}
C {lab_pin.sym} -20 1520 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 20 1490 0 1 {name=l67 lab=vcc}
C {lab_pin.sym} 20 1520 0 1 {name=l68 lab=vcc}
T {two pbias units, 40 uA} 60 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1520 0 0 {name=Msense model=sg13_hv_nmos spiceprefix=X m=1 w=80u l=1u ng=2}
C {lab_pin.sym} 440 1490 0 1 {name=l69 lab=sense}
C {lab_pin.sym} 400 1520 0 0 {name=l70 lab=sense}
C {lab_pin.sym} 440 1550 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 440 1520 0 1 {name=l72 lab=gnd}
T {diode at the density of Mgain} 480 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1520 0 0 {name=Mgain model=sg13_hv_nmos spiceprefix=X m=1 w=240u l=1u ng=6}
C {lab_pin.sym} 860 1490 0 1 {name=l73 lab=gate}
C {lab_pin.sym} 820 1520 0 0 {name=l74 lab=sense}
C {lab_pin.sym} 860 1550 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 860 1520 0 1 {name=l76 lab=gnd}
T {times 3, 120 uA} 900 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1520 0 0 {name=Mdiode model=sg13_hv_pmos spiceprefix=X m=1 w=120u l=1u ng=3}
C {lab_pin.sym} 1280 1550 0 1 {name=l77 lab=gate}
C {lab_pin.sym} 1240 1520 0 0 {name=l78 lab=gate}
C {lab_pin.sym} 1280 1490 0 1 {name=l79 lab=vcc}
C {lab_pin.sym} 1280 1520 0 1 {name=l80 lab=vcc}
T {local diode so that pbias carries no large gate} 1320 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1680 0 0 {name=Mmirror model=sg13_hv_pmos spiceprefix=X m=1 w=1320u l=1u ng=33}
C {lab_pin.sym} 20 1710 0 1 {name=l81 lab=rbias}
C {lab_pin.sym} -20 1680 0 0 {name=l82 lab=gate}
C {lab_pin.sym} 20 1650 0 1 {name=l83 lab=vcc}
C {lab_pin.sym} 20 1680 0 1 {name=l84 lab=vcc}
T {times 11, 1.32 mA into the two reference units} 60 1670 0 0 0.2 0.2 {}
T {base hold while unbiased} 0 1840 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=Rpullup model=rppd spiceprefix=X b=0 m=1 body=gnd w=0.5e-6 l=194e-6}
C {lab_pin.sym} 0 1890 0 1 {name=l85 lab=off}
C {lab_pin.sym} 0 1950 0 1 {name=l86 lab=vcc}
T {100 kohm, off is high until the reference conducts} 60 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1920 0 0 {name=Mdetect model=sg13_hv_nmos spiceprefix=X m=1 w=40u l=0.5u ng=4}
C {lab_pin.sym} 440 1890 0 1 {name=l87 lab=off}
C {lab_pin.sym} 400 1920 0 0 {name=l88 lab=rbase}
C {lab_pin.sym} 440 1950 0 1 {name=l89 lab=gnd}
C {lab_pin.sym} 440 1920 0 1 {name=l90 lab=gnd}
T {wide, so that off falls near ground even at ss_cold} 480 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1920 0 0 {name=Mhold model=sg13_hv_nmos spiceprefix=X m=1 w=4u l=0.45u ng=1}
C {lab_pin.sym} 860 1890 0 1 {name=l91 lab=base}
C {lab_pin.sym} 820 1920 0 0 {name=l92 lab=off}
C {lab_pin.sym} 860 1950 0 1 {name=l93 lab=gnd}
C {lab_pin.sym} 860 1920 0 1 {name=l94 lab=gnd}
T {holds the base low in power-down and before the bias starts} 900 1910 0 0 0.2 0.2 {}
T {output coupling} 0 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2160 0 0 {name=Cout model=cap_cmim spiceprefix=X m=1 w=6.78e-6 l=6.78e-6}
C {lab_pin.sym} 0 2130 0 1 {name=l95 lab=match}
C {lab_pin.sym} 0 2190 0 1 {name=l96 lab=out}
T {70 fF DC block, also the series C of the output match: with the 290 pH xlmatch it tunes the collector's 15 ohm plus 240 pH to 50 ohm in both bands (S22 -8.2 to -14.1 dB in sp24 and sp77 at the four corners on the drawn buffer)} 60 2150 0 0 0.2 0.2 {}
T {output match} 0 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=Cshunt model=cap_cmim spiceprefix=X m=1 w=11.5e-6 l=11.5e-6}
C {lab_pin.sym} 0 2370 0 1 {name=l97 lab=col}
C {lab_pin.sym} 0 2430 0 1 {name=l98 lab=shunt}
T {200 fF, keeps the shunt off the collector's DC, 33 ohm at 24 GHz against 2 kohm} 60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2400 0 0 {name=Rshunt model=rppd spiceprefix=X b=0 m=1 body=gnd w=1e-6 l=7.45e-6}
C {lab_pin.sym} 420 2370 0 1 {name=l99 lab=shunt}
C {lab_pin.sym} 420 2430 0 1 {name=l100 lab=gnd}
T {2 kohm AC shunt at the collector, the small real part that holds S22 under -7 dB at ff_hot over 77 to 81 GHz and at ss_cold over 24 GHz; 650 ohm would cost 1.9 dB of S21 at 77 GHz, 2 kohm costs 0.4 to 1.2 dB there} 480 2390 0 0 0.2 0.2 {}
