v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=osm_out dir=inout}
T {osm_out} -65 -24 0 0 0.2 0.2 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=rf_out dir=inout}
T {rf_out} 65 -24 0 1 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=vss dir=inout}
T {vss} -65 16 0 0 0.2 0.2 {}
T {@symname} 0 20 0 0 0.25 0.25 {hcenter=true}
T {@name} 70 -55 0 1 0.2 0.2 {}
