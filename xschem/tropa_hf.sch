v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=osm_out}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=rf_out}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=15.1 L=15.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l4 lab=osm_out}
C {devices/lab_pin.sym} 0 30 0 0 {name=l5 lab=vss}
T {C1 0.47 pF, input shunt arm; it divides the drain's harmonics down against Co, and with Lt and C3 sets the 3 dB corner near 4 GHz} 40 -10 0 0 0.2 0.2 {}
C {devices/ind.sym} 200 0 0 0 {name=L1 value=1.33n m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l6 lab=osm_out}
C {devices/lab_pin.sym} 200 30 0 0 {name=l7 lab=lt_loss}
T {Lt 1.33 nH, series arm; a larger Lt lowers the third harmonic further, but its loss comes out of PAE, and 1.33 nH holds the filter's loss to 0.395 dB at the MIM-high corners} 240 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 200 100 0 0 {name=R1 value=2.05 m=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l8 lab=lt_loss}
C {devices/lab_pin.sym} 200 130 0 0 {name=l9 lab=rf_out}
T {Lt loss, Q of 10 at 2.45 GHz} 240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 W=19.6 L=19.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l10 lab=osm_out}
C {devices/lab_pin.sym} 400 30 0 0 {name=l11 lab=rf_out}
T {Ct 0.78 pF, resonates Lt at 4.94 GHz, a transmission zero near the second harmonic; smaller would lift the third harmonic's suppression further but leave the second above -32 dBc at the MIM-low corners} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 W=14.2 L=14.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l12 lab=rf_out}
C {devices/lab_pin.sym} 600 30 0 0 {name=l13 lab=vss}
T {C3 0.41 pF, output shunt arm, takes most of the third harmonic that Ct passes and completes the 50 ohm match at 2.45 GHz (return loss about 24 dB)} 640 -10 0 0 0.2 0.2 {}
