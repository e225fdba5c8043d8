v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -60 80 -60 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 60 20 80 20 {}
L 4 -20 -110 -20 -90 {}
L 4 20 -110 20 -90 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=in dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=out dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=sel6 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=sel7 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=en_hb dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=ibias dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
B 5 -22.5 -112.5 -17.5 -107.5 {name=VDDH dir=inout}
B 5 17.5 -112.5 22.5 -107.5 {name=VSS dir=inout}
T {in} -55 -67 0 0 0.2 0.2 {}
T {inn} -55 -47 0 0 0.2 0.2 {}
T {out} 55 -67 0 1 0.2 0.2 {}
T {sel6} -55 -7 0 0 0.2 0.2 {}
T {sel7} -55 13 0 0 0.2 0.2 {}
T {en} -55 33 0 0 0.2 0.2 {}
T {en_hb} -55 53 0 0 0.2 0.2 {}
T {ibias} -55 73 0 0 0.2 0.2 {}
T {VDD} 55 13 0 1 0.2 0.2 {}
T {VDDH} -25 -87 0 1 0.2 0.2 {}
T {VSS} 25 -87 0 0 0.2 0.2 {}
T {@symname} -30 -15 0 0 0.25 0.25 {}
T {@name} 65 -110 0 0 0.2 0.2 {}
