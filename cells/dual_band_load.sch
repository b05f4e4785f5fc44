v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Values from tools/load_design.py at its defaults (116 fF on the load node, loaded Q 4, peaks at 24.125 and 79.5 GHz).} -200 -360 0 0 0.3 0.3 {}
T {L1 (mid to vcc, 76.9 pH) and L2 (load to mid, 42.0 pH) are coil instances placed beside this cell.} -200 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim spiceprefix=X w=16.44e-6 l=16.44e-6 m=1 comment="408 fF, C1 at 3 times the total C2 puts most of the residue on the upper pole"}
C {lab_pin.sym} 0 -30 0 1 {name=p1 lab=mid}
C {lab_pin.sym} 0 30 0 1 {name=p2 lab=gnd}
T {C1 408 fF: three times the total C2 so the upper peak keeps 43 ohm} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim spiceprefix=X w=3.6e-6 l=3.6e-6 m=1 comment="20 fF, added to 116 fF of device and wire capacitance on the load node"}
C {lab_pin.sym} 300 -30 0 1 {name=p3 lab=load}
C {lab_pin.sym} 300 30 0 1 {name=p4 lab=gnd}
T {C2 20 fF: tops up 116 fF of cascode, buffer and wire capacitance} 330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R_mid model=rppd spiceprefix=X w=10e-6 l=2.09e-6 b=0 m=1 body=gnd comment="61 ohm across L1, loaded Q 4 of both resonances"}
C {lab_pin.sym} 0 170 0 1 {name=p5 lab=mid}
C {lab_pin.sym} 0 230 0 1 {name=p6 lab=vcc}
T {R_mid 61 ohm across L1: with R_load sets loaded Q 4 on both poles} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R_load model=rppd spiceprefix=X w=5e-6 l=2.12e-6 b=0 m=1 body=gnd comment="124 ohm across L2, loaded Q 4 of both resonances"}
C {lab_pin.sym} 300 170 0 1 {name=p7 lab=load}
C {lab_pin.sym} 300 230 0 1 {name=p8 lab=mid}
T {R_load 124 ohm across L2: wide rppd keeps its own capacitance small} 330 190 0 0 0.2 0.2 {}
C {iopin.sym} -200 -250 0 0 {name=p9 lab=load}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=mid}
C {iopin.sym} -200 -190 0 0 {name=p11 lab=vcc}
C {iopin.sym} -200 -160 0 0 {name=p12 lab=gnd}
