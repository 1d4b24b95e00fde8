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
L=1
W=8
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M3
L=1
W=720
nf=180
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=lM3d lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=lM3g lab=idrv}
C {devices/lab_pin.sym} 320 -70 0 1 {name=lM3s lab=drv_out}
C {devices/lab_pin.sym} 320 -100 0 1 {name=lM3b lab=vdd}
T {the load, 90 x the diode, 4.5 mA: it takes none of the signal current that a resistor would, and keeps 0.76 V at 1.62 V; L of 1 um holds the ratio within 6 % and its gate area decouples idrv} 390 -110 0 0 0.2 0.2 {}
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
