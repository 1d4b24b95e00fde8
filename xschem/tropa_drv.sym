v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -200 70 -200 {}
L 4 70 -200 70 200 {}
L 4 70 200 -70 200 {}
L 4 -70 200 -70 -200 {}
L 4 -90 -180 -70 -180 {}
B 5 -92.5 -182.5 -87.5 -177.5 {name=rf_in dir=in}
T {rf_in} -65 -184 0 0 0.2 0.2 {}
L 4 -90 -160 -70 -160 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=bias_en dir=in}
T {bias_en} -65 -164 0 0 0.2 0.2 {}
L 4 -90 -140 -70 -140 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=idrv dir=in}
T {idrv} -65 -144 0 0 0.2 0.2 {}
L 4 70 -180 90 -180 {}
B 5 87.5 -182.5 92.5 -177.5 {name=drv_out dir=out}
T {drv_out} 65 -184 0 1 0.2 0.2 {}
L 4 70 -160 90 -160 {}
B 5 87.5 -162.5 92.5 -157.5 {name=vdd dir=inout}
T {vdd} 65 -164 0 1 0.2 0.2 {}
L 4 70 -140 90 -140 {}
B 5 87.5 -142.5 92.5 -137.5 {name=vss dir=inout}
T {vss} 65 -144 0 1 0.2 0.2 {}
L 4 -90 -120 -70 -120 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=seg0 dir=in}
T {seg0} -65 -124 0 0 0.2 0.2 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=seg1 dir=in}
T {seg1} -65 -104 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=seg2 dir=in}
T {seg2} -65 -84 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=seg3 dir=in}
T {seg3} -65 -64 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=seg4 dir=in}
T {seg4} -65 -44 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=seg5 dir=in}
T {seg5} -65 -24 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=seg6 dir=in}
T {seg6} -65 -4 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=seg7 dir=in}
T {seg7} -65 16 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=seg8 dir=in}
T {seg8} -65 36 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=seg9 dir=in}
T {seg9} -65 56 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=seg10 dir=in}
T {seg10} -65 76 0 0 0.2 0.2 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=seg11 dir=in}
T {seg11} -65 96 0 0 0.2 0.2 {}
L 4 -90 120 -70 120 {}
B 5 -92.5 117.5 -87.5 122.5 {name=seg12 dir=in}
T {seg12} -65 116 0 0 0.2 0.2 {}
L 4 -90 140 -70 140 {}
B 5 -92.5 137.5 -87.5 142.5 {name=seg13 dir=in}
T {seg13} -65 136 0 0 0.2 0.2 {}
L 4 -90 160 -70 160 {}
B 5 -92.5 157.5 -87.5 162.5 {name=seg14 dir=in}
T {seg14} -65 156 0 0 0.2 0.2 {}
L 4 -90 180 -70 180 {}
B 5 -92.5 177.5 -87.5 182.5 {name=seg15 dir=in}
T {seg15} -65 176 0 0 0.2 0.2 {}
T {@symname} 0 180 0 0 0.25 0.25 {hcenter=true}
T {@name} 70 -215 0 1 0.2 0.2 {}
