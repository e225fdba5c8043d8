v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every strip is 0.5 um by 90 um, so the 2:1 ratio rests on strip counts alone} 0 -300 0 0 0.25 0.25 {}
C {iopin.sym} -200 -270 0 0 {name=p1 lab=top}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=tap}
C {iopin.sym} -200 -210 0 0 {name=p3 lab=bottom}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=Rupper_a1 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=upper_a1}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=Rupper_a2 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=upper_a1}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=upper_a2}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=Rupper_a3 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=upper_a2}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=upper_a3}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=Rupper_a4 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=l7 lab=upper_a3}
C {lab_pin.sym} 0 430 0 0 {name=l8 lab=upper_a4}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=Rupper_a5 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 470 0 0 {name=l9 lab=upper_a4}
C {lab_pin.sym} 0 530 0 0 {name=l10 lab=upper_a5}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=Rupper_a6 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l11 lab=upper_a5}
C {lab_pin.sym} 0 630 0 0 {name=l12 lab=upper_a6}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=Rupper_a7 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 670 0 0 {name=l13 lab=upper_a6}
C {lab_pin.sym} 0 730 0 0 {name=l14 lab=upper_a7}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=Rupper_a8 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 0 {name=l15 lab=upper_a7}
C {lab_pin.sym} 0 830 0 0 {name=l16 lab=upper_a8}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=Rupper_a9 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=l17 lab=upper_a8}
C {lab_pin.sym} 0 930 0 0 {name=l18 lab=upper_a9}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=Rupper_a10 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 0 {name=l19 lab=upper_a9}
C {lab_pin.sym} 0 1030 0 0 {name=l20 lab=upper_a10}
C {sg13g2_pr/rhigh.sym} 0 1100 0 0 {name=Rupper_a11 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1070 0 0 {name=l21 lab=upper_a10}
C {lab_pin.sym} 0 1130 0 0 {name=l22 lab=upper_a11}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=Rupper_a12 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l23 lab=upper_a11}
C {lab_pin.sym} 0 1230 0 0 {name=l24 lab=upper_a12}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=Rupper_a13 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1270 0 0 {name=l25 lab=upper_a12}
C {lab_pin.sym} 0 1330 0 0 {name=l26 lab=upper_a13}
C {sg13g2_pr/rhigh.sym} 0 1400 0 0 {name=Rupper_a14 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1370 0 0 {name=l27 lab=upper_a13}
C {lab_pin.sym} 0 1430 0 0 {name=l28 lab=upper_a14}
C {sg13g2_pr/rhigh.sym} 0 1500 0 0 {name=Rupper_a15 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1470 0 0 {name=l29 lab=upper_a14}
C {lab_pin.sym} 0 1530 0 0 {name=l30 lab=upper_a15}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=Rupper_a16 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1570 0 0 {name=l31 lab=upper_a15}
C {lab_pin.sym} 0 1630 0 0 {name=l32 lab=upper_a16}
C {sg13g2_pr/rhigh.sym} 0 1700 0 0 {name=Rupper_a17 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1670 0 0 {name=l33 lab=upper_a16}
C {lab_pin.sym} 0 1730 0 0 {name=l34 lab=upper_a17}
C {sg13g2_pr/rhigh.sym} 0 1800 0 0 {name=Rupper_a18 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1770 0 0 {name=l35 lab=upper_a17}
C {lab_pin.sym} 0 1830 0 0 {name=l36 lab=upper_a18}
C {sg13g2_pr/rhigh.sym} 0 1900 0 0 {name=Rupper_a19 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1870 0 0 {name=l37 lab=upper_a18}
C {lab_pin.sym} 0 1930 0 0 {name=l38 lab=upper_a19}
C {sg13g2_pr/rhigh.sym} 0 2000 0 0 {name=Rupper_a20 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1970 0 0 {name=l39 lab=upper_a19}
C {lab_pin.sym} 0 2030 0 0 {name=l40 lab=upper_a20}
C {sg13g2_pr/rhigh.sym} 0 2100 0 0 {name=Rupper_a21 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2070 0 0 {name=l41 lab=upper_a20}
C {lab_pin.sym} 0 2130 0 0 {name=l42 lab=upper_a21}
C {sg13g2_pr/rhigh.sym} 0 2200 0 0 {name=Rupper_a22 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2170 0 0 {name=l43 lab=upper_a21}
C {lab_pin.sym} 0 2230 0 0 {name=l44 lab=upper_a22}
C {sg13g2_pr/rhigh.sym} 0 2300 0 0 {name=Rupper_a23 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2270 0 0 {name=l45 lab=upper_a22}
C {lab_pin.sym} 0 2330 0 0 {name=l46 lab=upper_a23}
C {sg13g2_pr/rhigh.sym} 0 2400 0 0 {name=Rupper_a24 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2370 0 0 {name=l47 lab=upper_a23}
C {lab_pin.sym} 0 2430 0 0 {name=l48 lab=upper_a24}
C {sg13g2_pr/rhigh.sym} 0 2500 0 0 {name=Rupper_a25 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 2490 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2470 0 0 {name=l49 lab=upper_a24}
C {lab_pin.sym} 0 2530 0 0 {name=l50 lab=upper_a25}
C {sg13g2_pr/rhigh.sym} 0 2600 0 0 {name=Rupper_a26 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2570 0 0 {name=l51 lab=upper_a25}
C {lab_pin.sym} 0 2630 0 0 {name=l52 lab=upper_a26}
C {sg13g2_pr/rhigh.sym} 0 2700 0 0 {name=Rupper_a27 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 2690 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2670 0 0 {name=l53 lab=upper_a26}
C {lab_pin.sym} 0 2730 0 0 {name=l54 lab=upper_a27}
C {sg13g2_pr/rhigh.sym} 0 2800 0 0 {name=Rupper_a28 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2770 0 0 {name=l55 lab=upper_a27}
C {lab_pin.sym} 0 2830 0 0 {name=l56 lab=upper_a28}
C {sg13g2_pr/rhigh.sym} 0 2900 0 0 {name=Rupper_a29 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2870 0 0 {name=l57 lab=upper_a28}
C {lab_pin.sym} 0 2930 0 0 {name=l58 lab=upper_a29}
C {sg13g2_pr/rhigh.sym} 0 3000 0 0 {name=Rupper_a30 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 90 2990 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2970 0 0 {name=l59 lab=upper_a29}
C {lab_pin.sym} 0 3030 0 0 {name=l60 lab=tap}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=Rupper_b1 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 70 0 0 {name=l61 lab=top}
C {lab_pin.sym} 300 130 0 0 {name=l62 lab=upper_b1}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=Rupper_b2 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 170 0 0 {name=l63 lab=upper_b1}
C {lab_pin.sym} 300 230 0 0 {name=l64 lab=upper_b2}
C {sg13g2_pr/rhigh.sym} 300 300 0 0 {name=Rupper_b3 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 0 {name=l65 lab=upper_b2}
C {lab_pin.sym} 300 330 0 0 {name=l66 lab=upper_b3}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=Rupper_b4 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 370 0 0 {name=l67 lab=upper_b3}
C {lab_pin.sym} 300 430 0 0 {name=l68 lab=upper_b4}
C {sg13g2_pr/rhigh.sym} 300 500 0 0 {name=Rupper_b5 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 470 0 0 {name=l69 lab=upper_b4}
C {lab_pin.sym} 300 530 0 0 {name=l70 lab=upper_b5}
C {sg13g2_pr/rhigh.sym} 300 600 0 0 {name=Rupper_b6 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 570 0 0 {name=l71 lab=upper_b5}
C {lab_pin.sym} 300 630 0 0 {name=l72 lab=upper_b6}
C {sg13g2_pr/rhigh.sym} 300 700 0 0 {name=Rupper_b7 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 670 0 0 {name=l73 lab=upper_b6}
C {lab_pin.sym} 300 730 0 0 {name=l74 lab=upper_b7}
C {sg13g2_pr/rhigh.sym} 300 800 0 0 {name=Rupper_b8 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 770 0 0 {name=l75 lab=upper_b7}
C {lab_pin.sym} 300 830 0 0 {name=l76 lab=upper_b8}
C {sg13g2_pr/rhigh.sym} 300 900 0 0 {name=Rupper_b9 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 870 0 0 {name=l77 lab=upper_b8}
C {lab_pin.sym} 300 930 0 0 {name=l78 lab=upper_b9}
C {sg13g2_pr/rhigh.sym} 300 1000 0 0 {name=Rupper_b10 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 970 0 0 {name=l79 lab=upper_b9}
C {lab_pin.sym} 300 1030 0 0 {name=l80 lab=upper_b10}
C {sg13g2_pr/rhigh.sym} 300 1100 0 0 {name=Rupper_b11 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1070 0 0 {name=l81 lab=upper_b10}
C {lab_pin.sym} 300 1130 0 0 {name=l82 lab=upper_b11}
C {sg13g2_pr/rhigh.sym} 300 1200 0 0 {name=Rupper_b12 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1170 0 0 {name=l83 lab=upper_b11}
C {lab_pin.sym} 300 1230 0 0 {name=l84 lab=upper_b12}
C {sg13g2_pr/rhigh.sym} 300 1300 0 0 {name=Rupper_b13 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1270 0 0 {name=l85 lab=upper_b12}
C {lab_pin.sym} 300 1330 0 0 {name=l86 lab=upper_b13}
C {sg13g2_pr/rhigh.sym} 300 1400 0 0 {name=Rupper_b14 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1370 0 0 {name=l87 lab=upper_b13}
C {lab_pin.sym} 300 1430 0 0 {name=l88 lab=upper_b14}
C {sg13g2_pr/rhigh.sym} 300 1500 0 0 {name=Rupper_b15 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1470 0 0 {name=l89 lab=upper_b14}
C {lab_pin.sym} 300 1530 0 0 {name=l90 lab=upper_b15}
C {sg13g2_pr/rhigh.sym} 300 1600 0 0 {name=Rupper_b16 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1570 0 0 {name=l91 lab=upper_b15}
C {lab_pin.sym} 300 1630 0 0 {name=l92 lab=upper_b16}
C {sg13g2_pr/rhigh.sym} 300 1700 0 0 {name=Rupper_b17 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1670 0 0 {name=l93 lab=upper_b16}
C {lab_pin.sym} 300 1730 0 0 {name=l94 lab=upper_b17}
C {sg13g2_pr/rhigh.sym} 300 1800 0 0 {name=Rupper_b18 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1770 0 0 {name=l95 lab=upper_b17}
C {lab_pin.sym} 300 1830 0 0 {name=l96 lab=upper_b18}
C {sg13g2_pr/rhigh.sym} 300 1900 0 0 {name=Rupper_b19 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1870 0 0 {name=l97 lab=upper_b18}
C {lab_pin.sym} 300 1930 0 0 {name=l98 lab=upper_b19}
C {sg13g2_pr/rhigh.sym} 300 2000 0 0 {name=Rupper_b20 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1970 0 0 {name=l99 lab=upper_b19}
C {lab_pin.sym} 300 2030 0 0 {name=l100 lab=upper_b20}
C {sg13g2_pr/rhigh.sym} 300 2100 0 0 {name=Rupper_b21 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2070 0 0 {name=l101 lab=upper_b20}
C {lab_pin.sym} 300 2130 0 0 {name=l102 lab=upper_b21}
C {sg13g2_pr/rhigh.sym} 300 2200 0 0 {name=Rupper_b22 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2170 0 0 {name=l103 lab=upper_b21}
C {lab_pin.sym} 300 2230 0 0 {name=l104 lab=upper_b22}
C {sg13g2_pr/rhigh.sym} 300 2300 0 0 {name=Rupper_b23 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2270 0 0 {name=l105 lab=upper_b22}
C {lab_pin.sym} 300 2330 0 0 {name=l106 lab=upper_b23}
C {sg13g2_pr/rhigh.sym} 300 2400 0 0 {name=Rupper_b24 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2370 0 0 {name=l107 lab=upper_b23}
C {lab_pin.sym} 300 2430 0 0 {name=l108 lab=upper_b24}
C {sg13g2_pr/rhigh.sym} 300 2500 0 0 {name=Rupper_b25 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 2490 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2470 0 0 {name=l109 lab=upper_b24}
C {lab_pin.sym} 300 2530 0 0 {name=l110 lab=upper_b25}
C {sg13g2_pr/rhigh.sym} 300 2600 0 0 {name=Rupper_b26 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2570 0 0 {name=l111 lab=upper_b25}
C {lab_pin.sym} 300 2630 0 0 {name=l112 lab=upper_b26}
C {sg13g2_pr/rhigh.sym} 300 2700 0 0 {name=Rupper_b27 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 2690 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2670 0 0 {name=l113 lab=upper_b26}
C {lab_pin.sym} 300 2730 0 0 {name=l114 lab=upper_b27}
C {sg13g2_pr/rhigh.sym} 300 2800 0 0 {name=Rupper_b28 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2770 0 0 {name=l115 lab=upper_b27}
C {lab_pin.sym} 300 2830 0 0 {name=l116 lab=upper_b28}
C {sg13g2_pr/rhigh.sym} 300 2900 0 0 {name=Rupper_b29 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2870 0 0 {name=l117 lab=upper_b28}
C {lab_pin.sym} 300 2930 0 0 {name=l118 lab=upper_b29}
C {sg13g2_pr/rhigh.sym} 300 3000 0 0 {name=Rupper_b30 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 390 2990 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2970 0 0 {name=l119 lab=upper_b29}
C {lab_pin.sym} 300 3030 0 0 {name=l120 lab=tap}
C {sg13g2_pr/rhigh.sym} 600 100 0 0 {name=Rlower_a1 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 70 0 0 {name=l121 lab=tap}
C {lab_pin.sym} 600 130 0 0 {name=l122 lab=lower_a1}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=Rlower_a2 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 170 0 0 {name=l123 lab=lower_a1}
C {lab_pin.sym} 600 230 0 0 {name=l124 lab=lower_a2}
C {sg13g2_pr/rhigh.sym} 600 300 0 0 {name=Rlower_a3 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 0 {name=l125 lab=lower_a2}
C {lab_pin.sym} 600 330 0 0 {name=l126 lab=lower_a3}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=Rlower_a4 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 370 0 0 {name=l127 lab=lower_a3}
C {lab_pin.sym} 600 430 0 0 {name=l128 lab=lower_a4}
C {sg13g2_pr/rhigh.sym} 600 500 0 0 {name=Rlower_a5 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 470 0 0 {name=l129 lab=lower_a4}
C {lab_pin.sym} 600 530 0 0 {name=l130 lab=lower_a5}
C {sg13g2_pr/rhigh.sym} 600 600 0 0 {name=Rlower_a6 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 570 0 0 {name=l131 lab=lower_a5}
C {lab_pin.sym} 600 630 0 0 {name=l132 lab=lower_a6}
C {sg13g2_pr/rhigh.sym} 600 700 0 0 {name=Rlower_a7 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 670 0 0 {name=l133 lab=lower_a6}
C {lab_pin.sym} 600 730 0 0 {name=l134 lab=lower_a7}
C {sg13g2_pr/rhigh.sym} 600 800 0 0 {name=Rlower_a8 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 770 0 0 {name=l135 lab=lower_a7}
C {lab_pin.sym} 600 830 0 0 {name=l136 lab=lower_a8}
C {sg13g2_pr/rhigh.sym} 600 900 0 0 {name=Rlower_a9 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 870 0 0 {name=l137 lab=lower_a8}
C {lab_pin.sym} 600 930 0 0 {name=l138 lab=lower_a9}
C {sg13g2_pr/rhigh.sym} 600 1000 0 0 {name=Rlower_a10 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 970 0 0 {name=l139 lab=lower_a9}
C {lab_pin.sym} 600 1030 0 0 {name=l140 lab=lower_a10}
C {sg13g2_pr/rhigh.sym} 600 1100 0 0 {name=Rlower_a11 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1070 0 0 {name=l141 lab=lower_a10}
C {lab_pin.sym} 600 1130 0 0 {name=l142 lab=lower_a11}
C {sg13g2_pr/rhigh.sym} 600 1200 0 0 {name=Rlower_a12 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 0 {name=l143 lab=lower_a11}
C {lab_pin.sym} 600 1230 0 0 {name=l144 lab=lower_a12}
C {sg13g2_pr/rhigh.sym} 600 1300 0 0 {name=Rlower_a13 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1270 0 0 {name=l145 lab=lower_a12}
C {lab_pin.sym} 600 1330 0 0 {name=l146 lab=lower_a13}
C {sg13g2_pr/rhigh.sym} 600 1400 0 0 {name=Rlower_a14 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1370 0 0 {name=l147 lab=lower_a13}
C {lab_pin.sym} 600 1430 0 0 {name=l148 lab=lower_a14}
C {sg13g2_pr/rhigh.sym} 600 1500 0 0 {name=Rlower_a15 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 690 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1470 0 0 {name=l149 lab=lower_a14}
C {lab_pin.sym} 600 1530 0 0 {name=l150 lab=bottom}
C {sg13g2_pr/rhigh.sym} 900 100 0 0 {name=Rlower_b1 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 70 0 0 {name=l151 lab=tap}
C {lab_pin.sym} 900 130 0 0 {name=l152 lab=lower_b1}
C {sg13g2_pr/rhigh.sym} 900 200 0 0 {name=Rlower_b2 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 170 0 0 {name=l153 lab=lower_b1}
C {lab_pin.sym} 900 230 0 0 {name=l154 lab=lower_b2}
C {sg13g2_pr/rhigh.sym} 900 300 0 0 {name=Rlower_b3 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 0 {name=l155 lab=lower_b2}
C {lab_pin.sym} 900 330 0 0 {name=l156 lab=lower_b3}
C {sg13g2_pr/rhigh.sym} 900 400 0 0 {name=Rlower_b4 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 370 0 0 {name=l157 lab=lower_b3}
C {lab_pin.sym} 900 430 0 0 {name=l158 lab=lower_b4}
C {sg13g2_pr/rhigh.sym} 900 500 0 0 {name=Rlower_b5 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 470 0 0 {name=l159 lab=lower_b4}
C {lab_pin.sym} 900 530 0 0 {name=l160 lab=lower_b5}
C {sg13g2_pr/rhigh.sym} 900 600 0 0 {name=Rlower_b6 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 570 0 0 {name=l161 lab=lower_b5}
C {lab_pin.sym} 900 630 0 0 {name=l162 lab=lower_b6}
C {sg13g2_pr/rhigh.sym} 900 700 0 0 {name=Rlower_b7 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 670 0 0 {name=l163 lab=lower_b6}
C {lab_pin.sym} 900 730 0 0 {name=l164 lab=lower_b7}
C {sg13g2_pr/rhigh.sym} 900 800 0 0 {name=Rlower_b8 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 770 0 0 {name=l165 lab=lower_b7}
C {lab_pin.sym} 900 830 0 0 {name=l166 lab=lower_b8}
C {sg13g2_pr/rhigh.sym} 900 900 0 0 {name=Rlower_b9 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 870 0 0 {name=l167 lab=lower_b8}
C {lab_pin.sym} 900 930 0 0 {name=l168 lab=lower_b9}
C {sg13g2_pr/rhigh.sym} 900 1000 0 0 {name=Rlower_b10 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 970 0 0 {name=l169 lab=lower_b9}
C {lab_pin.sym} 900 1030 0 0 {name=l170 lab=lower_b10}
C {sg13g2_pr/rhigh.sym} 900 1100 0 0 {name=Rlower_b11 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1070 0 0 {name=l171 lab=lower_b10}
C {lab_pin.sym} 900 1130 0 0 {name=l172 lab=lower_b11}
C {sg13g2_pr/rhigh.sym} 900 1200 0 0 {name=Rlower_b12 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1170 0 0 {name=l173 lab=lower_b11}
C {lab_pin.sym} 900 1230 0 0 {name=l174 lab=lower_b12}
C {sg13g2_pr/rhigh.sym} 900 1300 0 0 {name=Rlower_b13 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1270 0 0 {name=l175 lab=lower_b12}
C {lab_pin.sym} 900 1330 0 0 {name=l176 lab=lower_b13}
C {sg13g2_pr/rhigh.sym} 900 1400 0 0 {name=Rlower_b14 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1370 0 0 {name=l177 lab=lower_b13}
C {lab_pin.sym} 900 1430 0 0 {name=l178 lab=lower_b14}
C {sg13g2_pr/rhigh.sym} 900 1500 0 0 {name=Rlower_b15 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, as every strip} 990 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1470 0 0 {name=l179 lab=lower_b14}
C {lab_pin.sym} 900 1530 0 0 {name=l180 lab=bottom}
C {sg13g2_pr/rhigh.sym} 1200 100 0 0 {name=Rdummy_1 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, edge dummy tied off} 1290 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 70 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1200 130 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=Rdummy_2 w=0.5e-6 l=90e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {90 um, edge dummy tied off} 1290 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1200 230 0 0 {name=l184 lab=VSS}
