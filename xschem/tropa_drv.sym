v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=rf_in dir=in}
T {rf_in} -65 -34 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=bias_en dir=in}
T {bias_en} -65 -14 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=idrv dir=in}
T {idrv} -65 6 0 0 0.2 0.2 {}
L 4 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=drv_out dir=out}
T {drv_out} 65 -34 0 1 0.2 0.2 {}
L 4 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=vdd dir=inout}
T {vdd} 65 -14 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=vss dir=inout}
T {vss} 65 6 0 1 0.2 0.2 {}
T {@symname} 0 30 0 0 0.25 0.25 {hcenter=true}
T {@name} 70 -65 0 1 0.2 0.2 {}
