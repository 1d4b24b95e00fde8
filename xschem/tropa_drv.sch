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
W=320
nf=32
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
C {devices/lab_pin.sym} 320 220 0 1 {name=l15 lab=drv_out}
C {devices/lab_pin.sym} 280 250 0 0 {name=l16 lab=gate}
C {devices/lab_pin.sym} 320 280 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 320 250 0 1 {name=l18 lab=vss}
T {gm above 40 mS at every corner and linear enough at the ss hot corner} 390 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 150 0 0 {name=R1
W=5.73
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 120 0 0 {name=l19 lab=drv_out}
C {devices/lab_pin.sym} 150 180 0 0 {name=l20 lab=gate}
C {devices/lab_pin.sym} 130 150 0 0 {name=l21 lab=vss}
T {Rf 158 ohm, sets the real part of the input and the drain's DC level at the gate's} 190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 250 0 0 {name=R2
W=5.73
L=1.89
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 220 0 0 {name=l22 lab=hdr}
C {devices/lab_pin.sym} 700 280 0 0 {name=l23 lab=drv_out}
C {devices/lab_pin.sym} 680 250 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 250 0 0 {name=R3
W=5.73
L=1.89
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 220 0 0 {name=l25 lab=hdr}
C {devices/lab_pin.sym} 780 280 0 0 {name=l26 lab=drv_out}
C {devices/lab_pin.sym} 760 250 0 0 {name=l27 lab=vss}
T {RL 90 ohm as two of 180 ohm, each long enough to draw} 700 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M2
L=0.25
W=16
nf=4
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
C {devices/lab_pin.sym} 320 -280 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l29 lab=idrv}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l30 lab=idrv}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l31 lab=vdd}
T {diode for the copy of iref from the bias, fingers as in the source} 390 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3
L=0.25
W=2720
nf=680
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l33 lab=idrv}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l34 lab=hdr}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l35 lab=vdd}
T {170 x the reference, 7 mA, which the compression rows need at ss hot; L 0.25 holds the ratio yet leaves headroom at 1.62 V} 390 -110 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l37 lab=bias_en}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l38 lab=idrv}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l39 lab=vdd}
T {driver off: the source's gate to vdd} 390 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l40 lab=hdr}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -100 0 0 {name=C9 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l42 lab=hdr}
C {devices/lab_pin.sym} 780 -70 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -100 0 0 {name=C10 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -130 0 0 {name=l44 lab=hdr}
C {devices/lab_pin.sym} 860 -70 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -100 0 0 {name=C11 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -130 0 0 {name=l46 lab=hdr}
C {devices/lab_pin.sym} 940 -70 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -100 0 0 {name=C12 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l48 lab=hdr}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=C13 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l50 lab=hdr}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l51 lab=vss}
T {10.8 pF, the AC ground at the top of RL} 700 -40 0 0 0.2 0.2 {}
