v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=rf_in}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=bias_en_n}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=drv_out}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=75 L=75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l6 lab=rf_in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l7 lab=gate}
T {Cin 11 pF, 6 ohm at 2.45 GHz} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 170 0 1 {name=l8 lab=drv_out}
C {devices/lab_pin.sym} 280 200 0 0 {name=l9 lab=gate}
C {devices/lab_pin.sym} 320 230 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l11 lab=vss}
T {gm above 40 mS and linear enough for the ss hot corner} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R1
W=5.73
L=0.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l12 lab=hdr}
C {devices/lab_pin.sym} 500 30 0 0 {name=l13 lab=drv_out}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 lab=vss}
T {RL 90 ohm with its contacts} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 100 0 0 {name=R2
W=5.73
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 70 0 0 {name=l15 lab=drv_out}
C {devices/lab_pin.sym} 150 130 0 0 {name=l16 lab=gate}
C {devices/lab_pin.sym} 130 100 0 0 {name=l17 lab=vss}
T {Rf 158 ohm, sets the real part of the input} 190 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M2
L=0.15
W=120
nf=24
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
C {devices/lab_pin.sym} 320 -170 0 1 {name=l18 lab=hdr}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l19 lab=bias_en_n}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l21 lab=vdd}
T {header, under 50 mV at 8 mA} 360 -210 0 0 0.2 0.2 {}
