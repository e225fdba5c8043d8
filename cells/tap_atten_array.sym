v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 40 0 60 0 {}
L 4 0 60 0 80 {}
L 4 -60 40 -40 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=top dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=tap dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=bottom dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {top} 5 -57 0 0 0.2 0.2 {}
T {tap} 35 -7 0 1 0.2 0.2 {}
T {bottom} 5 42 0 0 0.2 0.2 {}
T {VSS} -35 33 0 0 0.2 0.2 {}
T {@symname} -35 -25 0 0 0.2 0.2 {}
T {@name} 45 -75 0 0 0.2 0.2 {}
