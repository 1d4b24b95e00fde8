v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp current DAC: replica reference units and the selectors of the driver load segments} -400 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -640 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 -610 0 0 {name=p2 lab=idrv}
C {devices/ipin.sym} -400 -580 0 0 {name=p3 lab=bias_en}
C {devices/ipin.sym} -400 -550 0 0 {name=p4 lab=step1}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=step2}
C {devices/ipin.sym} -400 -490 0 0 {name=p6 lab=step3}
C {devices/ipin.sym} -400 -460 0 0 {name=p7 lab=step4}
C {devices/ipin.sym} -400 -430 0 0 {name=p8 lab=step5}
C {devices/ipin.sym} -400 -370 0 0 {name=p10 lab=step7}
C {devices/ipin.sym} -400 -340 0 0 {name=p11 lab=step8}
C {devices/ipin.sym} -400 -250 0 0 {name=p14 lab=step11}
C {devices/ipin.sym} -400 -190 0 0 {name=p16 lab=step13}
C {devices/ipin.sym} -400 -160 0 0 {name=p17 lab=step14}
C {devices/ipin.sym} -400 -130 0 0 {name=p18 lab=step15}
C {devices/ipin.sym} -400 -100 0 0 {name=p19 lab=step1_n}
C {devices/ipin.sym} -400 -70 0 0 {name=p20 lab=step2_n}
C {devices/ipin.sym} -400 -40 0 0 {name=p21 lab=step3_n}
C {devices/ipin.sym} -400 -10 0 0 {name=p22 lab=step4_n}
C {devices/ipin.sym} -400 20 0 0 {name=p23 lab=step5_n}
C {devices/ipin.sym} -400 80 0 0 {name=p25 lab=step7_n}
C {devices/ipin.sym} -400 110 0 0 {name=p26 lab=step8_n}
C {devices/ipin.sym} -400 200 0 0 {name=p29 lab=step11_n}
C {devices/ipin.sym} -400 260 0 0 {name=p31 lab=step13_n}
C {devices/ipin.sym} -400 290 0 0 {name=p32 lab=step14_n}
C {devices/ipin.sym} -400 320 0 0 {name=p33 lab=step15_n}
C {devices/opin.sym} -400 350 0 0 {name=p34 lab=ireplica}
C {devices/opin.sym} -400 410 0 0 {name=p36 lab=seg1}
C {devices/opin.sym} -400 440 0 0 {name=p37 lab=seg2}
C {devices/opin.sym} -400 470 0 0 {name=p38 lab=seg3}
C {devices/opin.sym} -400 500 0 0 {name=p39 lab=seg4}
C {devices/opin.sym} -400 530 0 0 {name=p40 lab=seg5}
C {devices/opin.sym} -400 590 0 0 {name=p42 lab=seg7}
C {devices/opin.sym} -400 620 0 0 {name=p43 lab=seg8}
C {devices/opin.sym} -400 710 0 0 {name=p46 lab=seg11}
C {devices/opin.sym} -400 770 0 0 {name=p48 lab=seg13}
C {devices/opin.sym} -400 800 0 0 {name=p49 lab=seg14}
C {devices/opin.sym} -400 830 0 0 {name=p50 lab=seg15}
C {devices/iopin.sym} -400 860 0 0 {name=p51 lab=vdd}
C {devices/iopin.sym} -400 890 0 0 {name=p52 lab=vss}
T {replica reference, 12.5 uA a unit: each unit one finger of the iref diode, so that the units copy it at its own width and density} 0 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -600 0 0 {name=MR0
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
C {devices/lab_pin.sym} 80 -630 0 1 {name=lMR0t lab=unit0}
C {devices/lab_pin.sym} 40 -600 0 0 {name=lMR0g lab=iref}
C {devices/lab_pin.sym} 80 -570 0 1 {name=lMR0b lab=vss}
C {devices/lab_pin.sym} 80 -600 0 1 {name=lMR0k lab=vss}
T {on from code 1} 150 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -520 0 0 {name=MRS0
L=0.5
W=5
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
C {devices/lab_pin.sym} 80 -550 0 1 {name=lMRS0t lab=ireplica}
C {devices/lab_pin.sym} 40 -520 0 0 {name=lMRS0g lab=step1}
C {devices/lab_pin.sym} 80 -490 0 1 {name=lMRS0b lab=unit0}
C {devices/lab_pin.sym} 80 -520 0 1 {name=lMRS0k lab=vss}
T {switch: thick oxide, so that the gate at vdd never holds more than 1.95 V across a thin device} 150 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -420 0 0 {name=MR1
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
C {devices/lab_pin.sym} 80 -450 0 1 {name=lMR1t lab=unit1}
C {devices/lab_pin.sym} 40 -420 0 0 {name=lMR1g lab=iref}
C {devices/lab_pin.sym} 80 -390 0 1 {name=lMR1b lab=vss}
C {devices/lab_pin.sym} 80 -420 0 1 {name=lMR1k lab=vss}
T {on from code 13} 150 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -340 0 0 {name=MRS1
L=0.5
W=5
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
C {devices/lab_pin.sym} 80 -370 0 1 {name=lMRS1t lab=ireplica}
C {devices/lab_pin.sym} 40 -340 0 0 {name=lMRS1g lab=step13}
C {devices/lab_pin.sym} 80 -310 0 1 {name=lMRS1b lab=unit1}
C {devices/lab_pin.sym} 80 -340 0 1 {name=lMRS1k lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 -240 0 0 {name=MR2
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
C {devices/lab_pin.sym} 80 -270 0 1 {name=lMR2t lab=unit2}
C {devices/lab_pin.sym} 40 -240 0 0 {name=lMR2g lab=iref}
C {devices/lab_pin.sym} 80 -210 0 1 {name=lMR2b lab=vss}
C {devices/lab_pin.sym} 80 -240 0 1 {name=lMR2k lab=vss}
T {on from code 14} 150 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -160 0 0 {name=MRS2
L=0.5
W=5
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
C {devices/lab_pin.sym} 80 -190 0 1 {name=lMRS2t lab=ireplica}
C {devices/lab_pin.sym} 40 -160 0 0 {name=lMRS2g lab=step14}
C {devices/lab_pin.sym} 80 -130 0 1 {name=lMRS2b lab=unit2}
C {devices/lab_pin.sym} 80 -160 0 1 {name=lMRS2k lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 -60 0 0 {name=MR3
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
C {devices/lab_pin.sym} 80 -90 0 1 {name=lMR3t lab=unit3}
C {devices/lab_pin.sym} 40 -60 0 0 {name=lMR3g lab=iref}
C {devices/lab_pin.sym} 80 -30 0 1 {name=lMR3b lab=vss}
C {devices/lab_pin.sym} 80 -60 0 1 {name=lMR3k lab=vss}
T {on from code 15} 150 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 20 0 0 {name=MRS3
L=0.5
W=5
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
C {devices/lab_pin.sym} 80 -10 0 1 {name=lMRS3t lab=ireplica}
C {devices/lab_pin.sym} 40 20 0 0 {name=lMRS3g lab=step15}
C {devices/lab_pin.sym} 80 50 0 1 {name=lMRS3b lab=unit3}
C {devices/lab_pin.sym} 80 20 0 1 {name=lMRS3k lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 120 0 0 {name=MRF
L=2.5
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
C {devices/lab_pin.sym} 80 90 0 1 {name=lMRFt lab=unitf}
C {devices/lab_pin.sym} 40 120 0 0 {name=lMRFg lab=iref}
C {devices/lab_pin.sym} 80 150 0 1 {name=lMRFb lab=vss}
C {devices/lab_pin.sym} 80 120 0 1 {name=lMRFk lab=vss}
T {floor at code 0 only, about 2.5 uA: it keeps replica_d near its operating point, so the first step settles within 100 ns, and is small enough that code 0 stays below code 1} 150 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 200 0 0 {name=MRFS
L=0.5
W=5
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
C {devices/lab_pin.sym} 80 170 0 1 {name=lMRFSt lab=ireplica}
C {devices/lab_pin.sym} 40 200 0 0 {name=lMRFSg lab=step1_n}
C {devices/lab_pin.sym} 80 230 0 1 {name=lMRFSb lab=unitf}
C {devices/lab_pin.sym} 80 200 0 1 {name=lMRFSk lab=vss}
T {switch: on at code 0 only, and no current flows while bias_en is low, since vcg then holds the replica feed's cascode off} 150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 300 0 0 {name=MRD1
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
C {devices/lab_pin.sym} 80 270 0 1 {name=lMRD1t lab=vss}
C {devices/lab_pin.sym} 40 300 0 0 {name=lMRD1g lab=vss}
C {devices/lab_pin.sym} 80 330 0 1 {name=lMRD1b lab=vss}
C {devices/lab_pin.sym} 80 300 0 1 {name=lMRD1k lab=vss}
T {dummy at each end of the unit row} 150 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 400 0 0 {name=MRD2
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
C {devices/lab_pin.sym} 80 370 0 1 {name=lMRD2t lab=vss}
C {devices/lab_pin.sym} 40 400 0 0 {name=lMRD2g lab=vss}
C {devices/lab_pin.sym} 80 430 0 1 {name=lMRD2b lab=vss}
C {devices/lab_pin.sym} 80 400 0 1 {name=lMRD2k lab=vss}
T {driver load segments: each gate joins idrv when its step is on and is held at vdd when off. Codes 6, 9, 10 and 12 have no segment, since they take a feedback leg out of the driver instead} 900 -700 0 0 0.25 0.25 {}
T {seg1: 44.4 um of the 432 um load} 900 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -480 0 0 {name=MP1
L=0.35
W=8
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
C {devices/lab_pin.sym} 980 -510 0 1 {name=lMP1t lab=idrv}
C {devices/lab_pin.sym} 940 -480 0 0 {name=lMP1g lab=step1_n}
C {devices/lab_pin.sym} 980 -450 0 1 {name=lMP1b lab=seg1}
C {devices/lab_pin.sym} 980 -480 0 1 {name=lMP1k lab=seg1}
T {pass, low threshold, its well on the segment: idrv falls to 0.61 V at ss cold, and a well on vdd would raise the threshold until the last 20 mV took 100 ns} 1050 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 -480 0 0 {name=MH1
L=0.5
W=5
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
C {devices/lab_pin.sym} 1480 -510 0 1 {name=lMH1t lab=vdd}
C {devices/lab_pin.sym} 1440 -480 0 0 {name=lMH1g lab=step1}
C {devices/lab_pin.sym} 1480 -450 0 1 {name=lMH1b lab=seg1}
C {devices/lab_pin.sym} 1480 -480 0 1 {name=lMH1k lab=vdd}
T {hold-off to vdd, thick: with its gate at vss and its drain on vdd it holds the whole supply, 1.98 V at ff, across its oxide. 5 um at L 0.5 passes the 68 uA of the 1 um thin device it replaces at ss cold} 1550 -490 0 0 0.2 0.2 {}
T {seg2: 9.6 um of the 432 um load} 900 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -360 0 0 {name=MP2
L=0.35
W=8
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
C {devices/lab_pin.sym} 980 -390 0 1 {name=lMP2t lab=idrv}
C {devices/lab_pin.sym} 940 -360 0 0 {name=lMP2g lab=step2_n}
C {devices/lab_pin.sym} 980 -330 0 1 {name=lMP2b lab=seg2}
C {devices/lab_pin.sym} 980 -360 0 1 {name=lMP2k lab=seg2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 -360 0 0 {name=MH2
L=0.5
W=5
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
C {devices/lab_pin.sym} 1480 -390 0 1 {name=lMH2t lab=vdd}
C {devices/lab_pin.sym} 1440 -360 0 0 {name=lMH2g lab=step2}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=lMH2b lab=seg2}
C {devices/lab_pin.sym} 1480 -360 0 1 {name=lMH2k lab=vdd}
T {seg3: 10.8 um of the 432 um load} 900 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -240 0 0 {name=MP3
L=0.35
W=8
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
C {devices/lab_pin.sym} 980 -270 0 1 {name=lMP3t lab=idrv}
C {devices/lab_pin.sym} 940 -240 0 0 {name=lMP3g lab=step3_n}
C {devices/lab_pin.sym} 980 -210 0 1 {name=lMP3b lab=seg3}
C {devices/lab_pin.sym} 980 -240 0 1 {name=lMP3k lab=seg3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 -240 0 0 {name=MH3
L=0.5
W=5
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
C {devices/lab_pin.sym} 1480 -270 0 1 {name=lMH3t lab=vdd}
C {devices/lab_pin.sym} 1440 -240 0 0 {name=lMH3g lab=step3}
C {devices/lab_pin.sym} 1480 -210 0 1 {name=lMH3b lab=seg3}
C {devices/lab_pin.sym} 1480 -240 0 1 {name=lMH3k lab=vdd}
T {seg4: 13.2 um of the 432 um load} 900 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -120 0 0 {name=MP4
L=0.35
W=8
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
C {devices/lab_pin.sym} 980 -150 0 1 {name=lMP4t lab=idrv}
C {devices/lab_pin.sym} 940 -120 0 0 {name=lMP4g lab=step4_n}
C {devices/lab_pin.sym} 980 -90 0 1 {name=lMP4b lab=seg4}
C {devices/lab_pin.sym} 980 -120 0 1 {name=lMP4k lab=seg4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 -120 0 0 {name=MH4
L=0.5
W=5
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
C {devices/lab_pin.sym} 1480 -150 0 1 {name=lMH4t lab=vdd}
C {devices/lab_pin.sym} 1440 -120 0 0 {name=lMH4g lab=step4}
C {devices/lab_pin.sym} 1480 -90 0 1 {name=lMH4b lab=seg4}
C {devices/lab_pin.sym} 1480 -120 0 1 {name=lMH4k lab=vdd}
T {seg5: 14.4 um of the 432 um load} 900 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MP5
L=0.35
W=8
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
C {devices/lab_pin.sym} 980 -30 0 1 {name=lMP5t lab=idrv}
C {devices/lab_pin.sym} 940 0 0 0 {name=lMP5g lab=step5_n}
C {devices/lab_pin.sym} 980 30 0 1 {name=lMP5b lab=seg5}
C {devices/lab_pin.sym} 980 0 0 1 {name=lMP5k lab=seg5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=MH5
L=0.5
W=5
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
C {devices/lab_pin.sym} 1480 -30 0 1 {name=lMH5t lab=vdd}
C {devices/lab_pin.sym} 1440 0 0 0 {name=lMH5g lab=step5}
C {devices/lab_pin.sym} 1480 30 0 1 {name=lMH5b lab=seg5}
C {devices/lab_pin.sym} 1480 0 0 1 {name=lMH5k lab=vdd}
T {seg7: 18.0 um of the 432 um load} 900 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 240 0 0 {name=MP7
L=0.35
W=8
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
C {devices/lab_pin.sym} 980 210 0 1 {name=lMP7t lab=idrv}
C {devices/lab_pin.sym} 940 240 0 0 {name=lMP7g lab=step7_n}
C {devices/lab_pin.sym} 980 270 0 1 {name=lMP7b lab=seg7}
C {devices/lab_pin.sym} 980 240 0 1 {name=lMP7k lab=seg7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 240 0 0 {name=MH7
L=0.5
W=5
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
C {devices/lab_pin.sym} 1480 210 0 1 {name=lMH7t lab=vdd}
C {devices/lab_pin.sym} 1440 240 0 0 {name=lMH7g lab=step7}
C {devices/lab_pin.sym} 1480 270 0 1 {name=lMH7b lab=seg7}
C {devices/lab_pin.sym} 1480 240 0 1 {name=lMH7k lab=vdd}
T {seg8: 22.8 um of the 432 um load} 900 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 360 0 0 {name=MP8
L=0.35
W=8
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
C {devices/lab_pin.sym} 980 330 0 1 {name=lMP8t lab=idrv}
C {devices/lab_pin.sym} 940 360 0 0 {name=lMP8g lab=step8_n}
C {devices/lab_pin.sym} 980 390 0 1 {name=lMP8b lab=seg8}
C {devices/lab_pin.sym} 980 360 0 1 {name=lMP8k lab=seg8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 360 0 0 {name=MH8
L=0.5
W=5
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
C {devices/lab_pin.sym} 1480 330 0 1 {name=lMH8t lab=vdd}
C {devices/lab_pin.sym} 1440 360 0 0 {name=lMH8g lab=step8}
C {devices/lab_pin.sym} 1480 390 0 1 {name=lMH8b lab=seg8}
C {devices/lab_pin.sym} 1480 360 0 1 {name=lMH8k lab=vdd}
T {seg11: 32.4 um of the 432 um load} 900 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 720 0 0 {name=MP11
L=0.35
W=8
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
C {devices/lab_pin.sym} 980 690 0 1 {name=lMP11t lab=idrv}
C {devices/lab_pin.sym} 940 720 0 0 {name=lMP11g lab=step11_n}
C {devices/lab_pin.sym} 980 750 0 1 {name=lMP11b lab=seg11}
C {devices/lab_pin.sym} 980 720 0 1 {name=lMP11k lab=seg11}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 720 0 0 {name=MH11
L=0.5
W=5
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
C {devices/lab_pin.sym} 1480 690 0 1 {name=lMH11t lab=vdd}
C {devices/lab_pin.sym} 1440 720 0 0 {name=lMH11g lab=step11}
C {devices/lab_pin.sym} 1480 750 0 1 {name=lMH11b lab=seg11}
C {devices/lab_pin.sym} 1480 720 0 1 {name=lMH11k lab=vdd}
T {seg13: 4.8 um of the 432 um load} 900 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 960 0 0 {name=MP13
L=0.35
W=8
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
C {devices/lab_pin.sym} 980 930 0 1 {name=lMP13t lab=idrv}
C {devices/lab_pin.sym} 940 960 0 0 {name=lMP13g lab=step13_n}
C {devices/lab_pin.sym} 980 990 0 1 {name=lMP13b lab=seg13}
C {devices/lab_pin.sym} 980 960 0 1 {name=lMP13k lab=seg13}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 960 0 0 {name=MH13
L=0.5
W=5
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
C {devices/lab_pin.sym} 1480 930 0 1 {name=lMH13t lab=vdd}
C {devices/lab_pin.sym} 1440 960 0 0 {name=lMH13g lab=step13}
C {devices/lab_pin.sym} 1480 990 0 1 {name=lMH13b lab=seg13}
C {devices/lab_pin.sym} 1480 960 0 1 {name=lMH13k lab=vdd}
T {seg14: 39.6 um of the 432 um load} 900 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1080 0 0 {name=MP14
L=0.35
W=8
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
C {devices/lab_pin.sym} 980 1050 0 1 {name=lMP14t lab=idrv}
C {devices/lab_pin.sym} 940 1080 0 0 {name=lMP14g lab=step14_n}
C {devices/lab_pin.sym} 980 1110 0 1 {name=lMP14b lab=seg14}
C {devices/lab_pin.sym} 980 1080 0 1 {name=lMP14k lab=seg14}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 1080 0 0 {name=MH14
L=0.5
W=5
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
C {devices/lab_pin.sym} 1480 1050 0 1 {name=lMH14t lab=vdd}
C {devices/lab_pin.sym} 1440 1080 0 0 {name=lMH14g lab=step14}
C {devices/lab_pin.sym} 1480 1110 0 1 {name=lMH14b lab=seg14}
C {devices/lab_pin.sym} 1480 1080 0 1 {name=lMH14k lab=vdd}
T {seg15: 138.0 um of the 432 um load} 900 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1200 0 0 {name=MP15
L=0.35
W=8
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
C {devices/lab_pin.sym} 980 1170 0 1 {name=lMP15t lab=idrv}
C {devices/lab_pin.sym} 940 1200 0 0 {name=lMP15g lab=step15_n}
C {devices/lab_pin.sym} 980 1230 0 1 {name=lMP15b lab=seg15}
C {devices/lab_pin.sym} 980 1200 0 1 {name=lMP15k lab=seg15}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 1200 0 0 {name=MH15
L=0.5
W=5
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
C {devices/lab_pin.sym} 1480 1170 0 1 {name=lMH15t lab=vdd}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=lMH15g lab=step15}
C {devices/lab_pin.sym} 1480 1230 0 1 {name=lMH15b lab=seg15}
C {devices/lab_pin.sym} 1480 1200 0 1 {name=lMH15k lab=vdd}
