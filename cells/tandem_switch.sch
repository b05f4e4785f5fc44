v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=hold}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=lo_p}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=pbias}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=gnd}
T {series switches: pair A has its input switch on LO+, pair B on LO-, so that the odd LO harmonics cancel at in} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 160 0 0 {name=Ma_in model=sg13_lv_nmos spiceprefix=X m=1 w=20u l=0.13u ng=4 rfmode=1}
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=mid_a}
C {lab_pin.sym} -20 160 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 20 190 0 1 {name=l3 lab=in}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=gnd}
T {20u/0.13u in four 5 um fingers, the flat optimum of conversion at 79 GHz: a wider switch adds mid-node capacitance as fast as it sheds resistance. Drain on the mid node, whose diffusions are then the smaller inner ones} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 160 0 0 {name=Ma_hold model=sg13_lv_nmos spiceprefix=X m=1 w=20u l=0.13u ng=4 rfmode=1}
C {lab_pin.sym} 2020 130 0 1 {name=l5 lab=mid_a}
C {lab_pin.sym} 1980 160 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 2020 190 0 1 {name=l7 lab=hold}
C {lab_pin.sym} 2020 160 0 1 {name=l8 lab=gnd}
T {same as Ma_in} 2060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 320 0 0 {name=Mb_in model=sg13_lv_nmos spiceprefix=X m=1 w=20u l=0.13u ng=4 rfmode=1}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=mid_b}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=in}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=gnd}
T {same as Ma_in} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 320 0 0 {name=Mb_hold model=sg13_lv_nmos spiceprefix=X m=1 w=20u l=0.13u ng=4 rfmode=1}
C {lab_pin.sym} 2020 290 0 1 {name=l13 lab=mid_b}
C {lab_pin.sym} 1980 320 0 0 {name=l14 lab=gate_p}
C {lab_pin.sym} 2020 350 0 1 {name=l15 lab=hold}
C {lab_pin.sym} 2020 320 0 1 {name=l16 lab=gnd}
T {same as Ma_in} 2060 310 0 0 0.2 0.2 {}
T {hold} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 560 0 0 {name=Chold model=cap_cmim spiceprefix=X m=1 w=4.47e-6 l=4.47e-6}
C {lab_pin.sym} 0 530 0 1 {name=l17 lab=hold}
C {lab_pin.sym} 0 590 0 1 {name=l18 lab=gnd}
T {30 fF: the IF input already holds the sample (about 5 percent droop per hold at 6 GHz LO into 10 kohm), and each further 30 fF costs about 0.25 dB at a 1 GHz IF} 60 550 0 0 0.2 0.2 {}
T {LO coupling and termination} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Clo_p model=cap_cmim spiceprefix=X m=1 w=16.27e-6 l=16.27e-6}
C {lab_pin.sym} 0 770 0 1 {name=l19 lab=lo_p}
C {lab_pin.sym} 0 830 0 1 {name=l20 lab=gate_p}
T {0.4 pF: 20 ohm at 19.5 GHz but 66 ohm at 6 GHz in the 100 ohm LO loop, so the gates swing about 65 mV less in the 24 GHz mode, where the LNA swings the switches harder, and the thin oxide stays under 1.2 V at ff_hot with the largest input} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=Clo_n model=cap_cmim spiceprefix=X m=1 w=16.27e-6 l=16.27e-6}
C {lab_pin.sym} 2000 770 0 1 {name=l21 lab=lo_n}
C {lab_pin.sym} 2000 830 0 1 {name=l22 lab=gate_n}
T {same as Clo_p} 2060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=Rterm_p model=rppd spiceprefix=X b=0 m=1 body=gnd w=20e-6 l=3.58e-6}
C {lab_pin.sym} 0 930 0 1 {name=l23 lab=gate_p}
C {lab_pin.sym} 0 990 0 1 {name=l24 lab=bias}
T {50 ohm termination, 20 um wide for about 6 mA rms of LO current} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 960 0 0 {name=Rterm_n model=rppd spiceprefix=X b=0 m=1 body=gnd w=20e-6 l=3.58e-6}
C {lab_pin.sym} 2000 930 0 1 {name=l25 lab=gate_n}
C {lab_pin.sym} 2000 990 0 1 {name=l26 lab=bias}
T {same as Rterm_p} 2060 950 0 0 0.2 0.2 {}
T {gate bias} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cdec model=cap_cmim spiceprefix=X m=1 w=36.5e-6 l=36.5e-6}
C {lab_pin.sym} 0 1170 0 1 {name=l27 lab=bias}
C {lab_pin.sym} 0 1230 0 1 {name=l28 lab=gnd}
T {2 pF, 13 ohm at 6 GHz, holds the bias node against the common-mode LO of an unbalanced source} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 1200 0 0 {name=Mrep model=sg13_lv_nmos spiceprefix=X m=1 w=5u l=0.13u ng=1 rfmode=1}
C {lab_pin.sym} 2020 1170 0 1 {name=l29 lab=bias}
C {lab_pin.sym} 1980 1200 0 0 {name=l30 lab=bias}
C {lab_pin.sym} 2020 1230 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 2020 1200 0 1 {name=l32 lab=gnd}
T {one switch finger as a diode at 90 uA, so that the gates sit a fixed step above the switches' own threshold} 2060 1190 0 0 0.2 0.2 {}
T {replica current from pbias} 0 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=Msample model=sg13_hv_pmos spiceprefix=X m=1 w=20u l=1u ng=4}
C {lab_pin.sym} 20 1410 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} -20 1440 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 20 1470 0 1 {name=l35 lab=sense}
C {lab_pin.sym} 20 1440 0 1 {name=l36 lab=vcc}
T {one pbias unit, 20 uA} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1440 0 0 {name=Msense model=sg13_hv_nmos spiceprefix=X m=1 w=40u l=1u ng=2}
C {lab_pin.sym} 2020 1410 0 1 {name=l37 lab=sense}
C {lab_pin.sym} 1980 1440 0 0 {name=l38 lab=sense}
C {lab_pin.sym} 2020 1470 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 2020 1440 0 1 {name=l40 lab=gnd}
T {diode at the density of Mgain} 2060 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=Mgain model=sg13_hv_nmos spiceprefix=X m=1 w=80u l=1u ng=4}
C {lab_pin.sym} 20 1570 0 1 {name=l41 lab=pgate}
C {lab_pin.sym} -20 1600 0 0 {name=l42 lab=sense}
C {lab_pin.sym} 20 1630 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 20 1600 0 1 {name=l44 lab=gnd}
T {times 2, 40 uA} 60 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1600 0 0 {name=Mdiode model=sg13_hv_pmos spiceprefix=X m=1 w=40u l=1u ng=8}
C {lab_pin.sym} 2020 1570 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} 1980 1600 0 0 {name=l46 lab=pgate}
C {lab_pin.sym} 2020 1630 0 1 {name=l47 lab=pgate}
C {lab_pin.sym} 2020 1600 0 1 {name=l48 lab=vcc}
T {local diode so that pbias carries no large gate} 2060 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=Mcopy model=sg13_hv_pmos spiceprefix=X m=1 w=90u l=1u ng=18}
C {lab_pin.sym} 20 1730 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} -20 1760 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 20 1790 0 1 {name=l51 lab=bias}
C {lab_pin.sym} 20 1760 0 1 {name=l52 lab=vcc}
T {times 2.25, 90 uA into the replica, which keeps the thin oxide under 1.2 V at ff_hot, where the PTAT current raises the overdrive} 60 1750 0 0 0.2 0.2 {}
