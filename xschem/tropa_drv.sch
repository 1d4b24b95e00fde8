v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=rf_in}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=bias_en}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=idrv}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=drv_out}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=seg0}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=seg1}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=seg2}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=seg3}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=seg4}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=seg5}
C {devices/ipin.sym} -400 -40 0 0 {name=p13 lab=seg6}
C {devices/ipin.sym} -400 -10 0 0 {name=p14 lab=seg7}
C {devices/ipin.sym} -400 20 0 0 {name=p15 lab=seg8}
C {devices/ipin.sym} -400 50 0 0 {name=p16 lab=seg9}
C {devices/ipin.sym} -400 80 0 0 {name=p17 lab=seg10}
C {devices/ipin.sym} -400 110 0 0 {name=p18 lab=seg11}
C {devices/ipin.sym} -400 140 0 0 {name=p19 lab=seg12}
C {devices/ipin.sym} -400 170 0 0 {name=p20 lab=seg13}
C {devices/ipin.sym} -400 200 0 0 {name=p21 lab=seg14}
C {devices/ipin.sym} -400 230 0 0 {name=p22 lab=seg15}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=rf_in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 0 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l3 lab=rf_in}
C {devices/lab_pin.sym} 80 30 0 0 {name=l4 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l5 lab=rf_in}
C {devices/lab_pin.sym} 160 30 0 0 {name=l6 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 lab=rf_in}
C {devices/lab_pin.sym} 240 30 0 0 {name=l8 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=rf_in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l10 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l11 lab=rf_in}
C {devices/lab_pin.sym} 400 30 0 0 {name=l12 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C7 W=13 L=13 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l13 lab=rf_in}
C {devices/lab_pin.sym} 480 30 0 0 {name=l14 lab=gate}
T {Cin 11 pF in MIMs of at most 30 um, 6 ohm at 2.45 GHz} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M1
L=0.15
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 220 0 1 {name=lM1d lab=drv_out}
C {devices/lab_pin.sym} 280 250 0 0 {name=lM1g lab=gate}
C {devices/lab_pin.sym} 320 280 0 1 {name=lM1s lab=vss}
C {devices/lab_pin.sym} 320 250 0 1 {name=lM1b lab=vss}
T {gm of 45 to 71 mS over the corners at 4.5 mA: the least width that keeps 40 mS at ss hot, since every extra mS is more current swing for the source to carry} 390 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 150 0 0 {name=R1
W=5.73
L=2.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 120 0 0 {name=l19 lab=drv_out}
C {devices/lab_pin.sym} 150 180 0 0 {name=l20 lab=gate}
C {devices/lab_pin.sym} 130 150 0 0 {name=l21 lab=vss}
T {Rf 240 ohm, sets the input's real part and holds the drain at the gate's DC level} 190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=M2
L=0.6
W=4.8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=lM2d lab=vdd}
C {devices/lab_pin.sym} 280 -250 0 0 {name=lM2g lab=idrv}
C {devices/lab_pin.sym} 320 -220 0 1 {name=lM2s lab=idrv}
C {devices/lab_pin.sym} 320 -250 0 1 {name=lM2b lab=vdd}
T {diode for the copy of iref from the bias; a low-threshold device, so that the copy below it keeps 0.57 V at 1.62 V and ss cold} 390 -260 0 0 0.2 0.2 {}
T {the load, 432 um in all, 90 x the diode at code 15 (4.5 mA): it takes none of the signal current that a resistor would. L of 0.6 um lets a segment's gate settle within 100 ns of its step and holds the ratio within 9 % over the corners. Fifteen segments of 1.2 um fingers whose sums follow the ramp codes, about 2 dB of output a code, and a floor segment for code 0} 1200 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=ML1
L=0.6
W=84
nf=70
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=lML1t lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=lML1g lab=seg1}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=lML1b lab=drv_out}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=lML1k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=ML2
L=0.6
W=3.6
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=lML2t lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=lML2g lab=seg2}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=lML2b lab=drv_out}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=lML2k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=ML3
L=0.6
W=8.4
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=lML3t lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=lML3g lab=seg3}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=lML3b lab=drv_out}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=lML3k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=ML4
L=0.6
W=8.4
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=lML4t lab=vdd}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=lML4g lab=seg4}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=lML4b lab=drv_out}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=lML4k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=ML5
L=0.6
W=9.6
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=lML5t lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=lML5g lab=seg5}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=lML5b lab=drv_out}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=lML5k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=ML6
L=0.6
W=10.8
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=lML6t lab=vdd}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=lML6g lab=seg6}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=lML6b lab=drv_out}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=lML6k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 0 {name=ML7
L=0.6
W=12
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=lML7t lab=vdd}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=lML7g lab=seg7}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=lML7b lab=drv_out}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=lML7k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -150 0 0 {name=ML8
L=0.6
W=13.2
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=lML8t lab=vdd}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=lML8g lab=seg8}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=lML8b lab=drv_out}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=lML8k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -150 0 0 {name=ML9
L=0.6
W=16.8
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=lML9t lab=vdd}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=lML9g lab=seg9}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=lML9b lab=drv_out}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=lML9k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -150 0 0 {name=ML10
L=0.6
W=20.4
nf=17
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=lML10t lab=vdd}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=lML10g lab=seg10}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=lML10b lab=drv_out}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=lML10k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=ML11
L=0.6
W=26.4
nf=22
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lML11t lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lML11g lab=seg11}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lML11b lab=drv_out}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lML11k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=ML12
L=0.6
W=36
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lML12t lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lML12g lab=seg12}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lML12b lab=drv_out}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lML12k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=ML13
L=0.6
W=4.8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lML13t lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lML13g lab=seg13}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lML13b lab=drv_out}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lML13k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=ML14
L=0.6
W=39.6
nf=33
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lML14t lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lML14g lab=seg14}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lML14b lab=drv_out}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lML14k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=ML15
L=0.6
W=138
nf=115
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=lML15t lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lML15g lab=seg15}
C {devices/lab_pin.sym} 2020 30 0 1 {name=lML15b lab=drv_out}
C {devices/lab_pin.sym} 2020 0 0 1 {name=lML15k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=ML0
L=0.6
W=26.4
nf=22
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=lML0t lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=lML0g lab=seg0}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=lML0b lab=drv_out}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=lML0k lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M4
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=lM4d lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=lM4g lab=bias_en}
C {devices/lab_pin.sym} 320 -370 0 1 {name=lM4s lab=idrv}
C {devices/lab_pin.sym} 320 -400 0 1 {name=lM4b lab=vdd}
T {driver off: the source gate to vdd} 390 -410 0 0 0.2 0.2 {}
