v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=en_h}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=en_hb}
C {opin.sym} -400 -440 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -425 0 0 {name=p6 lab=ibias_b}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=VSS}
T {beta multiplier core} -20 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Mp_diode l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L so the 1:1 mirror holds with unequal drain voltages} 40 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDDH}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=Mp_mirror l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {equal to Mp_diode} 440 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=VDDH}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 420 -270 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mn_ratio l=2u w=10u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {eight units, the ratio 8 of the multiplier} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=nres}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mn_unit l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W/L 5 keeps 1 uA in weak inversion} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rhigh.sym} 20 200 0 0 {name=Rdegen w=0.5e-6 l=23e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {about 75 kOhm, n Vt ln 8 / R is near 1 uA at tt} 60 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=nres}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=VSS}
T {output to the buffer} 780 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=Mout l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of Mn_unit, sinks the core current} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=Mout_b l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second leg for path B, so each buffer has its own reference and can be powered down alone} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l51 lab=ibias_b}
C {lab_pin.sym} 780 300 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 820 330 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l54 lab=VSS}
T {power-down clamps} 1180 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=Moff_p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small switch, only holds a gate node} 1240 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -330 0 0 {name=l23 lab=VDDH}
C {lab_pin.sym} 1180 -300 0 0 {name=l24 lab=en_h}
C {lab_pin.sym} 1220 -270 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 1220 -300 0 0 {name=l26 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Moff_n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small switch, only holds a gate node} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=en_hb}
C {lab_pin.sym} 1220 30 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l30 lab=VSS}
T {start-up} 1580 -620 0 0 0.3 0.3 {}
T {sense is cleared to VSS in sleep and stays low until the core conducts, so a VDDH ramp with en high also starts the core.} 1580 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=Mstart_enable l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switch, cuts the injection in sleep} 1640 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -330 0 0 {name=l31 lab=VDDH}
C {lab_pin.sym} 1580 -300 0 0 {name=l32 lab=en_hb}
C {lab_pin.sym} 1620 -270 0 0 {name=l33 lab=start_supply}
C {lab_pin.sym} 1620 -300 0 0 {name=l34 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=Mstart l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {narrow and long, at most about 7 uA into nbias} 1640 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -130 0 0 {name=l35 lab=start_supply}
C {lab_pin.sym} 1580 -100 0 0 {name=l36 lab=sense}
C {lab_pin.sym} 1620 -70 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 1620 -100 0 0 {name=l38 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=Mstart_sense l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice Mp_diode, against Mstart_pull at 1/20} 2040 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -330 0 0 {name=l39 lab=VDDH}
C {lab_pin.sym} 1980 -300 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 2020 -270 0 0 {name=l41 lab=sense}
C {lab_pin.sym} 2020 -300 0 0 {name=l42 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=Mstart_pull l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1/20 of Mn_unit, about 60 nA} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l43 lab=sense}
C {lab_pin.sym} 1980 0 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 2020 30 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Mstart_clear l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small switch, clears sense in sleep} 2440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l47 lab=sense}
C {lab_pin.sym} 2380 0 0 0 {name=l48 lab=en_hb}
C {lab_pin.sym} 2420 30 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l50 lab=VSS}
