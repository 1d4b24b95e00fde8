v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -250 70 -250 {}
L 4 70 -250 70 250 {}
L 4 70 250 -70 250 {}
L 4 -70 250 -70 -250 {}
L 4 -90 -230 -70 -230 {}
B 5 -92.5 -232.5 -87.5 -227.5 {name=iref dir=in}
T {iref} -65 -234 0 0 0.2 0.2 {}
L 4 70 -230 90 -230 {}
B 5 87.5 -232.5 92.5 -227.5 {name=idrv dir=inout}
T {idrv} 65 -234 0 1 0.2 0.2 {}
L 4 -90 -210 -70 -210 {}
B 5 -92.5 -212.5 -87.5 -207.5 {name=bias_en dir=in}
T {bias_en} -65 -214 0 0 0.2 0.2 {}
L 4 -90 -190 -70 -190 {}
B 5 -92.5 -192.5 -87.5 -187.5 {name=step1 dir=in}
T {step1} -65 -194 0 0 0.2 0.2 {}
L 4 -90 -170 -70 -170 {}
B 5 -92.5 -172.5 -87.5 -167.5 {name=step2 dir=in}
T {step2} -65 -174 0 0 0.2 0.2 {}
L 4 -90 -150 -70 -150 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=step3 dir=in}
T {step3} -65 -154 0 0 0.2 0.2 {}
L 4 -90 -130 -70 -130 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=step4 dir=in}
T {step4} -65 -134 0 0 0.2 0.2 {}
L 4 -90 -110 -70 -110 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=step5 dir=in}
T {step5} -65 -114 0 0 0.2 0.2 {}
L 4 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=step7 dir=in}
T {step7} -65 -94 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=step8 dir=in}
T {step8} -65 -74 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=step11 dir=in}
T {step11} -65 -54 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=step13 dir=in}
T {step13} -65 -34 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=step14 dir=in}
T {step14} -65 -14 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=step15 dir=in}
T {step15} -65 6 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=step1_n dir=in}
T {step1_n} -65 26 0 0 0.2 0.2 {}
L 4 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=step2_n dir=in}
T {step2_n} -65 46 0 0 0.2 0.2 {}
L 4 -90 70 -70 70 {}
B 5 -92.5 67.5 -87.5 72.5 {name=step3_n dir=in}
T {step3_n} -65 66 0 0 0.2 0.2 {}
L 4 -90 90 -70 90 {}
B 5 -92.5 87.5 -87.5 92.5 {name=step4_n dir=in}
T {step4_n} -65 86 0 0 0.2 0.2 {}
L 4 -90 110 -70 110 {}
B 5 -92.5 107.5 -87.5 112.5 {name=step5_n dir=in}
T {step5_n} -65 106 0 0 0.2 0.2 {}
L 4 -90 130 -70 130 {}
B 5 -92.5 127.5 -87.5 132.5 {name=step7_n dir=in}
T {step7_n} -65 126 0 0 0.2 0.2 {}
L 4 -90 150 -70 150 {}
B 5 -92.5 147.5 -87.5 152.5 {name=step8_n dir=in}
T {step8_n} -65 146 0 0 0.2 0.2 {}
L 4 -90 170 -70 170 {}
B 5 -92.5 167.5 -87.5 172.5 {name=step11_n dir=in}
T {step11_n} -65 166 0 0 0.2 0.2 {}
L 4 -90 190 -70 190 {}
B 5 -92.5 187.5 -87.5 192.5 {name=step13_n dir=in}
T {step13_n} -65 186 0 0 0.2 0.2 {}
L 4 -90 210 -70 210 {}
B 5 -92.5 207.5 -87.5 212.5 {name=step14_n dir=in}
T {step14_n} -65 206 0 0 0.2 0.2 {}
L 4 -90 230 -70 230 {}
B 5 -92.5 227.5 -87.5 232.5 {name=step15_n dir=in}
T {step15_n} -65 226 0 0 0.2 0.2 {}
L 4 70 -210 90 -210 {}
B 5 87.5 -212.5 92.5 -207.5 {name=ireplica dir=out}
T {ireplica} 65 -214 0 1 0.2 0.2 {}
L 4 70 -190 90 -190 {}
B 5 87.5 -192.5 92.5 -187.5 {name=seg1 dir=out}
T {seg1} 65 -194 0 1 0.2 0.2 {}
L 4 70 -170 90 -170 {}
B 5 87.5 -172.5 92.5 -167.5 {name=seg2 dir=out}
T {seg2} 65 -174 0 1 0.2 0.2 {}
L 4 70 -150 90 -150 {}
B 5 87.5 -152.5 92.5 -147.5 {name=seg3 dir=out}
T {seg3} 65 -154 0 1 0.2 0.2 {}
L 4 70 -130 90 -130 {}
B 5 87.5 -132.5 92.5 -127.5 {name=seg4 dir=out}
T {seg4} 65 -134 0 1 0.2 0.2 {}
L 4 70 -110 90 -110 {}
B 5 87.5 -112.5 92.5 -107.5 {name=seg5 dir=out}
T {seg5} 65 -114 0 1 0.2 0.2 {}
L 4 70 -90 90 -90 {}
B 5 87.5 -92.5 92.5 -87.5 {name=seg7 dir=out}
T {seg7} 65 -94 0 1 0.2 0.2 {}
L 4 70 -70 90 -70 {}
B 5 87.5 -72.5 92.5 -67.5 {name=seg8 dir=out}
T {seg8} 65 -74 0 1 0.2 0.2 {}
L 4 70 -50 90 -50 {}
B 5 87.5 -52.5 92.5 -47.5 {name=seg11 dir=out}
T {seg11} 65 -54 0 1 0.2 0.2 {}
L 4 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=seg13 dir=out}
T {seg13} 65 -34 0 1 0.2 0.2 {}
L 4 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=seg14 dir=out}
T {seg14} 65 -14 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=seg15 dir=out}
T {seg15} 65 6 0 1 0.2 0.2 {}
L 4 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=vdd dir=inout}
T {vdd} 65 26 0 1 0.2 0.2 {}
L 4 70 50 90 50 {}
B 5 87.5 47.5 92.5 52.5 {name=vss dir=inout}
T {vss} 65 46 0 1 0.2 0.2 {}
T {@symname} 0 230 0 0 0.25 0.25 {hcenter=true}
T {@name} 70 -265 0 1 0.2 0.2 {}
