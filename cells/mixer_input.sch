v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Values from tools/mixer_input_design.py with its defaults, which take the switches' sampled input at the LO's DC bias as 96 ohm with 72 fF at 24.1 GHz and 66 ohm with 45 fF at 79 GHz, and centre the trap on 38.5 to 40.5 GHz.} -200 -360 0 0 0.3 0.3 {}
T {Lt (in to trap, 212.69 pH), Ls (mid to out, 35.30 pH) and Lout (out to gnd, 239.90 pH) are coil instances placed beside this cell at the SPICE level. Lout holds out at 0 V for the switches.} -200 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ct model=cap_cmim spiceprefix=X w=7.08e-6 l=7.08e-6 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p1 lab=trap}
C {lab_pin.sym} 0 30 0 1 {name=p2 lab=gnd}
T {Ct 76 fF resonates with Lt at 39.5 GHz and shorts in there. The branch is a shunt C at 24.1 GHz and a shunt L at 79 GHz, and both are part of the match} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cs model=cap_cmim spiceprefix=X w=13.6e-6 l=13.6e-6 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=p3 lab=mid}
C {lab_pin.sym} 300 30 0 1 {name=p4 lab=in}
T {Cs 280 fF with Ls gives the series arm -18 ohm at 24.1 GHz and +10 ohm at 79 GHz, as each band's match asks. It also blocks DC between the LNA and the switches} 330 -10 0 0 0.2 0.2 {}
C {iopin.sym} -200 -250 0 0 {name=p5 lab=in}
C {iopin.sym} -200 -220 0 0 {name=p6 lab=out}
C {iopin.sym} -200 -190 0 0 {name=p7 lab=gnd}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=trap}
C {iopin.sym} -200 -130 0 0 {name=p9 lab=mid}
