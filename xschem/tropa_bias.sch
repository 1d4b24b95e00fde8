v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica-mirror bias: vbias_a, vbias_b, the cascode-gate reference vcg and the driver's reference current} 0 -560 0 0 0.3 0.3 {}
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
C {devices/iopin.sym} -300 -40 0 0 {name=p12 lab=idrv}
C {devices/iopin.sym} -300 0 0 0 {name=p13 lab=ireplica}
T {high_en is not used inside} -340 40 0 0 0.2 0.2 {}
T {reference mirrors} 0 -480 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 40 -380 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 80 -350 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 80 -380 0 1 {name=l4 lab=vss}
T {iref diode, always on so that iref keeps its path while the bias is off} 150 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -240 0 0 {name=M2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -270 0 1 {name=l5 lab=mirror_a}
C {devices/lab_pin.sym} 40 -240 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 80 -210 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 80 -240 0 1 {name=l8 lab=vss}
T {half of iref for the vcg generator} 150 -250 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 40 -100 0 0 {name=l10 lab=bias_en}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l11 lab=mirror_a}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l12 lab=vss}
T {enable: a thick cascode on bias_en, so no thin gate holds vdd against vss} 150 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 40 0 0 {name=M4
L=1
W=16
nf=2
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
C {devices/lab_pin.sym} 40 40 0 0 {name=l14 lab=ref_a}
C {devices/lab_pin.sym} 80 70 0 1 {name=l15 lab=ref_a}
C {devices/lab_pin.sym} 80 40 0 1 {name=l16 lab=vdd_pa}
T {reference of the generator, 25 uA} 150 30 0 0 0.2 0.2 {}
T {the replica feed comes from the ramp DAC (tropa_ramp), 12.5 to 50 uA into ireplica} 150 170 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 40 320 0 0 {name=l22 lab=vcg}
C {devices/lab_pin.sym} 80 350 0 1 {name=l23 lab=ireplica}
C {devices/lab_pin.sym} 80 320 0 1 {name=l24 lab=vss}
T {gated by vcg, so the replica is fed only once its cascode can conduct} 150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 460 0 0 {name=M10
L=1
W=48
nf=12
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
C {devices/lab_pin.sym} 40 460 0 0 {name=l26 lab=ref_b}
C {devices/lab_pin.sym} 80 490 0 1 {name=l27 lab=ref_b}
C {devices/lab_pin.sym} 80 460 0 1 {name=l28 lab=vdd_pa}
T {reference of the replica feed, 50 uA at code 15, in 4 um fingers like its copy} 150 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 600 0 0 {name=M20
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
C {devices/lab_pin.sym} 80 570 0 1 {name=l29 lab=mirror_d}
C {devices/lab_pin.sym} 40 600 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 80 630 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 80 600 0 1 {name=l32 lab=vss}
T {copy of iref for the driver} 150 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 740 0 0 {name=M21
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
C {devices/lab_pin.sym} 80 710 0 1 {name=l33 lab=idrv}
C {devices/lab_pin.sym} 40 740 0 0 {name=l34 lab=bias_en}
C {devices/lab_pin.sym} 80 770 0 1 {name=l35 lab=mirror_d}
C {devices/lab_pin.sym} 80 740 0 1 {name=l36 lab=vss}
T {enable, thick because the driver pulls idrv to vdd while it is off} 150 730 0 0 0.2 0.2 {}
T {cascode-gate reference} 760 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -380 0 0 {name=M5
L=1
W=192
nf=24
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
C {devices/lab_pin.sym} 840 -410 0 1 {name=l37 lab=vdd_pa}
C {devices/lab_pin.sym} 800 -380 0 0 {name=l38 lab=ref_a}
C {devices/lab_pin.sym} 840 -350 0 1 {name=l39 lab=vcg}
C {devices/lab_pin.sym} 840 -380 0 1 {name=l40 lab=vdd_pa}
T {12 x the reference, 300 uA, so that vcg settles within 50 ns of a range change} 910 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 -240 0 0 {name=M6
L=0.5
W=36
nf=6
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
C {devices/lab_pin.sym} 840 -270 0 1 {name=l41 lab=vcg}
C {devices/lab_pin.sym} 800 -240 0 0 {name=l42 lab=vcg}
C {devices/lab_pin.sym} 840 -210 0 1 {name=l43 lab=mid_ref}
C {devices/lab_pin.sym} 840 -240 0 1 {name=l44 lab=vss}
T {6 of the cell's 6 um cascode fingers at 50 uA each: vcg is mid_ref plus the cascode's own Vgs with its body effect} 910 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=M22
L=2
W=14
nf=7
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
C {devices/lab_pin.sym} 840 -130 0 1 {name=l45 lab=mid_ref}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l46 lab=mid_ref}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l48 lab=vss}
T {high-range mid-node target, 1.2 V: a thin diode at a set density, so no resistor corner reaches it; 0.2 V above the first cut to take stress off the thick device} 910 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 40 0 0 {name=M23
L=1
W=300
nf=75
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
C {devices/lab_pin.sym} 840 10 0 1 {name=l49 lab=mid_ref}
C {devices/lab_pin.sym} 800 40 0 0 {name=l50 lab=mid_ref}
C {devices/lab_pin.sym} 840 70 0 1 {name=l51 lab=mid_low}
C {devices/lab_pin.sym} 840 40 0 1 {name=l52 lab=vss}
T {low-range target, 0.7 V: a wide diode in parallel, sized so that the idle cells' thin devices keep the same margin as the thick ones} 910 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 180 0 0 {name=M24
L=0.5
W=36
nf=9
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
C {devices/lab_pin.sym} 840 150 0 1 {name=l53 lab=mid_low}
C {devices/lab_pin.sym} 800 180 0 0 {name=l54 lab=high_en_n}
C {devices/lab_pin.sym} 840 210 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 840 180 0 1 {name=l56 lab=vss}
T {low range: lowers vcg so that the idle mid nodes of cells 8 to 15 stay clear of 1.95 V} 910 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 320 0 0 {name=M7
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
C {devices/lab_pin.sym} 840 290 0 1 {name=l57 lab=vcg}
C {devices/lab_pin.sym} 800 320 0 0 {name=l58 lab=bias_en_n}
C {devices/lab_pin.sym} 840 350 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 840 320 0 1 {name=l60 lab=vss}
T {vcg off} 910 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 460 0 0 {name=C1 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l61 lab=vcg}
C {devices/lab_pin.sym} 820 490 0 0 {name=l62 lab=vss}
T {1.25 pF, the cells' own Cg do the rest} 850 450 0 0 0.2 0.2 {}
T {replica of one cell, 1:8} 1520 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -380 0 0 {name=M11
L=1
W=44
nf=11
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
C {devices/lab_pin.sym} 1600 -410 0 1 {name=l63 lab=vdd_pa}
C {devices/lab_pin.sym} 1560 -380 0 0 {name=l64 lab=ref_b}
C {devices/lab_pin.sym} 1600 -350 0 1 {name=l65 lab=replica_d}
C {devices/lab_pin.sym} 1600 -380 0 1 {name=l66 lab=vdd_pa}
T {11 of the reference diode's 12 fingers, 46 uA into the replica at code 15, as the 25 uA copy gave it before the ramp DAC: the cells draw 6.1 mA at tt, under their 6.4 mA budget, and run deeper in class AB for PAE} 1670 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 -240 0 0 {name=M12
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
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l67 lab=replica_d}
C {devices/lab_pin.sym} 1560 -240 0 0 {name=l68 lab=vcg}
C {devices/lab_pin.sym} 1600 -210 0 1 {name=l69 lab=replica_mid}
C {devices/lab_pin.sym} 1600 -240 0 1 {name=l70 lab=vss}
T {cascode replica, one of the cell's eight 6 um fingers} 1670 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -100 0 0 {name=M13
L=0.15
W=4
nf=2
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
C {devices/lab_pin.sym} 1600 -130 0 1 {name=l71 lab=replica_mid}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l72 lab=vbias}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1600 -100 0 1 {name=l74 lab=vss}
T {lower replica, two of the cell's sixteen 2 um fingers; ngspice in hsa mode bins by the width of a finger} 1670 -110 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1600 10 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1560 40 0 0 {name=l76 lab=replica_d}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l77 lab=vbias}
C {devices/lab_pin.sym} 1600 40 0 1 {name=l78 lab=vss}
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
C {devices/lab_pin.sym} 1600 150 0 1 {name=l79 lab=vbias}
C {devices/lab_pin.sym} 1560 180 0 0 {name=l80 lab=iref}
C {devices/lab_pin.sym} 1600 210 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1600 180 0 1 {name=l82 lab=vss}
T {follower load, 50 uA} 1670 170 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1600 290 0 1 {name=l83 lab=replica_d}
C {devices/lab_pin.sym} 1560 320 0 0 {name=l84 lab=bias_en_n}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1600 320 0 1 {name=l86 lab=vss}
T {loop off} 1670 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 460 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l87 lab=replica_d}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l88 lab=vss}
T {0.2 pF, dominant pole of the loop, small so that the replica follows a code step at its 2.5 uA floor within 100 ns} 1610 450 0 0 0.2 0.2 {}
T {outputs, each a copy of the loop's follower, so that their decoupling and loads stay out of the loop} 2300 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 -380 0 0 {name=M25
L=0.5
W=16
nf=4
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
C {devices/lab_pin.sym} 2380 -410 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2340 -380 0 0 {name=l90 lab=replica_d}
C {devices/lab_pin.sym} 2380 -350 0 1 {name=l91 lab=vbias_a}
C {devices/lab_pin.sym} 2380 -380 0 1 {name=l92 lab=vss}
T {2 x the loop's follower at 2 x its current} 2450 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -240 0 0 {name=M26
L=1
W=32
nf=8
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
C {devices/lab_pin.sym} 2380 -270 0 1 {name=l93 lab=vbias_a}
C {devices/lab_pin.sym} 2340 -240 0 0 {name=l94 lab=iref}
C {devices/lab_pin.sym} 2380 -210 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2380 -240 0 1 {name=l96 lab=vss}
T {follower load, 100 uA} 2450 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -100 0 0 {name=C3 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -130 0 0 {name=l97 lab=vbias_a}
C {devices/lab_pin.sym} 2500 -70 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -100 0 0 {name=C4 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -130 0 0 {name=l99 lab=vbias_a}
C {devices/lab_pin.sym} 2580 -70 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 -100 0 0 {name=C5 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -130 0 0 {name=l101 lab=vbias_a}
C {devices/lab_pin.sym} 2660 -70 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 -100 0 0 {name=C6 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -130 0 0 {name=l103 lab=vbias_a}
C {devices/lab_pin.sym} 2740 -70 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -100 0 0 {name=C7 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 0 {name=l105 lab=vbias_a}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -100 0 0 {name=C8 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -130 0 0 {name=l107 lab=vbias_a}
C {devices/lab_pin.sym} 2900 -70 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 -100 0 0 {name=C9 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -130 0 0 {name=l109 lab=vbias_a}
C {devices/lab_pin.sym} 2980 -70 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 -100 0 0 {name=C10 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3060 -130 0 0 {name=l111 lab=vbias_a}
C {devices/lab_pin.sym} 3060 -70 0 0 {name=l112 lab=vss}
T {10 pF, so the end of the interstage's shunt inductor is a low impedance at 2.45 GHz} 2500 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 40 0 0 {name=M17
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
C {devices/lab_pin.sym} 2380 10 0 1 {name=l113 lab=vbias_a}
C {devices/lab_pin.sym} 2340 40 0 0 {name=l114 lab=bias_en_n}
C {devices/lab_pin.sym} 2380 70 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2380 40 0 1 {name=l116 lab=vss}
T {vbias_a off} 2450 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 180 0 0 {name=M27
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
C {devices/lab_pin.sym} 2380 150 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2340 180 0 0 {name=l118 lab=replica_d}
C {devices/lab_pin.sym} 2380 210 0 1 {name=l119 lab=vbias_b}
C {devices/lab_pin.sym} 2380 180 0 1 {name=l120 lab=vss}
T {vbias_b stays biased in the low range, where the interstage holds gate_b at vss} 2450 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 320 0 0 {name=M28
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
C {devices/lab_pin.sym} 2380 290 0 1 {name=l121 lab=vbias_b}
C {devices/lab_pin.sym} 2340 320 0 0 {name=l122 lab=iref}
C {devices/lab_pin.sym} 2380 350 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2380 320 0 1 {name=l124 lab=vss}
T {follower load, 50 uA} 2450 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 460 0 0 {name=C11 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 430 0 0 {name=l125 lab=vbias_b}
C {devices/lab_pin.sym} 2500 490 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 460 0 0 {name=C12 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 430 0 0 {name=l127 lab=vbias_b}
C {devices/lab_pin.sym} 2580 490 0 0 {name=l128 lab=vss}
T {2.5 pF against the RF that leaks through the interstage's gate_b resistor} 2500 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 460 0 0 {name=M19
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
C {devices/lab_pin.sym} 2380 430 0 1 {name=l129 lab=vbias_b}
C {devices/lab_pin.sym} 2340 460 0 0 {name=l130 lab=bias_en_n}
C {devices/lab_pin.sym} 2380 490 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2380 460 0 1 {name=l132 lab=vss}
T {vbias_b off with the bias} 2450 450 0 0 0.2 0.2 {}
