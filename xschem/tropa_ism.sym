v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=drv_out dir=inout}
T {drv_out} -65 -44 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vbias_a dir=in}
T {vbias_a} -65 -24 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=vbias_b dir=in}
T {vbias_b} -65 -4 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=high_en_n dir=in}
T {high_en_n} -65 16 0 0 0.2 0.2 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=gate_a dir=inout}
T {gate_a} 65 -44 0 1 0.2 0.2 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=gate_b dir=inout}
T {gate_b} 65 -24 0 1 0.2 0.2 {}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=vss dir=inout}
T {vss} 65 -4 0 1 0.2 0.2 {}
T {@symname} 0 40 0 0 0.25 0.25 {hcenter=true}
T {@name} 70 -75 0 1 0.2 0.2 {}
