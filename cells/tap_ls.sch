v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the bias chain conducts only once VDD is gone, so the weak pulls draw pA in test mode} -400 -380 0 0 0.25 0.25 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=in}
C {opin.sym} -600 -270 0 0 {name=p2 lab=out}
C {opin.sym} -600 -240 0 0 {name=p3 lab=outb}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=Minv_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, drives only one hv gate} -360 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -380 -100 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -420 -100 0 0 {name=l3 lab=in}
C {lab_pin.sym} -380 -70 0 0 {name=l4 lab=inb}

C {sg13g2_pr/sg13_lv_nmos.sym} -400 40 0 0 {name=Minv_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum size, the kit's lv nmos leaks least at minimum L} -360 30 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 10 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -420 40 0 0 {name=l6 lab=in}
C {lab_pin.sym} -380 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 40 0 0 {name=l8 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Mlatch_a l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L so a pull-down on 1.08 V of gate wins} 40 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=VDDH}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=VDDH}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=outb}
C {lab_pin.sym} 20 -170 0 0 {name=l12 lab=out}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=Mlatch_b l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches Mlatch_a} 240 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=VDDH}
C {lab_pin.sym} 220 -200 0 0 {name=l14 lab=VDDH}
C {lab_pin.sym} 180 -200 0 0 {name=l15 lab=out}
C {lab_pin.sym} 220 -170 0 0 {name=l16 lab=outb}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mdown_b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {overpowers Mlatch_a at ss, 0 C, VDD 1.08 V, VDDH 3.6 V} 40 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=inb}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mdown_a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as Mdown_b, also beats the weak pull-up} 240 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l21 lab=outb}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=Mbias l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror input for Mweak_up, longest L of the kit PCell} 440 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l25 lab=out}
C {lab_pin.sym} 420 -200 0 0 {name=l26 lab=VDDH}
C {lab_pin.sym} 380 -200 0 0 {name=l27 lab=bias}
C {lab_pin.sym} 420 -170 0 0 {name=l28 lab=bias}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mchain_1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode, keeps the chain in weak inversion} 440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l29 lab=bias}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=bias}
C {lab_pin.sym} 420 30 0 0 {name=l31 lab=chain_1}
C {lab_pin.sym} 420 0 0 0 {name=l32 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=Mchain_2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as Mchain_1} 440 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 90 0 0 {name=l33 lab=chain_1}
C {lab_pin.sym} 380 120 0 0 {name=l34 lab=chain_1}
C {lab_pin.sym} 420 150 0 0 {name=l35 lab=chain_2}
C {lab_pin.sym} 420 120 0 0 {name=l36 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=Msense l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate on VDD keeps it off while VDD is up, own well with body on source} 440 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 230 0 0 {name=l37 lab=chain_2}
C {lab_pin.sym} 420 260 0 0 {name=l38 lab=chain_2}
C {lab_pin.sym} 380 260 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 420 290 0 0 {name=l40 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=Mweak_up l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, so Mdown_a wins while it is fully on, wide to charge Cpreset without VDD} 640 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 0 {name=l41 lab=VDDH}
C {lab_pin.sym} 620 -200 0 0 {name=l42 lab=VDDH}
C {lab_pin.sym} 580 -200 0 0 {name=l43 lab=bias}
C {lab_pin.sym} 620 -170 0 0 {name=l44 lab=outb}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Mweak_down l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long L, so Mlatch_a wins on a rising out} 640 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l45 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l46 lab=outb}
C {lab_pin.sym} 620 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=Cpreset model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
T {150 fF to VDDH, outb follows a VDDH ramp even with 400 fF more load than out} 840 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -230 0 0 {name=l49 lab=outb}
C {lab_pin.sym} 800 -170 0 0 {name=l50 lab=VDDH}

C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Chold model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
T {150 fF to VSS, holds out down on the same ramp} 840 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l51 lab=out}
C {lab_pin.sym} 800 30 0 0 {name=l52 lab=VSS}
