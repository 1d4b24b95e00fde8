TROPA over-voltage protection: loop response to a burst into a 3:1 load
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
.param f0=2.45e9 high=1 code=15

.include rf_fixture.spice

* -3 dBm available from t = 0, beyond the stress drive of every corner, into 150 ohm (3:1 at 0 degrees, the
* high-impedance side), with the bias already up: the burst that starts into the mismatch
.param arf={sqrt(0.4*pwr(10,-3/10))}
bsrc src 0 v={arf}*sin(2*pi*f0*time)
rsrc src rf_in 50
rload rf_out 0 150

.save v(rf_out) v(vdd) v(vdd_pa) @m.xdut.xovp.xmv.msky130_fd_pr__pfet_01v8_lvt[id]
.control
set num_threads=1
tran 6.4p 400n
let vout = v(rf_out)
let vdd = v(vdd)
let vpa = v(vdd_pa)
let iovp = abs(@m.xdut.xovp.xmv.msky130_fd_pr__pfet_01v8_lvt[id])
set wr_singlescale
set wr_vecnames
wrdata ovp.dat vout vdd vpa iovp
.endc
.end
