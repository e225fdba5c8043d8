v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -440 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=en_h}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=en_hb}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=VDDH}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=VSS}
T {current mirror from ibias} -20 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=Mbias_diode l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit of the tail and floor mirrors} 40 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDDH}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=Mtail l=4u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
T {two units, 2 uA tail; slews the output both ways through Cmiller and the floor} 440 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -530 0 0 {name=l5 lab=VDDH}
C {lab_pin.sym} 380 -500 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 -470 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 -500 0 0 {name=l8 lab=VDDH}
T {input pair, bulk on VDDH} 380 -380 0 0 0.3 0.3 {}
T {the body effect raises Vsg by about 0.6 V, which keeps the pair saturated with inp at 0.1 V.} 380 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=Min_neg l=2.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {20 um2 for 4.3 mV offset at 3 sigma} 440 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -280 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 -250 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -220 0 0 {name=l11 lab=mirror}
C {lab_pin.sym} 420 -250 0 0 {name=l12 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -250 0 0 {name=Min_pos l=2.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to Min_neg} 840 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -280 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 780 -250 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 820 -220 0 0 {name=l15 lab=stage1}
C {lab_pin.sym} 820 -250 0 0 {name=l16 lab=VDDH}
T {split-length load mirror} 380 -120 0 0 0.3 0.3 {}
T {Each 10/10 um device is drawn as a 10/1 um half over a 10/9 um half. The lower half of Mload sits in triode, so split is a low-impedance node inside the first stage that takes the Miller current. The short upper half keeps its gm well above the pair's, so the loop gain stays 3 dB below unity past the crossover.} 380 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mload_diode_top l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long, cuts the mirror's offset share} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=mirror_split}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=Mload_diode_bottom l=9u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to Mload_bottom} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=mirror_split}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=Mload_top l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to Mload_diode_top} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=stage1}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=split}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=Mload_bottom l=9u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to Mload_diode_bottom} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 0 {name=l29 lab=split}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 820 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=VSS}
T {output stage} 1180 -620 0 0 0.3 0.3 {}
T {Mpush takes its quiescent current from a standing current through Mpush_diode, set by the bias through the load mirror, so push never rests on its history. That current doubles while the output slews up and stops while it slews down.} 1180 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=Mpush l=1u w=1u ng=1 m=24 model=sg13_hv_pmos spiceprefix=X}
T {24 times the push diode, about 7.2 uA at tt} 1240 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -530 0 0 {name=l33 lab=VDDH}
C {lab_pin.sym} 1180 -500 0 0 {name=l34 lab=push}
C {lab_pin.sym} 1220 -470 0 0 {name=l35 lab=out}
C {lab_pin.sym} 1220 -500 0 0 {name=l36 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mdrive l=1u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide for gm at 7.2 uA and low Vdsat at 0.1 V} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=stage1}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=Mpush_diode l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit of Mpush} 1240 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -330 0 0 {name=l41 lab=VDDH}
C {lab_pin.sym} 1180 -300 0 0 {name=l42 lab=push}
C {lab_pin.sym} 1220 -270 0 0 {name=l43 lab=push}
C {lab_pin.sym} 1220 -300 0 0 {name=l44 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -150 0 0 {name=Mpush_bias l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {a quarter of the load mirror, about 0.3 uA at tt} 1240 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -180 0 0 {name=l45 lab=push}
C {lab_pin.sym} 1180 -150 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 1220 -120 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 -150 0 0 {name=l48 lab=VSS}
T {compensation} 1580 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -100 0 0 {name=Cmiller model=cap_cmim w=42.0e-6 l=42.0e-6 m=1 spiceprefix=X}
T {2.6 pF into split rather than stage1, which splits the poles far enough for 100 pF without a nulling resistor} 1640 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -130 0 0 {name=l49 lab=split}
C {lab_pin.sym} 1600 -70 0 0 {name=l50 lab=out}
T {power-down} 1980 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -500 0 0 {name=Moff_bias l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small switch, only holds a gate node} 2040 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -530 0 0 {name=l51 lab=VDDH}
C {lab_pin.sym} 1980 -500 0 0 {name=l52 lab=en_h}
C {lab_pin.sym} 2020 -470 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 2020 -500 0 0 {name=l54 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -250 0 0 {name=Moff_mirror l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small switch, only holds a gate node} 2040 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -280 0 0 {name=l55 lab=mirror}
C {lab_pin.sym} 1980 -250 0 0 {name=l56 lab=en_hb}
C {lab_pin.sym} 2020 -220 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2020 -250 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=Moff_stage1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small switch, only holds a gate node} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l59 lab=stage1}
C {lab_pin.sym} 1980 0 0 0 {name=l60 lab=en_hb}
C {lab_pin.sym} 2020 30 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 250 0 0 {name=Moff_out l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wider than the gate-node switches, it also discharges Cmiller} 2040 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 220 0 0 {name=l63 lab=out}
C {lab_pin.sym} 1980 250 0 0 {name=l64 lab=en_hb}
C {lab_pin.sym} 2020 280 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2020 250 0 0 {name=l66 lab=VSS}
T {output floor} 1180 220 0 0 0.3 0.3 {}
T {Mdrive would cut off while the output slews up and let it run on. Stage1 is held where Mdrive keeps about half its quiescent current, and the current that holds it is drawn through the push diode, so Mpush lends it 24 times over.} 1180 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=Mfloor_source l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about a quarter of the unit, the current Mfloor_sense must sink} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 0 {name=l67 lab=VDDH}
C {lab_pin.sym} 1180 400 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 1220 430 0 0 {name=l69 lab=floor}
C {lab_pin.sym} 1220 400 0 0 {name=l70 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=Mfloor_sense l=1u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Mdrive over 13.3, trips near half the quiescent Mdrive current} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l71 lab=floor}
C {lab_pin.sym} 1180 600 0 0 {name=l72 lab=stage1}
C {lab_pin.sym} 1220 630 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=Mfloor_inject l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower into stage1, off once settled} 1640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l75 lab=push}
C {lab_pin.sym} 1580 600 0 0 {name=l76 lab=floor}
C {lab_pin.sym} 1620 630 0 0 {name=l77 lab=stage1}
C {lab_pin.sym} 1620 600 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=Moff_floor l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small switch, only holds a gate node} 2040 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 770 0 0 {name=l79 lab=floor}
C {lab_pin.sym} 1980 800 0 0 {name=l80 lab=en_hb}
C {lab_pin.sym} 2020 830 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=Moff_push l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small switch, only holds a gate node} 2040 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l83 lab=VDDH}
C {lab_pin.sym} 1980 600 0 0 {name=l84 lab=en_h}
C {lab_pin.sym} 2020 630 0 0 {name=l85 lab=push}
C {lab_pin.sym} 2020 600 0 0 {name=l86 lab=VDDH}
