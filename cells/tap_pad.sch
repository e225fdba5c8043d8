v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=aout}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=en_h}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=en_hb}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
T {en_hb is not connected, because aout is left to the tester in sleep.} -420 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mswitch l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {below 1 kOhm at 1.32 V with VDDH 3.0 V, ss} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en_h}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=series}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rseries w=1e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 1 kOhm, isolates the tester load from the buffer} 440 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=series}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=aout}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=Mclamp_n l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate grounded, L above minimum for leakage} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=aout}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mclamp_p l=0.6u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate at VDDH, same size as Mclamp_n} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=VDDH}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=VDDH}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=aout}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=VDDH}
