v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=in0}
C {ipin.sym} -400 -970 0 0 {name=p2 lab=in1}
C {ipin.sym} -400 -940 0 0 {name=p3 lab=in2}
C {ipin.sym} -400 -910 0 0 {name=p4 lab=in3}
C {ipin.sym} -400 -880 0 0 {name=p5 lab=in4}
C {ipin.sym} -400 -850 0 0 {name=p6 lab=in5}
C {ipin.sym} -400 -820 0 0 {name=p7 lab=in6}
C {ipin.sym} -400 -790 0 0 {name=p8 lab=in7}
C {ipin.sym} -400 -760 0 0 {name=p9 lab=sel0}
C {ipin.sym} -400 -730 0 0 {name=p10 lab=sel1}
C {ipin.sym} -400 -700 0 0 {name=p11 lab=sel2}
C {ipin.sym} -400 -670 0 0 {name=p12 lab=sel3}
C {ipin.sym} -400 -640 0 0 {name=p13 lab=sel4}
C {ipin.sym} -400 -610 0 0 {name=p14 lab=sel5}
C {ipin.sym} -400 -580 0 0 {name=p15 lab=sel6}
C {ipin.sym} -400 -550 0 0 {name=p16 lab=sel7}
C {iopin.sym} -400 -520 0 0 {name=p17 lab=bus}
C {iopin.sym} -400 -490 0 0 {name=p18 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p19 lab=VSS}
T {The pass NMOS stays at minimum L, because in this kit a longer lv NMOS leaks more (up to 13 times at L = 1 um, ff, 70 C).
Two in series cut the off current of an idle gate below 0.13 nA at fast_hot.} -400 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Minvp0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, drives one gate} 40 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 0 {name=l0_1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l0_2 lab=sel0}
C {lab_pin.sym} 20 -400 0 0 {name=l0_3 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l0_4 lab=selb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Minvn0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum L leaks least in sleep} 40 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l0_5 lab=selb0}
C {lab_pin.sym} -20 -200 0 0 {name=l0_6 lab=sel0}
C {lab_pin.sym} 20 -200 0 0 {name=l0_7 lab=VSS}
C {lab_pin.sym} 20 -170 0 0 {name=l0_8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=Mpassna0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, 0.5 um for Ron at 0.5 V} 440 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 0 {name=l0_9 lab=in0}
C {lab_pin.sym} 380 -400 0 0 {name=l0_10 lab=sel0}
C {lab_pin.sym} 420 -400 0 0 {name=l0_11 lab=VSS}
C {lab_pin.sym} 420 -370 0 0 {name=l0_12 lab=mid0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=Mpassnb0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, as Mpassna0} 440 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l0_13 lab=mid0}
C {lab_pin.sym} 380 -200 0 0 {name=l0_14 lab=sel0}
C {lab_pin.sym} 420 -200 0 0 {name=l0_15 lab=VSS}
C {lab_pin.sym} 420 -170 0 0 {name=l0_16 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mpassp0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for the idle leak with the tap above VDD} 440 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l0_17 lab=in0}
C {lab_pin.sym} 380 0 0 0 {name=l0_18 lab=selb0}
C {lab_pin.sym} 420 0 0 0 {name=l0_19 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l0_20 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Minvp1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, drives one gate} 840 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -430 0 0 {name=l1_1 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l1_2 lab=sel1}
C {lab_pin.sym} 820 -400 0 0 {name=l1_3 lab=VDD}
C {lab_pin.sym} 820 -370 0 0 {name=l1_4 lab=selb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=Minvn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum L leaks least in sleep} 840 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l1_5 lab=selb1}
C {lab_pin.sym} 780 -200 0 0 {name=l1_6 lab=sel1}
C {lab_pin.sym} 820 -200 0 0 {name=l1_7 lab=VSS}
C {lab_pin.sym} 820 -170 0 0 {name=l1_8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=Mpassna1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, 0.5 um for Ron at 0.5 V} 1240 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -430 0 0 {name=l1_9 lab=in1}
C {lab_pin.sym} 1180 -400 0 0 {name=l1_10 lab=sel1}
C {lab_pin.sym} 1220 -400 0 0 {name=l1_11 lab=VSS}
C {lab_pin.sym} 1220 -370 0 0 {name=l1_12 lab=mid1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Mpassnb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, as Mpassna1} 1240 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l1_13 lab=mid1}
C {lab_pin.sym} 1180 -200 0 0 {name=l1_14 lab=sel1}
C {lab_pin.sym} 1220 -200 0 0 {name=l1_15 lab=VSS}
C {lab_pin.sym} 1220 -170 0 0 {name=l1_16 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mpassp1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for the idle leak with the tap above VDD} 1240 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l1_17 lab=in1}
C {lab_pin.sym} 1180 0 0 0 {name=l1_18 lab=selb1}
C {lab_pin.sym} 1220 0 0 0 {name=l1_19 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l1_20 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Minvp2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, drives one gate} 1640 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -430 0 0 {name=l2_1 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l2_2 lab=sel2}
C {lab_pin.sym} 1620 -400 0 0 {name=l2_3 lab=VDD}
C {lab_pin.sym} 1620 -370 0 0 {name=l2_4 lab=selb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=Minvn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum L leaks least in sleep} 1640 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -230 0 0 {name=l2_5 lab=selb2}
C {lab_pin.sym} 1580 -200 0 0 {name=l2_6 lab=sel2}
C {lab_pin.sym} 1620 -200 0 0 {name=l2_7 lab=VSS}
C {lab_pin.sym} 1620 -170 0 0 {name=l2_8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=Mpassna2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, 0.5 um for Ron at 0.5 V} 2040 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -430 0 0 {name=l2_9 lab=in2}
C {lab_pin.sym} 1980 -400 0 0 {name=l2_10 lab=sel2}
C {lab_pin.sym} 2020 -400 0 0 {name=l2_11 lab=VSS}
C {lab_pin.sym} 2020 -370 0 0 {name=l2_12 lab=mid2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=Mpassnb2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, as Mpassna2} 2040 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -230 0 0 {name=l2_13 lab=mid2}
C {lab_pin.sym} 1980 -200 0 0 {name=l2_14 lab=sel2}
C {lab_pin.sym} 2020 -200 0 0 {name=l2_15 lab=VSS}
C {lab_pin.sym} 2020 -170 0 0 {name=l2_16 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mpassp2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for the idle leak with the tap above VDD} 2040 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l2_17 lab=in2}
C {lab_pin.sym} 1980 0 0 0 {name=l2_18 lab=selb2}
C {lab_pin.sym} 2020 0 0 0 {name=l2_19 lab=VDD}
C {lab_pin.sym} 2020 30 0 0 {name=l2_20 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=Minvp3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, drives one gate} 2440 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -430 0 0 {name=l3_1 lab=VDD}
C {lab_pin.sym} 2380 -400 0 0 {name=l3_2 lab=sel3}
C {lab_pin.sym} 2420 -400 0 0 {name=l3_3 lab=VDD}
C {lab_pin.sym} 2420 -370 0 0 {name=l3_4 lab=selb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=Minvn3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum L leaks least in sleep} 2440 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -230 0 0 {name=l3_5 lab=selb3}
C {lab_pin.sym} 2380 -200 0 0 {name=l3_6 lab=sel3}
C {lab_pin.sym} 2420 -200 0 0 {name=l3_7 lab=VSS}
C {lab_pin.sym} 2420 -170 0 0 {name=l3_8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -400 0 0 {name=Mpassna3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, 0.5 um for Ron at 0.5 V} 2840 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -430 0 0 {name=l3_9 lab=in3}
C {lab_pin.sym} 2780 -400 0 0 {name=l3_10 lab=sel3}
C {lab_pin.sym} 2820 -400 0 0 {name=l3_11 lab=VSS}
C {lab_pin.sym} 2820 -370 0 0 {name=l3_12 lab=mid3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=Mpassnb3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, as Mpassna3} 2840 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -230 0 0 {name=l3_13 lab=mid3}
C {lab_pin.sym} 2780 -200 0 0 {name=l3_14 lab=sel3}
C {lab_pin.sym} 2820 -200 0 0 {name=l3_15 lab=VSS}
C {lab_pin.sym} 2820 -170 0 0 {name=l3_16 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=Mpassp3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for the idle leak with the tap above VDD} 2840 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 0 {name=l3_17 lab=in3}
C {lab_pin.sym} 2780 0 0 0 {name=l3_18 lab=selb3}
C {lab_pin.sym} 2820 0 0 0 {name=l3_19 lab=VDD}
C {lab_pin.sym} 2820 30 0 0 {name=l3_20 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=Minvp4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, drives one gate} 3240 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -430 0 0 {name=l4_1 lab=VDD}
C {lab_pin.sym} 3180 -400 0 0 {name=l4_2 lab=sel4}
C {lab_pin.sym} 3220 -400 0 0 {name=l4_3 lab=VDD}
C {lab_pin.sym} 3220 -370 0 0 {name=l4_4 lab=selb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=Minvn4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum L leaks least in sleep} 3240 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -230 0 0 {name=l4_5 lab=selb4}
C {lab_pin.sym} 3180 -200 0 0 {name=l4_6 lab=sel4}
C {lab_pin.sym} 3220 -200 0 0 {name=l4_7 lab=VSS}
C {lab_pin.sym} 3220 -170 0 0 {name=l4_8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -400 0 0 {name=Mpassna4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, 0.5 um for Ron at 0.5 V} 3640 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -430 0 0 {name=l4_9 lab=in4}
C {lab_pin.sym} 3580 -400 0 0 {name=l4_10 lab=sel4}
C {lab_pin.sym} 3620 -400 0 0 {name=l4_11 lab=VSS}
C {lab_pin.sym} 3620 -370 0 0 {name=l4_12 lab=mid4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=Mpassnb4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, as Mpassna4} 3640 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -230 0 0 {name=l4_13 lab=mid4}
C {lab_pin.sym} 3580 -200 0 0 {name=l4_14 lab=sel4}
C {lab_pin.sym} 3620 -200 0 0 {name=l4_15 lab=VSS}
C {lab_pin.sym} 3620 -170 0 0 {name=l4_16 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=Mpassp4 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for the idle leak with the tap above VDD} 3640 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -30 0 0 {name=l4_17 lab=in4}
C {lab_pin.sym} 3580 0 0 0 {name=l4_18 lab=selb4}
C {lab_pin.sym} 3620 0 0 0 {name=l4_19 lab=VDD}
C {lab_pin.sym} 3620 30 0 0 {name=l4_20 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -400 0 0 {name=Minvp5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, drives one gate} 4040 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 -430 0 0 {name=l5_1 lab=VDD}
C {lab_pin.sym} 3980 -400 0 0 {name=l5_2 lab=sel5}
C {lab_pin.sym} 4020 -400 0 0 {name=l5_3 lab=VDD}
C {lab_pin.sym} 4020 -370 0 0 {name=l5_4 lab=selb5}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -200 0 0 {name=Minvn5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum L leaks least in sleep} 4040 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 -230 0 0 {name=l5_5 lab=selb5}
C {lab_pin.sym} 3980 -200 0 0 {name=l5_6 lab=sel5}
C {lab_pin.sym} 4020 -200 0 0 {name=l5_7 lab=VSS}
C {lab_pin.sym} 4020 -170 0 0 {name=l5_8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -400 0 0 {name=Mpassna5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, 0.5 um for Ron at 0.5 V} 4440 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 4420 -430 0 0 {name=l5_9 lab=in5}
C {lab_pin.sym} 4380 -400 0 0 {name=l5_10 lab=sel5}
C {lab_pin.sym} 4420 -400 0 0 {name=l5_11 lab=VSS}
C {lab_pin.sym} 4420 -370 0 0 {name=l5_12 lab=mid5}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -200 0 0 {name=Mpassnb5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, as Mpassna5} 4440 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 4420 -230 0 0 {name=l5_13 lab=mid5}
C {lab_pin.sym} 4380 -200 0 0 {name=l5_14 lab=sel5}
C {lab_pin.sym} 4420 -200 0 0 {name=l5_15 lab=VSS}
C {lab_pin.sym} 4420 -170 0 0 {name=l5_16 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=Mpassp5 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for the idle leak with the tap above VDD} 4440 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 4420 -30 0 0 {name=l5_17 lab=in5}
C {lab_pin.sym} 4380 0 0 0 {name=l5_18 lab=selb5}
C {lab_pin.sym} 4420 0 0 0 {name=l5_19 lab=VDD}
C {lab_pin.sym} 4420 30 0 0 {name=l5_20 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -400 0 0 {name=Minvp6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, drives one gate} 4840 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 -430 0 0 {name=l6_1 lab=VDD}
C {lab_pin.sym} 4780 -400 0 0 {name=l6_2 lab=sel6}
C {lab_pin.sym} 4820 -400 0 0 {name=l6_3 lab=VDD}
C {lab_pin.sym} 4820 -370 0 0 {name=l6_4 lab=selb6}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -200 0 0 {name=Minvn6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum L leaks least in sleep} 4840 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 -230 0 0 {name=l6_5 lab=selb6}
C {lab_pin.sym} 4780 -200 0 0 {name=l6_6 lab=sel6}
C {lab_pin.sym} 4820 -200 0 0 {name=l6_7 lab=VSS}
C {lab_pin.sym} 4820 -170 0 0 {name=l6_8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -400 0 0 {name=Mpassna6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, 0.5 um for Ron at 0.5 V} 5240 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 -430 0 0 {name=l6_9 lab=in6}
C {lab_pin.sym} 5180 -400 0 0 {name=l6_10 lab=sel6}
C {lab_pin.sym} 5220 -400 0 0 {name=l6_11 lab=VSS}
C {lab_pin.sym} 5220 -370 0 0 {name=l6_12 lab=mid6}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -200 0 0 {name=Mpassnb6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, as Mpassna6} 5240 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 -230 0 0 {name=l6_13 lab=mid6}
C {lab_pin.sym} 5180 -200 0 0 {name=l6_14 lab=sel6}
C {lab_pin.sym} 5220 -200 0 0 {name=l6_15 lab=VSS}
C {lab_pin.sym} 5220 -170 0 0 {name=l6_16 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=Mpassp6 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for the idle leak with the tap above VDD} 5240 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 -30 0 0 {name=l6_17 lab=in6}
C {lab_pin.sym} 5180 0 0 0 {name=l6_18 lab=selb6}
C {lab_pin.sym} 5220 0 0 0 {name=l6_19 lab=VDD}
C {lab_pin.sym} 5220 30 0 0 {name=l6_20 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -400 0 0 {name=Minvp7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, drives one gate} 5640 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 5620 -430 0 0 {name=l7_1 lab=VDD}
C {lab_pin.sym} 5580 -400 0 0 {name=l7_2 lab=sel7}
C {lab_pin.sym} 5620 -400 0 0 {name=l7_3 lab=VDD}
C {lab_pin.sym} 5620 -370 0 0 {name=l7_4 lab=selb7}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -200 0 0 {name=Minvn7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum L leaks least in sleep} 5640 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 5620 -230 0 0 {name=l7_5 lab=selb7}
C {lab_pin.sym} 5580 -200 0 0 {name=l7_6 lab=sel7}
C {lab_pin.sym} 5620 -200 0 0 {name=l7_7 lab=VSS}
C {lab_pin.sym} 5620 -170 0 0 {name=l7_8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -400 0 0 {name=Mpassna7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, 0.5 um for Ron at 0.5 V} 6040 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 6020 -430 0 0 {name=l7_9 lab=in7}
C {lab_pin.sym} 5980 -400 0 0 {name=l7_10 lab=sel7}
C {lab_pin.sym} 6020 -400 0 0 {name=l7_11 lab=VSS}
C {lab_pin.sym} 6020 -370 0 0 {name=l7_12 lab=mid7}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -200 0 0 {name=Mpassnb7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, as Mpassna7} 6040 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 6020 -230 0 0 {name=l7_13 lab=mid7}
C {lab_pin.sym} 5980 -200 0 0 {name=l7_14 lab=sel7}
C {lab_pin.sym} 6020 -200 0 0 {name=l7_15 lab=VSS}
C {lab_pin.sym} 6020 -170 0 0 {name=l7_16 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=Mpassp7 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for the idle leak with the tap above VDD} 6040 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 6020 -30 0 0 {name=l7_17 lab=in7}
C {lab_pin.sym} 5980 0 0 0 {name=l7_18 lab=selb7}
C {lab_pin.sym} 6020 0 0 0 {name=l7_19 lab=VDD}
C {lab_pin.sym} 6020 30 0 0 {name=l7_20 lab=bus}
