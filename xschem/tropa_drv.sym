v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -190 70 -190 {}
L 4 70 -190 70 190 {}
L 4 70 190 -70 190 {}
L 4 -70 190 -70 -190 {}
L 4 -90 -170 -70 -170 {}
B 5 -92.5 -172.5 -87.5 -167.5 {name=rf_in dir=in}
T {rf_in} -65 -174 0 0 0.2 0.2 {}
L 4 -90 -150 -70 -150 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=bias_en dir=in}
T {bias_en} -65 -154 0 0 0.2 0.2 {}
L 4 -90 -130 -70 -130 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=idrv dir=in}
T {idrv} -65 -134 0 0 0.2 0.2 {}
L 4 70 -170 90 -170 {}
B 5 87.5 -172.5 92.5 -167.5 {name=drv_out dir=out}
T {drv_out} 65 -174 0 1 0.2 0.2 {}
L 4 70 -150 90 -150 {}
B 5 87.5 -152.5 92.5 -147.5 {name=vdd dir=inout}
T {vdd} 65 -154 0 1 0.2 0.2 {}
L 4 70 -130 90 -130 {}
B 5 87.5 -132.5 92.5 -127.5 {name=vss dir=inout}
T {vss} 65 -134 0 1 0.2 0.2 {}
L 4 -90 -110 -70 -110 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=seg1 dir=in}
T {seg1} -65 -114 0 0 0.2 0.2 {}
L 4 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=seg2 dir=in}
T {seg2} -65 -94 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=seg3 dir=in}
T {seg3} -65 -74 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=seg4 dir=in}
T {seg4} -65 -54 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=seg5 dir=in}
T {seg5} -65 -34 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=seg7 dir=in}
T {seg7} -65 -14 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=seg8 dir=in}
T {seg8} -65 6 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=seg11 dir=in}
T {seg11} -65 26 0 0 0.2 0.2 {}
L 4 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=seg13 dir=in}
T {seg13} -65 46 0 0 0.2 0.2 {}
L 4 -90 70 -70 70 {}
B 5 -92.5 67.5 -87.5 72.5 {name=seg14 dir=in}
T {seg14} -65 66 0 0 0.2 0.2 {}
L 4 -90 90 -70 90 {}
B 5 -92.5 87.5 -87.5 92.5 {name=seg15 dir=in}
T {seg15} -65 86 0 0 0.2 0.2 {}
L 4 -90 110 -70 110 {}
B 5 -92.5 107.5 -87.5 112.5 {name=step12_n dir=in}
T {step12_n} -65 106 0 0 0.2 0.2 {}
L 4 -90 130 -70 130 {}
B 5 -92.5 127.5 -87.5 132.5 {name=step10_n dir=in}
T {step10_n} -65 126 0 0 0.2 0.2 {}
L 4 -90 150 -70 150 {}
B 5 -92.5 147.5 -87.5 152.5 {name=step9_n dir=in}
T {step9_n} -65 146 0 0 0.2 0.2 {}
L 4 -90 170 -70 170 {}
B 5 -92.5 167.5 -87.5 172.5 {name=step6_n dir=in}
T {step6_n} -65 166 0 0 0.2 0.2 {}
T {@symname} 0 170 0 0 0.25 0.25 {hcenter=true}
T {@name} 70 -205 0 1 0.2 0.2 {}
