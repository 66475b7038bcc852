v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 60 40 80 40 {}
L 4 60 -20 80 -20 {}
L 4 -80 -20 -60 -20 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=rc dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ro dir=in}
T {@symname} -55 -80 0 0 0.3 0.3 {}
T {@name} 30 -80 0 0 0.2 0.2 {}
T {vss} 55 36 0 1 0.2 0.2 {}
T {rc} 55 -24 0 1 0.2 0.2 {}
T {ro} -55 -24 0 0 0.2 0.2 {}
