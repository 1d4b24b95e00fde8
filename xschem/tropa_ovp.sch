v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=drain}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=iref}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=idrv}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=bias_en}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdd_pa}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
T {drain over-voltage protection: the drain peak against a threshold from the vdd_pa ladder, answered by lowering the driver current} 0 -560 0 0 0.3 0.3 {}
T {drain divider} 0 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CA W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=drain}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=sense}
T {one of four equal 4 um MIMs, so the ratio holds at both MIM edges; about 26 fF on the drain} 40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -280 0 0 {name=CB0 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -310 0 0 {name=l3 lab=sense}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -280 0 0 {name=CB1 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -310 0 0 {name=l5 lab=sense}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -280 0 0 {name=CB2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -310 0 0 {name=l7 lab=sense}
C {devices/lab_pin.sym} 160 -250 0 0 {name=l8 lab=vss}
T {the other three} 200 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=RS
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l9 lab=sense}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l10 lab=tap_s}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l11 lab=vss}
T {20 kohm, 3 ns with the divider: a shift of the drain DC passes in a few cycles} 40 -170 0 0 0.2 0.2 {}
T {threshold ladder} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 20 0 0 {name=RLT
W=0.35
L=154.23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l12 lab=vdd_pa}
C {devices/lab_pin.sym} 0 50 0 0 {name=l13 lab=tap_r}
C {devices/lab_pin.sym} -20 20 0 0 {name=l14 lab=vss}
T {373 kohm in all, 10 uA at 3.6 V, on or off} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 140 0 0 {name=RLM
W=0.35
L=85.33
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 110 0 0 {name=l15 lab=tap_r}
C {devices/lab_pin.sym} 0 170 0 0 {name=l16 lab=tap_s}
C {devices/lab_pin.sym} -20 140 0 0 {name=l17 lab=vss}
T {tap_r less tap_s sets the threshold, 7.0 V of drain peak at 3.6 V; from vdd_pa, so it follows the drain DC level} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=RLB
W=0.35
L=163.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 lab=tap_s}
C {devices/lab_pin.sym} 0 290 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 lab=vss}
T {tap_s, 1.46 V at 3.6 V: hold and ref stay 0.7 V or more above vss at ss cold and 3.0 V, where the pair needs them} 40 250 0 0 0.2 0.2 {}
T {the ladder stays on with the amplifier off: switched, its decoupled taps drew a current that was still falling 300 ns after a disable} 0 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CTR W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l21 lab=tap_r}
C {devices/lab_pin.sym} 0 530 0 0 {name=l22 lab=vss}
T {tap decoupling} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 500 0 0 {name=CTS W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l23 lab=tap_s}
C {devices/lab_pin.sym} 120 530 0 0 {name=l24 lab=vss}
T {local reference} 0 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MR1
L=1
W=2
nf=1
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l25 lab=r1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 20 730 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l28 lab=vss}
T {6.25 uA copy of iref} 90 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 820 0 0 {name=MR2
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
C {devices/lab_pin.sym} 20 790 0 1 {name=l29 lab=pref}
C {devices/lab_pin.sym} -20 820 0 0 {name=l30 lab=bias_en}
C {devices/lab_pin.sym} 20 850 0 1 {name=l31 lab=r1}
C {devices/lab_pin.sym} 20 820 0 1 {name=l32 lab=vss}
T {enable, thick as in the bias} 90 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 940 0 0 {name=MR3
L=1
W=4
nf=1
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
C {devices/lab_pin.sym} 20 910 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 940 0 0 {name=l34 lab=pref}
C {devices/lab_pin.sym} 20 970 0 1 {name=l35 lab=pref}
C {devices/lab_pin.sym} 20 940 0 1 {name=l36 lab=vdd}
T {pfet reference for the limit, low threshold for headroom at 1.62 V and ss cold} 90 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1060 0 0 {name=MR4
L=1
W=4
nf=1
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
C {devices/lab_pin.sym} 20 1030 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l38 lab=pref}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l39 lab=nloc}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l40 lab=vdd}
T {copy for the sinks} 90 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=MR5
L=1
W=4
nf=1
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
C {devices/lab_pin.sym} 20 1150 0 1 {name=l41 lab=nloc}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l42 lab=nloc}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l44 lab=vss}
T {peak detector} 1300 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -400 0 0 {name=MPK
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
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l45 lab=vdd_pa}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l46 lab=sense}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l47 lab=hold}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l48 lab=vss}
T {peak follower; thick and on vdd_pa, since sense peaks near 2.3 V} 1390 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -280 0 0 {name=MD1
L=1
W=2
nf=1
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
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l49 lab=hold}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l50 lab=nloc}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l52 lab=vss}
T {3 uA droop, 13 mV/ns on the hold: the detector follows a falling swing within a few ns} 1390 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -160 0 0 {name=CH W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -190 0 0 {name=l53 lab=hold}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l54 lab=vss}
T {hold, 0.2 pF} 1340 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -40 0 0 {name=MRF
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l55 lab=vdd_pa}
C {devices/lab_pin.sym} 1280 -40 0 0 {name=l56 lab=tap_r}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l57 lab=ref}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l58 lab=vss}
T {replica follower at 8 x the density, for the peak follower, which conducts only near each peak} 1390 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 80 0 0 {name=MD2
L=1
W=2
nf=1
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
C {devices/lab_pin.sym} 1320 50 0 1 {name=l59 lab=ref}
C {devices/lab_pin.sym} 1280 80 0 0 {name=l60 lab=nloc}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=CRF W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l63 lab=ref}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l64 lab=vss}
T {integrator} 1300 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MTA
L=4
W=8
nf=1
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
C {devices/lab_pin.sym} 1320 370 0 1 {name=l65 lab=sa}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l66 lab=nloc}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l68 lab=vss}
T {split tails, 3.1 uA each, so no DC crosses the degeneration; their sum sets the slew, 7 V/us} 1390 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MTB
L=4
W=8
nf=1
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
C {devices/lab_pin.sym} 1520 370 0 1 {name=l69 lab=sb}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l70 lab=nloc}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 520 0 0 {name=RDG
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 490 0 0 {name=l73 lab=sa}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l74 lab=sb}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l75 lab=vss}
T {22 kohm: linear over about 0.15 V of hold, so a large excess does not slew vint to the limit} 1340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 640 0 0 {name=MA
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l76 lab=vint}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l77 lab=hold}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l78 lab=sa}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l79 lab=vss}
T {low threshold, for tail headroom with hold near 0.7 V} 1390 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 640 0 0 {name=MB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l80 lab=mld}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l81 lab=ref}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l82 lab=sb}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 760 0 0 {name=MLD
L=2
W=16
nf=1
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
C {devices/lab_pin.sym} 1320 730 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1280 760 0 0 {name=l85 lab=mld}
C {devices/lab_pin.sym} 1320 790 0 1 {name=l86 lab=mld}
C {devices/lab_pin.sym} 1320 760 0 1 {name=l87 lab=vdd}
T {wide, so the output keeps its current within 0.15 V of vdd; L of 2 um against the Vds difference} 1390 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 760 0 0 {name=MLO
L=2
W=16
nf=1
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
C {devices/lab_pin.sym} 1520 730 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l89 lab=mld}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l90 lab=vint}
C {devices/lab_pin.sym} 1520 760 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1300 880 0 0 {name=RZ
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 850 0 0 {name=l92 lab=vint}
C {devices/lab_pin.sym} 1300 910 0 0 {name=l93 lab=vz}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l94 lab=vss}
T {56 kohm: a zero near the pole of the idrv node (about 25 ns)} 1340 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 880 0 0 {name=CI W=17.75 L=17.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 850 0 0 {name=l95 lab=vz}
C {devices/lab_pin.sym} 1500 910 0 0 {name=l96 lab=vdd}
T {0.68 pF, to vdd like the valve source; with RZ, RDG and the tails, 18.5 % overshoot at ff cold, where the plant gain is highest, and 198 ns to settle at ss hot, where it is lowest: a smaller CI trades one for the other} 1540 870 0 0 0.2 0.2 {}
T {idle clamp} 2600 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -400 0 0 {name=MVR
L=1
W=300
nf=25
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
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l98 lab=vr}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l99 lab=vr}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l100 lab=vdd}
T {25 x the valve in its own fingers, at 0.5 uA: vint rests where the valve carries about 0.02 uA} 2690 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -280 0 0 {name=MCR
L=2
W=0.5
nf=1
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
C {devices/lab_pin.sym} 2620 -310 0 1 {name=l101 lab=vr}
C {devices/lab_pin.sym} 2580 -280 0 0 {name=l102 lab=vg}
C {devices/lab_pin.sym} 2620 -250 0 1 {name=l103 lab=vg}
C {devices/lab_pin.sym} 2620 -280 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -160 0 0 {name=MIC
L=1.6
W=0.5
nf=1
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
C {devices/lab_pin.sym} 2620 -190 0 1 {name=l105 lab=vg}
C {devices/lab_pin.sym} 2580 -160 0 0 {name=l106 lab=nloc}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2620 -160 0 1 {name=l108 lab=vss}
T {0.5 uA} 2690 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -400 0 0 {name=CVR W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=l109 lab=vr}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=l110 lab=vdd}
T {vr and vg held against the integrator's swing, which MC couples in} 3040 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -280 0 0 {name=CVG W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -310 0 0 {name=l111 lab=vg}
C {devices/lab_pin.sym} 3000 -250 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -40 0 0 {name=MC
L=2
W=6.25
nf=1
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
C {devices/lab_pin.sym} 2620 -70 0 1 {name=l113 lab=vint}
C {devices/lab_pin.sym} 2580 -40 0 0 {name=l114 lab=vg}
C {devices/lab_pin.sym} 2620 -10 0 1 {name=l115 lab=cd}
C {devices/lab_pin.sym} 2620 -40 0 1 {name=l116 lab=vdd}
T {at rest takes the 6.25 uA that the integrator pushes, at the density of MCR; L of 2 um so that its Vsd does not lower vint} 2690 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 80 0 0 {name=MGUP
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 50 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2580 80 0 0 {name=l118 lab=bias_en}
C {devices/lab_pin.sym} 2620 110 0 1 {name=l119 lab=vg}
C {devices/lab_pin.sym} 2620 80 0 1 {name=l120 lab=vdd}
T {clamp off with the amplifier; thick, as its gate holds the whole vdd against vg} 2690 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 200 0 0 {name=MOFF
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l122 lab=bias_en}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l123 lab=vint}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l124 lab=vdd}
T {valve off with the amplifier; thick, as its gate holds the whole vdd against vint} 2690 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 320 0 0 {name=MPU
L=4
W=0.42
nf=1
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
C {devices/lab_pin.sym} 2620 290 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l126 lab=pref}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l127 lab=vint}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l128 lab=vdd}
T {0.16 uA pull-up: with the integrator starved, vint still rests at the clamp} 2690 310 0 0 0.2 0.2 {}
T {actuator} 2600 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 520 0 0 {name=MLIM
L=1
W=28
nf=1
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
C {devices/lab_pin.sym} 2620 490 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2580 520 0 0 {name=l130 lab=pref}
C {devices/lab_pin.sym} 2620 550 0 1 {name=l131 lab=lim}
C {devices/lab_pin.sym} 2620 520 0 1 {name=l132 lab=vdd}
T {limit, about 35 uA of the 50 uA in idrv: the driver keeps 0.9 mA or more, well above gm = 1/Rf} 2690 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 640 0 0 {name=RV
W=0.35
L=5.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 610 0 0 {name=l133 lab=lim}
C {devices/lab_pin.sym} 2600 670 0 0 {name=l134 lab=vs}
C {devices/lab_pin.sym} 2580 640 0 0 {name=l135 lab=vss}
T {5 kohm, evens the loop gain between small and large corrections} 2640 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 760 0 0 {name=MV
L=1
W=12
nf=1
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
C {devices/lab_pin.sym} 2620 730 0 1 {name=l136 lab=vs}
C {devices/lab_pin.sym} 2580 760 0 0 {name=l137 lab=vint}
C {devices/lab_pin.sym} 2620 790 0 1 {name=l138 lab=idrv}
C {devices/lab_pin.sym} 2620 760 0 1 {name=l139 lab=vdd}
T {valve into idrv; low threshold, so it stays a current source with vdd at 1.62 V and idrv at 0.6 V} 2690 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -40 0 0 {name=MCD
L=1
W=1
nf=1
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
C {devices/lab_pin.sym} 3420 -70 0 1 {name=l200 lab=cd}
C {devices/lab_pin.sym} 3380 -40 0 0 {name=l201 lab=cd}
C {devices/lab_pin.sym} 3420 -10 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 3420 -40 0 1 {name=l203 lab=vss}
T {diode under MC: its 0.6 V at the clamp's 6 uA takes MC's Vsd from the whole vint (1.87 V at ff_hot) to about 1.2 V} 3490 -50 0 0 0.2 0.2 {}
