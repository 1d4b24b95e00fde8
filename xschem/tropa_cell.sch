v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one of sixteen unit cells; group A and group B share this cell} 0 -300 0 0 0.3 0.3 {}
T {thick cascode, 48 um: its Vgs at the peak current sets the headroom at the drain trough} 380 -60 0 0 0.2 0.2 {}
T {thin common source: 16 fingers of 2 um, 25 uA a finger quiescent from the replica} 380 120 0 0 0.2 0.2 {}
T {Cg 0.15 pF: the cascode gate follows about 13 % of the drain swing, which balances the thin and thick stress margins} -20 180 0 0 0.2 0.2 {}
T {Rg isolates the cascode gate from vcg at RF, 20 kohm against 0.15 pF, and settles in 3 ns} -20 -140 0 0 0.2 0.2 {}
T {gate stopper, 100 ohm at 0.51 um, the shortest body that Magic's rules pass: without it the drawn drain-to-mid coupling gives the drain a negative resistance above 7 GHz} 380 -170 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -240 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 -200 0 0 {name=p2 lab=g}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=vcg}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 0 0 0 {name=M2
L=0.5
W=48
nf=8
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
C {devices/lab_pin.sym} 360 -30 0 1 {name=l1 lab=d}
C {devices/lab_pin.sym} 320 0 0 0 {name=l2 lab=cg}
C {devices/lab_pin.sym} 360 30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 360 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=M1
L=0.15
W=32
nf=16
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
C {devices/lab_pin.sym} 360 130 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 320 160 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 360 190 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 360 160 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C1 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 100 130 0 0 {name=l10 lab=cg_cap}
C {sky130_fd_pr/res_high_po.sym} 100 -60 0 0 {name=R1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l11 lab=vcg}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l12 lab=cg_cap}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 340 -120 0 0 {name=R2
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l14 lab=cg_cap}
C {devices/lab_pin.sym} 340 -90 0 0 {name=l15 lab=cg}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l16 lab=vss}
