v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch resistances follow the 2:1 ratio of the arms, 1.3 kOhm against 2.9 MOhm above and 0.5 kOhm against 1.5 MOhm below at tt} -400 -420 0 0 0.25 0.25 {}
C {ipin.sym} -600 -340 0 0 {name=p1 lab=in}
C {opin.sym} -600 -310 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=en}
C {iopin.sym} -600 -250 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -600 -190 0 0 {name=p6 lab=VSS}

C {cells/tap_ls.sym} -300 100 0 0 {name=ls1 spiceprefix=X}
T {own shifter, parks the tap whenever VDD is absent} -380 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 80 0 0 {name=l1 lab=en}
C {lab_pin.sym} -220 80 0 0 {name=l2 lab=enable_h}
C {lab_pin.sym} -220 120 0 0 {name=l3 lab=enable_hb}
C {lab_pin.sym} -380 120 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -300 30 0 0 {name=l5 lab=VDDH}
C {lab_pin.sym} -300 170 0 0 {name=l6 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=Mpass_n l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {carries inputs near 0 V, 1.1 kOhm there} 40 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=in}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=enable_h}
C {lab_pin.sym} 20 -270 0 0 {name=l9 lab=top}
C {lab_pin.sym} 20 -300 0 0 {name=l10 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=Mpass_p l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {carries inputs up to VDDH, 1.3 kOhm at 3.0 V} 240 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 0 {name=l11 lab=in}
C {lab_pin.sym} 180 -300 0 0 {name=l12 lab=enable_hb}
C {lab_pin.sym} 220 -270 0 0 {name=l13 lab=top}
C {lab_pin.sym} 220 -300 0 0 {name=l14 lab=VDDH}

C {cells/tap_atten_array.sym} 100 -50 0 0 {name=xarray}
T {upper 3 x 30, lower 3 x 15 strips of 90 um} 180 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -130 0 0 {name=l15 lab=top}
C {lab_pin.sym} 160 -50 0 0 {name=l16 lab=out}
C {lab_pin.sym} 100 30 0 0 {name=l17 lab=bottom}
C {lab_pin.sym} 40 -10 0 0 {name=l18 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 80 200 0 0 {name=Mground l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 kOhm, near half the pass gate as the lower arm is half the upper} 120 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 170 0 0 {name=l19 lab=bottom}
C {lab_pin.sym} 60 200 0 0 {name=l20 lab=enable_h}
C {lab_pin.sym} 100 230 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 100 200 0 0 {name=l22 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mpark l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum size, only holds the idle tap at VSS} 440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l23 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l24 lab=enable_hb}
C {lab_pin.sym} 420 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l26 lab=VSS}
