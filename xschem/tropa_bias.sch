v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica-mirror bias: vbias_a, vbias_b and the cascode-gate reference vcg} 0 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -480 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -300 -440 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -400 0 0 {name=p3 lab=vdd_pa}
C {devices/iopin.sym} -300 -360 0 0 {name=p4 lab=vss}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=bias_en}
C {devices/ipin.sym} -300 -280 0 0 {name=p6 lab=bias_en_n}
C {devices/ipin.sym} -300 -240 0 0 {name=p7 lab=high_en}
C {devices/ipin.sym} -300 -200 0 0 {name=p8 lab=high_en_n}
C {devices/opin.sym} -300 -160 0 0 {name=p9 lab=vbias_a}
C {devices/opin.sym} -300 -120 0 0 {name=p10 lab=vbias_b}
C {devices/opin.sym} -300 -80 0 0 {name=p11 lab=vcg}
T {high_en is not used inside: both pull-downs of vbias_b take complements} -340 -20 0 0 0.2 0.2 {}
T {reference mirror} 0 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -380 0 0 {name=M1
L=1
W=16
nf=4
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
C {devices/lab_pin.sym} 80 -410 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 80 -350 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 40 -380 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 80 -380 0 1 {name=l4 lab=vss}
T {iref diode, always on so that iref keeps its path while the bias is off} 150 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -240 0 0 {name=M2
L=1
W=16
nf=4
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
C {devices/lab_pin.sym} 80 -270 0 1 {name=l5 lab=mirror_a}
C {devices/lab_pin.sym} 80 -210 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 40 -240 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 80 -240 0 1 {name=l8 lab=vss}
T {copy of iref for the vcg generator} 150 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -100 0 0 {name=M3
L=0.5
W=10
nf=2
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
C {devices/lab_pin.sym} 80 -130 0 1 {name=l9 lab=ref_a}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l10 lab=mirror_a}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l11 lab=bias_en}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l12 lab=vss}
T {enable: a thick cascode on bias_en, so no thin gate holds vdd against vss} 150 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 40 0 0 {name=M4
L=1
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 80 10 0 1 {name=l13 lab=vdd_pa}
C {devices/lab_pin.sym} 80 70 0 1 {name=l14 lab=ref_a}
C {devices/lab_pin.sym} 40 40 0 0 {name=l15 lab=ref_a}
C {devices/lab_pin.sym} 80 40 0 1 {name=l16 lab=vdd_pa}
T {reference of the vdd_pa mirrors} 150 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 180 0 0 {name=M8
L=1
W=16
nf=4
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
C {devices/lab_pin.sym} 80 150 0 1 {name=l17 lab=mirror_b}
C {devices/lab_pin.sym} 80 210 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 40 180 0 0 {name=l19 lab=iref}
C {devices/lab_pin.sym} 80 180 0 1 {name=l20 lab=vss}
T {copy of iref for the replica} 150 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 320 0 0 {name=M9
L=0.5
W=6
nf=1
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
C {devices/lab_pin.sym} 80 290 0 1 {name=l21 lab=ref_b}
C {devices/lab_pin.sym} 80 350 0 1 {name=l22 lab=mirror_b}
C {devices/lab_pin.sym} 40 320 0 0 {name=l23 lab=vcg}
C {devices/lab_pin.sym} 80 320 0 1 {name=l24 lab=vss}
T {gated by vcg, so the replica is fed only once its cascode can conduct} 150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 460 0 0 {name=M10
L=1
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 80 430 0 1 {name=l25 lab=vdd_pa}
C {devices/lab_pin.sym} 80 490 0 1 {name=l26 lab=ref_b}
C {devices/lab_pin.sym} 40 460 0 0 {name=l27 lab=ref_b}
C {devices/lab_pin.sym} 80 460 0 1 {name=l28 lab=vdd_pa}
T {reference of the replica feed} 150 450 0 0 0.2 0.2 {}
T {cascode-gate reference} 760 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -380 0 0 {name=M5
L=1
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -410 0 1 {name=l29 lab=vdd_pa}
C {devices/lab_pin.sym} 840 -350 0 1 {name=l30 lab=vcg}
C {devices/lab_pin.sym} 800 -380 0 0 {name=l31 lab=ref_a}
C {devices/lab_pin.sym} 840 -380 0 1 {name=l32 lab=vdd_pa}
T {twice iref into the diode} 910 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 -240 0 0 {name=M6
L=0.5
W=12
nf=2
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
C {devices/lab_pin.sym} 840 -270 0 1 {name=l33 lab=vcg}
C {devices/lab_pin.sym} 840 -210 0 1 {name=l34 lab=mid_ref}
C {devices/lab_pin.sym} 800 -240 0 0 {name=l35 lab=vcg}
C {devices/lab_pin.sym} 840 -240 0 1 {name=l36 lab=vss}
T {two cascode fingers at 50 uA each: vcg is mid_ref plus the cell's own cascode Vgs} 910 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -100 0 0 {name=R1
W=1.41
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l37 lab=mid_ref}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l39 lab=vss}
T {holds the diode source at the target mid node, 1.0 V at 100 uA} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 40 0 0 {name=M7
L=0.5
W=1
nf=1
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
C {devices/lab_pin.sym} 840 10 0 1 {name=l40 lab=vcg}
C {devices/lab_pin.sym} 840 70 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 800 40 0 0 {name=l42 lab=bias_en_n}
C {devices/lab_pin.sym} 840 40 0 1 {name=l43 lab=vss}
T {vcg off} 910 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 180 0 0 {name=C1 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 820 150 0 0 {name=l44 lab=vcg}
C {devices/lab_pin.sym} 820 210 0 0 {name=l45 lab=vss}
T {1.25 pF, the cells' own Cg do the rest} 850 170 0 0 0.2 0.2 {}
T {replica of one cell, 1:4} 1520 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -380 0 0 {name=M11
L=1
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -410 0 1 {name=l46 lab=vdd_pa}
C {devices/lab_pin.sym} 1600 -350 0 1 {name=l47 lab=replica_d}
C {devices/lab_pin.sym} 1560 -380 0 0 {name=l48 lab=ref_b}
C {devices/lab_pin.sym} 1600 -380 0 1 {name=l49 lab=vdd_pa}
T {100 uA into the replica} 1670 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 -240 0 0 {name=M12
L=0.5
W=12
nf=2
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
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l50 lab=replica_d}
C {devices/lab_pin.sym} 1600 -210 0 1 {name=l51 lab=replica_mid}
C {devices/lab_pin.sym} 1560 -240 0 0 {name=l52 lab=vcg}
C {devices/lab_pin.sym} 1600 -240 0 1 {name=l53 lab=vss}
T {cascode replica, 50 uA a finger as in the cell} 1670 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -100 0 0 {name=M13
L=0.15
W=8
nf=4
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
C {devices/lab_pin.sym} 1600 -130 0 1 {name=l54 lab=replica_mid}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l56 lab=vbias}
C {devices/lab_pin.sym} 1600 -100 0 1 {name=l57 lab=vss}
T {lower replica, four 2 um fingers at 25 uA: ngspice bins on total width, so 8 um keeps the cell's bin} 1670 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 40 0 0 {name=M14
L=0.5
W=8
nf=2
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
C {devices/lab_pin.sym} 1600 10 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l59 lab=vbias}
C {devices/lab_pin.sym} 1560 40 0 0 {name=l60 lab=replica_d}
C {devices/lab_pin.sym} 1600 40 0 1 {name=l61 lab=vss}
T {follower closes the loop on replica_d and keeps the cascode replica saturated} 1670 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 180 0 0 {name=M15
L=1
W=16
nf=4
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
C {devices/lab_pin.sym} 1600 150 0 1 {name=l62 lab=vbias}
C {devices/lab_pin.sym} 1600 210 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1560 180 0 0 {name=l64 lab=iref}
C {devices/lab_pin.sym} 1600 180 0 1 {name=l65 lab=vss}
T {follower load} 1670 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 320 0 0 {name=M16
L=0.5
W=1
nf=1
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
C {devices/lab_pin.sym} 1600 290 0 1 {name=l66 lab=replica_d}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1560 320 0 0 {name=l68 lab=bias_en_n}
C {devices/lab_pin.sym} 1600 320 0 1 {name=l69 lab=vss}
T {loop off} 1670 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 460 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l70 lab=replica_d}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l71 lab=vss}
T {0.8 pF, dominant pole of the loop} 1610 450 0 0 0.2 0.2 {}
T {outputs} 2300 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2360 -380 0 0 {name=R2
W=0.69
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2360 -410 0 0 {name=l72 lab=vbias}
C {devices/lab_pin.sym} 2360 -350 0 0 {name=l73 lab=vbias_a}
C {devices/lab_pin.sym} 2340 -380 0 0 {name=l74 lab=vss}
T {5 kohm keeps the decoupling out of the loop} 2400 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -240 0 0 {name=C3 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -270 0 0 {name=l75 lab=vbias_a}
C {devices/lab_pin.sym} 2500 -210 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -240 0 0 {name=C4 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -270 0 0 {name=l77 lab=vbias_a}
C {devices/lab_pin.sym} 2580 -210 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 -240 0 0 {name=C5 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -270 0 0 {name=l79 lab=vbias_a}
C {devices/lab_pin.sym} 2660 -210 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 -240 0 0 {name=C6 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -270 0 0 {name=l81 lab=vbias_a}
C {devices/lab_pin.sym} 2740 -210 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -240 0 0 {name=C7 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -270 0 0 {name=l83 lab=vbias_a}
C {devices/lab_pin.sym} 2820 -210 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -240 0 0 {name=C8 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -270 0 0 {name=l85 lab=vbias_a}
C {devices/lab_pin.sym} 2900 -210 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 -240 0 0 {name=C9 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -270 0 0 {name=l87 lab=vbias_a}
C {devices/lab_pin.sym} 2980 -210 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 -240 0 0 {name=C10 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3060 -270 0 0 {name=l89 lab=vbias_a}
C {devices/lab_pin.sym} 3060 -210 0 0 {name=l90 lab=vss}
T {10 pF, so the end of the interstage's shunt inductor is a low impedance at 2.45 GHz} 2500 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 -100 0 0 {name=M17
L=0.5
W=1
nf=1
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
C {devices/lab_pin.sym} 2380 -130 0 1 {name=l91 lab=vbias_a}
C {devices/lab_pin.sym} 2380 -70 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2340 -100 0 0 {name=l93 lab=bias_en_n}
C {devices/lab_pin.sym} 2380 -100 0 1 {name=l94 lab=vss}
T {vbias_a off} 2450 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2360 60 0 0 {name=R3
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l95 lab=vbias}
C {devices/lab_pin.sym} 2360 90 0 0 {name=l96 lab=vbias_b}
C {devices/lab_pin.sym} 2340 60 0 0 {name=l97 lab=vss}
T {50 kohm, so the pull-downs of the low range draw 16 uA} 2400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 60 0 0 {name=C11 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l98 lab=vbias_b}
C {devices/lab_pin.sym} 2500 90 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 200 0 0 {name=M18
L=0.5
W=2
nf=1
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
C {devices/lab_pin.sym} 2380 170 0 1 {name=l100 lab=vbias_b}
C {devices/lab_pin.sym} 2380 230 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2340 200 0 0 {name=l102 lab=high_en_n}
C {devices/lab_pin.sym} 2380 200 0 1 {name=l103 lab=vss}
T {vbias_b off in the low range} 2450 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 340 0 0 {name=M19
L=0.5
W=2
nf=1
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
C {devices/lab_pin.sym} 2380 310 0 1 {name=l104 lab=vbias_b}
C {devices/lab_pin.sym} 2380 370 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2340 340 0 0 {name=l106 lab=bias_en_n}
C {devices/lab_pin.sym} 2380 340 0 1 {name=l107 lab=vss}
T {vbias_b off with the bias} 2450 330 0 0 0.2 0.2 {}
T {low-range mid target} 3000 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -300 0 0 {name=R9
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 -330 0 0 {name=l901 lab=mid_ref}
C {devices/lab_pin.sym} 3000 -270 0 0 {name=l902 lab=mid_low}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l903 lab=vss}
T {with R1 sets mid_ref near 0.7 V in the low range} 3040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -150 0 0 {name=M40
L=0.5
W=4
nf=1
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
C {devices/lab_pin.sym} 3020 -180 0 1 {name=l904 lab=mid_low}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l905 lab=high_en_n}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l906 lab=vss}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l907 lab=vss}
T {lowers vcg in the low range, so the idle mid nodes of cells 8 to 15 stay clear of 1.95 V} 3060 -160 0 0 0.2 0.2 {}
