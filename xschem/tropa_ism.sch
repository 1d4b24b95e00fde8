v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=drv_out}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=vbias_a}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vbias_b}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=high_en_n}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=gate_a}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=gate_b}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l8 lab=drv_out}
C {devices/lab_pin.sym} 0 30 0 0 {name=l9 lab=gate_a}
T {Cs 0.47 pF, steps the driver's load up to the gates of the extracted core} 40 -10 0 0 0.2 0.2 {}
C {devices/ind.sym} 200 0 0 0 {name=L1 value=5.0n m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l10 lab=gate_a}
C {devices/lab_pin.sym} 200 30 0 0 {name=l11 lab=li_loss}
T {Li 5.0 nH, near resonance with the gates, so the driver sees 250 ohm at tt and puts more of its current into the gates than into Rf} 240 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 200 100 0 0 {name=R1 value=7.70 m=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l12 lab=li_loss}
C {devices/lab_pin.sym} 200 130 0 0 {name=l13 lab=vbias_a}
T {Li loss, Q of 10 at 2.45 GHz} 240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l14 lab=gate_a}
C {devices/lab_pin.sym} 400 30 0 0 {name=l15 lab=gate_b}
T {Cb 0.41 pF, about group B's gate load: a larger Cb lands across gate_a in the low range and detunes it, so the drop passes 8 dB} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2
W=0.35
L=5.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l16 lab=vbias_b}
C {devices/lab_pin.sym} 600 30 0 0 {name=l17 lab=gate_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=vss}
T {Rb 5.7 kohm, far above the 130 ohm of gate_b's load at 2.45 GHz, so gate_b recovers within a few ns once the shunt opens} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=M1
L=0.5
W=150
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 70 0 1 {name=l19 lab=gate_b}
C {devices/lab_pin.sym} 780 100 0 0 {name=l20 lab=high_en_n}
C {devices/lab_pin.sym} 820 130 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l22 lab=vss}
T {thick shunt, 150 um: holds gate_b at vss for RF in the low range, within 0.15 V of swing} 860 90 0 0 0.2 0.2 {}
