TROPA over-voltage protection: loop response into a 3:1 load and the block's own quiescent current
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_hf.spice
.include ../build/xschem/tropa_bias.spice
.include ../build/xschem/tropa_ovp.spice
.include ../spice/tropa_core.spice
.include ../spice/tropa_rf.spice

.param vdd=1.8 vdd_pa=3.6
.param f0=2.45e9 high=1

.include rf_fixture.spice

* -3 dBm available from t = 0, beyond the stress drive of every corner, into 150 ohm (3:1 at 0 degrees, the
* high-impedance side), with the bias already up: the burst that starts into the mismatch
.param arf={sqrt(0.4*pwr(10,-3/10))}
bsrc src 0 v={arf}*sin(2*pi*f0*time)
rsrc src rf_in 50
rload rf_out 0 150

* the block alone on supplies of its own, for its quiescent current; the reference has its own supply and
* a diode like the bias's
vvdd_q vdd_q 0 {vdd}
vvpa_q vpa_q 0 {vdd_pa}
vref_q ref_q 0 {vdd}
iiref_q ref_q iref_q 50u
xiref_q iref_q iref_q 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018
vben_q ben_q 0 {vdd}
rben_q ben_q bias_en_q 1k
vidrv_q idrv_q 0 1.07
xovp_q vpa_q iref_q idrv_q bias_en_q vdd_q vpa_q 0 tropa_ovp

.save v(rf_out) v(vdd) v(vdd_pa) i(vvdd_q) i(vvpa_q) @m.xdut.xovp.xmv.msky130_fd_pr__pfet_01v8_lvt[id]
.control
set num_threads=1
tran 6.4p 244.9n
let vout = v(rf_out)
let vdd = v(vdd)
let vpa = v(vdd_pa)
let iovp = abs(@m.xdut.xovp.xmv.msky130_fd_pr__pfet_01v8_lvt[id])
let iq = -i(vvdd_q) - i(vvpa_q)
set wr_singlescale
set wr_vecnames
wrdata ovp.dat vout vdd vpa iovp iq
.endc
.end
