v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Values from tools/mixer_input_design.py --r-low 231 --c-low 57.8e-15 --r-high 76.3 --c-high 28.8e-15: the switches' sampled input from the transient of the tandem switch (231 ohm with 55.8 fF at 24.1 GHz, 76.3 ohm with 26.8 fF at 79 GHz) plus 2 fF of wiring, and the trap centred on 38.5 to 40.5 GHz.} -200 -360 0 0 0.3 0.3 {}
T {Lt (out to trap, 208.44 pH) and Lout (out to gnd, 184.59 pH) are coil instances placed beside this cell at the SPICE level. Lout holds out at 0 V for the switches.} -200 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ct model=cap_cmim spiceprefix=X w=7.15e-6 l=7.15e-6 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p1 lab=trap}
C {lab_pin.sym} 0 30 0 1 {name=p2 lab=gnd}
T {Ct 78 fF resonates with Lt at 39.5 GHz and shorts the switches' side there, where the 2 f_LO current is made. Below the trap the branch is a shunt C, above it a shunt L, and with Lout it sets the switches' susceptance in both bands} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cs model=cap_cmim spiceprefix=X w=6.75e-6 l=6.75e-6 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=p3 lab=out}
C {lab_pin.sym} 300 30 0 1 {name=p4 lab=in}
T {Cs 69 fF is the whole series arm, -95 ohm at 24.1 GHz and -29 ohm at 79 GHz, since both bands ask for a capacitive arm and no series coil fits both. It also blocks DC between the LNA and the switches} 330 -10 0 0 0.2 0.2 {}
C {iopin.sym} -200 -250 0 0 {name=p5 lab=in}
C {iopin.sym} -200 -220 0 0 {name=p6 lab=out}
C {iopin.sym} -200 -190 0 0 {name=p7 lab=gnd}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=trap}
