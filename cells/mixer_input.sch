v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Values from tools/mixer_input_design.py with its defaults: the switches' sampled input from the tandem switch's transient (231 ohm with 55.8 fF at 24.1 GHz, 76.3 ohm with 26.8 fF at 79 GHz) plus 2 fF of wiring, in parallel with the damping branch, which makes 56.7 ohm with 37.2 fF and 69.8 ohm with 28.8 fF; the trap is centred on 38.5 to 40.5 GHz.} -200 -360 0 0 0.3 0.3 {}
T {Lt (out to trap, 197.77 pH), Lout (out to gnd, 207.08 pH) and Ldamp (damp to gnd, 100 pH) are coil instances placed beside this cell at the SPICE level. Lout holds out at 0 V for the switches.} -200 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ct model=cap_cmim spiceprefix=X w=7.34e-6 l=7.34e-6 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p1 lab=trap}
C {lab_pin.sym} 0 30 0 1 {name=p2 lab=gnd}
T {Ct 82 fF resonates with Lt at 39.5 GHz and shorts the switches' side there, where the 2 f_LO current is made. Below the trap the branch is a shunt C, above it a shunt L, and with Lout it sets the switches' susceptance in both bands} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cs model=cap_cmim spiceprefix=X w=12.11e-6 l=12.11e-6 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=p3 lab=out}
C {lab_pin.sym} 300 30 0 1 {name=p4 lab=in}
T {Cs 222 fF is the whole series arm, -30 ohm at 24.1 GHz and -9 ohm at 79 GHz, since both bands ask for a capacitive arm. It also blocks DC between the LNA and the switches} 330 -10 0 0 0.2 0.2 {}
T {24 GHz damping} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=Rdamp model=rppd spiceprefix=X b=0 m=1 body=gnd w=10e-6 l=2.42e-6}
C {lab_pin.sym} 0 210 0 1 {name=p5 lab=out}
C {lab_pin.sym} 0 270 0 1 {name=p6 lab=damp}
T {70 ohm across the switches at 24 GHz, where the LNA's largest output would swing their 231 ohm input past the thin oxide's 1.2 V; it halves that swing and costs about 6 dB of the 24 GHz band's spare conversion gain} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 240 0 0 {name=Cdamp model=cap_cmim spiceprefix=X w=5.15e-6 l=5.15e-6 m=1}
C {lab_pin.sym} 300 210 0 1 {name=p7 lab=damp}
C {lab_pin.sym} 300 270 0 1 {name=p8 lab=gnd}
T {41 fF with Ldamp, a tank at 79 GHz that takes Rdamp off the switches in the upper band (about 740 ohm left there) and is a near short at 24 GHz} 360 230 0 0 0.2 0.2 {}
C {iopin.sym} -200 -250 0 0 {name=p9 lab=in}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=out}
C {iopin.sym} -200 -190 0 0 {name=p11 lab=gnd}
C {iopin.sym} -200 -160 0 0 {name=p12 lab=trap}
C {iopin.sym} -200 -130 0 0 {name=p13 lab=damp}
