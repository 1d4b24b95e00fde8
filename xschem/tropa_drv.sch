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
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=seg1}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=seg2}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=seg3}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=seg4}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=seg5}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=seg7}
C {devices/ipin.sym} -400 -40 0 0 {name=p13 lab=seg8}
C {devices/ipin.sym} -400 -10 0 0 {name=p14 lab=seg11}
C {devices/ipin.sym} -400 20 0 0 {name=p15 lab=seg13}
C {devices/ipin.sym} -400 50 0 0 {name=p16 lab=seg14}
C {devices/ipin.sym} -400 80 0 0 {name=p17 lab=seg15}
C {devices/ipin.sym} -400 110 0 0 {name=p18 lab=step12_n}
C {devices/ipin.sym} -400 140 0 0 {name=p19 lab=step10_n}
C {devices/ipin.sym} -400 170 0 0 {name=p20 lab=step9_n}
C {devices/ipin.sym} -400 200 0 0 {name=p21 lab=step6_n}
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
T {Rf 240 ohm, the feedback from code 12 up: it sets the input's real part and holds the drain at the gate's DC level} 190 140 0 0 0.2 0.2 {}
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
T {the load, 432 um in all, 90 x the diode at code 15 (4.5 mA): it takes none of the signal current that a resistor would. L of 0.6 um lets a segment's gate settle within 100 ns of its step and holds the ratio within 9 % over the corners. Eleven segments of 1.2 um fingers follow the ramp codes, about 1.5 dB of output a code; codes 6, 9, 10 and 12 take out a feedback leg instead} 1200 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=ML1
L=0.6
W=44.4
nf=37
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
C {devices/lab_pin.sym} 1420 -330 0 1 {name=lML2t lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=lML2g lab=seg2}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=lML2b lab=drv_out}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=lML2k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=ML3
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
C {devices/lab_pin.sym} 1620 -330 0 1 {name=lML3t lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=lML3g lab=seg3}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=lML3b lab=drv_out}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=lML3k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=ML4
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
C {devices/lab_pin.sym} 1820 -330 0 1 {name=lML4t lab=vdd}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=lML4g lab=seg4}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=lML4b lab=drv_out}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=lML4k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=ML5
L=0.6
W=14.4
nf=12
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 0 {name=ML7
L=0.6
W=18
nf=15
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
W=22.8
nf=19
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=ML11
L=0.6
W=32.4
nf=27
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=lML0t lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=lML0g lab=idrv}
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
T {always on, 84 um: with every leg in, Rf is 142 ohm at code 0, and this segment's gm nearly cancels the drive that reaches drv_out through it, so code 0 lies 40 dB or more below code 15} 800 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 520 0 0 {name=RL12
W=2.85
L=8.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 490 0 0 {name=lRL12a lab=drv_out}
C {devices/lab_pin.sym} 150 550 0 0 {name=lRL12b lab=leg12}
C {devices/lab_pin.sym} 130 520 0 0 {name=lRL12k lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 620 0 0 {name=MS12
L=0.15
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 300 590 0 1 {name=lMS12d lab=leg12}
C {devices/lab_pin.sym} 260 620 0 0 {name=lMS12g lab=step12_n}
C {devices/lab_pin.sym} 300 650 0 1 {name=lMS12s lab=gate}
C {devices/lab_pin.sym} 300 620 0 1 {name=lMS12b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 520 0 0 {name=RL10
W=2.85
L=11.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 550 490 0 0 {name=lRL10a lab=drv_out}
C {devices/lab_pin.sym} 550 550 0 0 {name=lRL10b lab=leg10}
C {devices/lab_pin.sym} 530 520 0 0 {name=lRL10k lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 620 0 0 {name=MS10
L=0.15
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 590 0 1 {name=lMS10d lab=leg10}
C {devices/lab_pin.sym} 660 620 0 0 {name=lMS10g lab=step10_n}
C {devices/lab_pin.sym} 700 650 0 1 {name=lMS10s lab=gate}
C {devices/lab_pin.sym} 700 620 0 1 {name=lMS10b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 950 520 0 0 {name=RL9
W=2.85
L=11.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 950 490 0 0 {name=lRL9a lab=drv_out}
C {devices/lab_pin.sym} 950 550 0 0 {name=lRL9b lab=leg9}
C {devices/lab_pin.sym} 930 520 0 0 {name=lRL9k lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 620 0 0 {name=MS9
L=0.15
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 590 0 1 {name=lMS9d lab=leg9}
C {devices/lab_pin.sym} 1060 620 0 0 {name=lMS9g lab=step9_n}
C {devices/lab_pin.sym} 1100 650 0 1 {name=lMS9s lab=gate}
C {devices/lab_pin.sym} 1100 620 0 1 {name=lMS9b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 520 0 0 {name=RL6
W=2.85
L=11.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1350 490 0 0 {name=lRL6a lab=drv_out}
C {devices/lab_pin.sym} 1350 550 0 0 {name=lRL6b lab=leg6}
C {devices/lab_pin.sym} 1330 520 0 0 {name=lRL6k lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 620 0 0 {name=MS6
L=0.15
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 590 0 1 {name=lMS6d lab=leg6}
C {devices/lab_pin.sym} 1460 620 0 0 {name=lMS6g lab=step6_n}
C {devices/lab_pin.sym} 1500 650 0 1 {name=lMS6s lab=gate}
C {devices/lab_pin.sym} 1500 620 0 1 {name=lMS6b lab=vss}
T {feedback legs: the ramp lowers the driver's current and with it its gm, so the input resistance, about (Rf + RL) / (1 + gm RL), would rise at the lower pwr ceilings. A leg is in below its code, and Rf falls to about 199, 157 and 142 ohm at codes 11, 8 and 5 (tt, switches included), which holds S11 at -10 dB or better there} 0 420 0 0 0.2 0.2 {}
T {RL12 1.08 kohm, the others 1.40 kohm: the leg of code 12 alone holds the match at code 11, where the load is already at its full width below code 13} 0 450 0 0 0.2 0.2 {}
T {res_high_po 2.85 um wide, so that its own capacitance stays small, and the switch on the gate side, where the swing is smallest} 150 700 0 0 0.2 0.2 {}
T {switch: low threshold, because its source sits at the gate's 0.66 to 0.80 V and vdd leaves it 0.8 V of drive at ss cold (550 ohm there, 40 ohm at ff). 20 um: each one costs code 15 about 0.04 dB through its capacitance behind the leg} 150 730 0 0 0.2 0.2 {}
