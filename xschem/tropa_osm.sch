v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=drain}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vdd_pa}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=osm_out}
C {devices/ind.sym} 0 0 0 0 {name=L1 value=3.87n m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l4 lab=vdd_pa}
C {devices/lab_pin.sym} 0 30 0 0 {name=l5 lab=lo_loss}
T {Lo resonates the drain and the match's parallel C} 40 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 0 100 0 0 {name=R1 value=5.96 m=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l6 lab=lo_loss}
C {devices/lab_pin.sym} 0 130 0 0 {name=l7 lab=drain}
T {Lo loss, Q of 10 at 2.45 GHz} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 W=23.8 L=23.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l8 lab=osm_out}
C {devices/lab_pin.sym} 200 30 0 0 {name=l9 lab=drain}
T {Co 1.15 pF, into the harmonic filter's 52 - j6 ohm, so the drain sees about 103 ohm with Lo's loss as before the filter} 240 -10 0 0 0.2 0.2 {}
