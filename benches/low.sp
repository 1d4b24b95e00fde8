TROPA low-range drop at the high-range compression staircase
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_bias.spice
.include ../spice/tropa_core.spice
.include ../spice/tropa_rf.spice

.param vdd=1.8 vdd_pa=3.3
.param f0=2.45e9 high=1

* available drive of each 60-cycle step, dBm, as in the compression bench
.param p0=-25 p1=-13 p2=-10 p3=-8 p4=-6 p5=-4 p6=-2 p7=0
.param a0={sqrt(0.4*pwr(10,p0/10))} a1={sqrt(0.4*pwr(10,p1/10))} a2={sqrt(0.4*pwr(10,p2/10))} a3={sqrt(0.4*pwr(10,p3/10))}
.param a4={sqrt(0.4*pwr(10,p4/10))} a5={sqrt(0.4*pwr(10,p5/10))} a6={sqrt(0.4*pwr(10,p6/10))} a7={sqrt(0.4*pwr(10,p7/10))}
.param ts={60/f0} te=10p

xdut rf_in rf_out vdd_pa vdd 0 iref bias_en bias_en_n high_en high_en_n tropa_rf

vvdd vdd 0 {vdd}
vvpa vdd_pa 0 {vdd_pa}
iiref vdd iref 50u

* control inputs through 1 kohm, range from the parameter high
vben ben_drive 0 {vdd}
rben ben_drive bias_en 1k
vbenn benn_drive 0 0
rbenn benn_drive bias_en_n 1k
vhen hen_drive 0 {vdd*high}
rhen hen_drive high_en 1k
vhenn henn_drive 0 {vdd*(1-high)}
rhenn henn_drive high_en_n 1k

vamp envelope 0 pwl(0 {a0} {ts-te} {a0} {ts+te} {a1} {2*ts-te} {a1} {2*ts+te} {a2} {3*ts-te} {a2} {3*ts+te} {a3}
+ {4*ts-te} {a3} {4*ts+te} {a4} {5*ts-te} {a4} {5*ts+te} {a5} {6*ts-te} {a5} {6*ts+te} {a6} {7*ts-te} {a6} {7*ts+te} {a7})
bsrc src 0 v=v(envelope)*sin(2*pi*f0*time)
rsrc src rf_in_s 50
vsense rf_in_s rf_in 0
rload rf_out 0 50

.save v(src) v(rf_in) i(vsense) v(rf_out) v(vdd) i(vvdd) v(vdd_pa) i(vvpa)
.control
set wr_singlescale
set wr_vecnames
tran 6.4p 195.95n
let vsrc = v(src)
let vin = v(rf_in)
let iin = i(vsense)
let vout = v(rf_out)
let vdd = v(vdd)
let idd = -i(vvdd)
let vpa = v(vdd_pa)
let ipa = -i(vvpa)
wrdata low_high.dat vsrc vin iin vout vdd idd vpa ipa
alterparam high=0
reset
tran 6.4p 195.95n
let vsrc = v(src)
let vin = v(rf_in)
let iin = i(vsense)
let vout = v(rf_out)
let vdd = v(vdd)
let idd = -i(vvdd)
let vpa = v(vdd_pa)
let ipa = -i(vvpa)
wrdata low_low.dat vsrc vin iin vout vdd idd vpa ipa
.endc
.end
