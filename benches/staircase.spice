* drive staircase from a 50 ohm source into rf_in, 60 cycles a step, and the 50 ohm load
* available drive of each step, dBm
* 1 dB apart from step 1, so a P1dB drive above -11 dBm and up to -5 dBm is bracketed
.param p0=-25 p1=-11 p2=-10 p3=-9 p4=-8 p5=-7 p6=-6 p7=-5
.param a0={sqrt(0.4*pwr(10,p0/10))} a1={sqrt(0.4*pwr(10,p1/10))} a2={sqrt(0.4*pwr(10,p2/10))} a3={sqrt(0.4*pwr(10,p3/10))}
.param a4={sqrt(0.4*pwr(10,p4/10))} a5={sqrt(0.4*pwr(10,p5/10))} a6={sqrt(0.4*pwr(10,p6/10))} a7={sqrt(0.4*pwr(10,p7/10))}
.param ts={60/f0} te=10p

vamp envelope 0 pwl(0 {a0} {ts-te} {a0} {ts+te} {a1} {2*ts-te} {a1} {2*ts+te} {a2} {3*ts-te} {a2} {3*ts+te} {a3}
+ {4*ts-te} {a3} {4*ts+te} {a4} {5*ts-te} {a4} {5*ts+te} {a5} {6*ts-te} {a5} {6*ts+te} {a6} {7*ts-te} {a6} {7*ts+te} {a7})
bsrc src 0 v=v(envelope)*sin(2*pi*f0*time)
rsrc src rf_in_s 50
vsense rf_in_s rf_in 0
rload rf_out 0 50
