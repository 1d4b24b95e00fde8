v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
T {iref} -75 -74 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {vdd} -75 -54 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {vdd_pa} -75 -34 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {vss} -75 -14 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {bias_en} -75 6 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {bias_en_n} -75 26 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {high_en} -75 46 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {high_en_n} -75 66 0 0 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {vbias_a} 75 -74 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {vbias_b} 75 -54 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {vcg} 75 -34 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {idrv} 75 -14 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {ireplica} 75 6 0 1 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=iref dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd_pa dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=bias_en dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=bias_en_n dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=high_en dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=high_en_n dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=vbias_a dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=vbias_b dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=vcg dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=idrv dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=ireplica dir=inout}
T {@symname} 0 100 0 0 0.25 0.25 {hcenter=true}
T {@name} 80 -105 0 1 0.2 0.2 {}
