v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {While a direct channel or no channel is selected, guard follows in 35 to 50 mV low (up to 70 mV at VDD) through the loop closed at inn,
and cannot pass VDD, since only Mup on VDD pulls it up.
While channel 6 or 7 is selected, the amplifier's output is cut off and guard is switched to in, which then follows an attenuator tap,
so it stays below VDDH/3 (1.2 V). A tap above VDD is followed with no gap, and the idle mux gates draw nothing from it.} -400 -760 0 0 0.25 0.25 {}
C {ipin.sym} -400 -620 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -590 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -560 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -530 0 0 {name=p4 lab=sel6}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=sel7}
C {ipin.sym} -400 -470 0 0 {name=p6 lab=en}
C {ipin.sym} -400 -440 0 0 {name=p7 lab=en_hb}
C {iopin.sym} -400 -410 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 -380 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -350 0 0 {name=p10 lab=VDDH}
C {iopin.sym} -400 -320 0 0 {name=p11 lab=VSS}

T {input pair on VDDH} 0 -640 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=Mtail l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {a tenth of the buffer's 4/4 unit, about 0.1 uA at tt} 40 -550 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDDH}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -500 0 0 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 -470 0 0 {name=l4 lab=tail}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Min_pos l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv, since bout can pass VDD; 16 um2 for offset} 40 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -300 0 0 {name=l7 lab=VDDH}
C {lab_pin.sym} 20 -270 0 0 {name=l8 lab=down}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=Min_neg l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches Min_pos} 440 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -300 0 0 {name=l11 lab=VDDH}
C {lab_pin.sym} 420 -270 0 0 {name=l12 lab=cross}

T {mirrors} 0 -160 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=Mdown_diode l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long, matched mirrors at 30 nA} 40 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 0 {name=l13 lab=down}
C {lab_pin.sym} -20 -50 0 0 {name=l14 lab=down}
C {lab_pin.sym} 20 -50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -50 0 0 {name=Mdown l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {twice Mdown_diode, so guard settles where Min_neg carries twice the current of Min_pos} 440 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -80 0 0 {name=l17 lab=sink}
C {lab_pin.sym} 380 -50 0 0 {name=l18 lab=down}
C {lab_pin.sym} 420 -50 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -20 0 0 {name=l20 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 -50 0 0 {name=Mcross_diode l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as Mdown_diode} 840 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -80 0 0 {name=l21 lab=cross}
C {lab_pin.sym} 780 -50 0 0 {name=l22 lab=cross}
C {lab_pin.sym} 820 -50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -20 0 0 {name=l24 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -50 0 0 {name=Mcross l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as Mdown_diode} 1240 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -80 0 0 {name=l25 lab=up}
C {lab_pin.sym} 1180 -50 0 0 {name=l26 lab=cross}
C {lab_pin.sym} 1220 -50 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 -20 0 0 {name=l28 lab=VSS}

T {output on VDD} 800 -640 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=Mup_diode l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as Mup} 840 -550 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -530 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 780 -500 0 0 {name=l30 lab=up}
C {lab_pin.sym} 820 -500 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 820 -470 0 0 {name=l32 lab=up}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=Mup l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lv on VDD, the only pull-up of the amplifier} 1240 -550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -530 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 -500 0 0 {name=l34 lab=up}
C {lab_pin.sym} 1220 -500 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 -470 0 0 {name=l36 lab=source}

C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=Chold model=cap_cmim w=18.0e-6 l=18.0e-6 m=1 spiceprefix=X}
T {0.5 pF, takes the charge of an opening mux gate and sets the dominant pole} 1640 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -330 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1600 -270 0 0 {name=l38 lab=VSS}

T {power-down} 1600 -160 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -50 0 0 {name=Moff_up l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, holds Mup off in sleep} 1640 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -80 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1580 -50 0 0 {name=l40 lab=en}
C {lab_pin.sym} 1620 -50 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1620 -20 0 0 {name=l42 lab=up}

C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -50 0 0 {name=Moff_out l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {guard at VSS in sleep, as bout} 2040 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -80 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1980 -50 0 0 {name=l44 lab=en_hb}
C {lab_pin.sym} 2020 -50 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2020 -20 0 0 {name=l46 lab=VSS}

T {attenuated channel selected} 0 160 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Minv_p6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, drives two gates} 40 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l48 lab=sel6}
C {lab_pin.sym} 20 300 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l50 lab=selb6}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Minv_n6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum L leaks least in sleep} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=selb6}
C {lab_pin.sym} -20 500 0 0 {name=l52 lab=sel6}
C {lab_pin.sym} 20 500 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 20 530 0 0 {name=l54 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Minv_p7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as Minv_p6} 440 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l56 lab=sel7}
C {lab_pin.sym} 420 300 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 420 330 0 0 {name=l58 lab=selb7}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=Minv_n7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as Minv_n6} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 470 0 0 {name=l59 lab=selb7}
C {lab_pin.sym} 380 500 0 0 {name=l60 lab=sel7}
C {lab_pin.sym} 420 500 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 420 530 0 0 {name=l62 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Mcut_up6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, in series with the current source Mup} 840 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l63 lab=source}
C {lab_pin.sym} 780 300 0 0 {name=l64 lab=sel6}
C {lab_pin.sym} 820 300 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 820 330 0 0 {name=l66 lab=source_cut}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=Mcut_up7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as Mcut_up6} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 470 0 0 {name=l67 lab=source_cut}
C {lab_pin.sym} 780 500 0 0 {name=l68 lab=sel7}
C {lab_pin.sym} 820 500 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 820 530 0 0 {name=l70 lab=out}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mcut_down6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, in series with the current sink Mdown} 1240 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l71 lab=out}
C {lab_pin.sym} 1180 300 0 0 {name=l72 lab=selb6}
C {lab_pin.sym} 1220 300 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1220 330 0 0 {name=l74 lab=sink_cut}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mcut_down7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as Mcut_down6} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 470 0 0 {name=l75 lab=sink_cut}
C {lab_pin.sym} 1180 500 0 0 {name=l76 lab=selb7}
C {lab_pin.sym} 1220 500 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1220 530 0 0 {name=l78 lab=sink}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=Mfollow_p6 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lv, since in stays below VDDH/3 while it is on; carries only the idle leak and the slew current of Chold} 1640 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l79 lab=in}
C {lab_pin.sym} 1580 300 0 0 {name=l80 lab=selb6}
C {lab_pin.sym} 1620 300 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1620 330 0 0 {name=l82 lab=out}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=Mfollow_n6 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the tap levels below the PMOS threshold} 1640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 470 0 0 {name=l83 lab=out}
C {lab_pin.sym} 1580 500 0 0 {name=l84 lab=sel6}
C {lab_pin.sym} 1620 500 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1620 530 0 0 {name=l86 lab=in}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=Mfollow_p7 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as Mfollow_p6} 2040 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l87 lab=in}
C {lab_pin.sym} 1980 300 0 0 {name=l88 lab=selb7}
C {lab_pin.sym} 2020 300 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2020 330 0 0 {name=l90 lab=out}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=Mfollow_n7 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as Mfollow_n6} 2040 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 470 0 0 {name=l91 lab=out}
C {lab_pin.sym} 1980 500 0 0 {name=l92 lab=sel7}
C {lab_pin.sym} 2020 500 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2020 530 0 0 {name=l94 lab=in}
