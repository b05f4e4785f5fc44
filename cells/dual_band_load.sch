v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Values from tools/load_design.py --c-parasitic 125e-15 --c2-added 5e-15 --g-parasitic 0.87e-3 --c-lossy 43e-15 --r-lossy 19 --q-loaded 4.5 --c1-ratio 4 (load node of the whole IP, loaded Q 4.5, peaks at 24.125 and 79.5 GHz).} -200 -360 0 0 0.3 0.3 {}
T {L1 (mid to vcc, 64.6 pH) and L2 (load to mid, 41.1 pH) are coil instances placed beside this cell.} -200 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim spiceprefix=X w=18.57e-6 l=18.57e-6 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p1 lab=mid}
C {lab_pin.sym} 0 30 0 1 {name=p2 lab=gnd}
T {C1 520 fF, four times the total C2, which gives both peaks 57 ohm} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim spiceprefix=X w=1.77e-6 l=1.77e-6 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=p3 lab=load}
C {lab_pin.sym} 300 30 0 1 {name=p4 lab=gnd}
T {C2 5 fF, tops up 125 fF of cascode, buffer and wire capacitance} 330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R_mid model=rppd spiceprefix=X w=10e-6 l=2.47e-6 b=0 m=1 body=gnd}
C {lab_pin.sym} 0 170 0 1 {name=p5 lab=mid}
C {lab_pin.sym} 0 230 0 1 {name=p6 lab=vcc}
T {R_mid 70 ohm across L1, with R_load sets loaded Q 4.5 on both poles} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R_load model=rppd spiceprefix=X w=2e-6 l=3.98e-6 b=0 m=1 body=gnd}
C {lab_pin.sym} 300 170 0 1 {name=p7 lab=load}
C {lab_pin.sym} 300 230 0 1 {name=p8 lab=mid}
T {R_load 547 ohm across L2, the devices on the load node already take most of the upper pole down to Q 4.5} 330 190 0 0 0.2 0.2 {}
C {iopin.sym} -200 -250 0 0 {name=p9 lab=load}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=mid}
C {iopin.sym} -200 -190 0 0 {name=p11 lab=vcc}
C {iopin.sym} -200 -160 0 0 {name=p12 lab=gnd}
