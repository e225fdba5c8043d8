v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist tap_ls"
template="name=ls1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 20 -60 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outb dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDH dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {in} -55 -27 0 0 0.2 0.2 {}
T {out} 55 -27 0 1 0.2 0.2 {}
T {outb} 55 13 0 1 0.2 0.2 {}
T {VDD} -55 13 0 0 0.2 0.2 {}
T {VDDH} 5 -47 0 0 0.2 0.2 {}
T {VSS} 5 30 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.25 0.25 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
