v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Values from make load-design: the load probe (bench load_probe) on the extracted core and buffer at tt, ss_cold, ss_hot and ff_hot, then tools/load_design.py --centre gain --q-loaded 5 --c1-ratio 5 --c2-added 5e-15 (each band placed for the best worst-corner S21 at its edges, predicted 15.4 dB at 24 GHz and 10.2 dB over 77 to 81 GHz, both at ss_hot).} -200 -360 0 0 0.3 0.3 {}
T {L1 (mid to vcc, 49.87 pH) and L2 (load to mid, 35.24 pH) are coil instances placed beside this cell, in spice/dasl.spice.} -200 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim spiceprefix=X w=20.52e-6 l=20.52e-6 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p1 lab=mid}
C {lab_pin.sym} 0 30 0 1 {name=p2 lab=gnd}
T {C1 635 fF, five times the total C2 of the 77 GHz mode at tt; a larger ratio trades 24 GHz |Z| for 77 GHz |Z|, and the 24 GHz band has the margin} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim spiceprefix=X w=1.77e-6 l=1.77e-6 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=p3 lab=load}
C {lab_pin.sym} 300 30 0 1 {name=p4 lab=gnd}
T {C2 5 fF, tops up 122 fF (tt) to 141 fF (ss_hot) of cascode, buffer and wire capacitance probed on the load node of the extracted core and buffer} 330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R_mid model=rppd spiceprefix=X w=10e-6 l=2.236e-6 b=0 m=1 body=gnd}
C {lab_pin.sym} 0 170 0 1 {name=p5 lab=mid}
C {lab_pin.sym} 0 230 0 1 {name=p6 lab=vcc}
T {R_mid 65 ohm across L1, with R_load sets loaded Q 5 on both poles at tt} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R_load model=rppd spiceprefix=X w=2e-6 l=8.1e-6 b=0 m=1 body=gnd}
C {lab_pin.sym} 300 170 0 1 {name=p7 lab=load}
C {lab_pin.sym} 300 230 0 1 {name=p8 lab=mid}
T {R_load 1.08 kohm across L2; the buffer's input loss already takes most of the upper pole down to Q 5, and 5.5 is out of reach at ss_hot} 330 190 0 0 0.2 0.2 {}
C {iopin.sym} -200 -250 0 0 {name=p9 lab=load}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=mid}
C {iopin.sym} -200 -190 0 0 {name=p11 lab=vcc}
C {iopin.sym} -200 -160 0 0 {name=p12 lab=gnd}
