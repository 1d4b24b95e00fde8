v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=d dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=g dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vcg dir=in}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {d} 55 -24 0 1 0.2 0.2 {}
T {g} -55 -24 0 0 0.2 0.2 {}
T {vcg} -55 16 0 0 0.2 0.2 {}
T {vss} 55 16 0 1 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 60 -55 0 1 0.2 0.2 {}
