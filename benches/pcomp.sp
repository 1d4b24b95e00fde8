TROPA high-range compression staircase at 2.45 GHz
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_hf.spice
.include ../build/xschem/tropa_bias.spice
.include ../build/xschem/tropa_ovp.spice
.include ../spice/tropa_core.spice
.include ../spice/tropa_rf.spice

.param vdd=1.8 vdd_pa=3.3
.param f0=2.45e9 high=1 code=15

.include rf_fixture.spice

.include staircase.spice

.save v(src) v(rf_in) i(vsense) v(rf_out) v(vdd) i(vvdd) v(vdd_pa) i(vvpa) @m.xdut.xovp.xmv.msky130_fd_pr__pfet_01v8_lvt[id]
.control
tran 6.4p 195.95n
let vsrc = v(src)
let vin = v(rf_in)
let iin = i(vsense)
let vout = v(rf_out)
let vdd = v(vdd)
let idd = -i(vvdd)
let vpa = v(vdd_pa)
let ipa = -i(vvpa)
let iovp = abs(@m.xdut.xovp.xmv.msky130_fd_pr__pfet_01v8_lvt[id])
set wr_singlescale
set wr_vecnames
wrdata pcomp.dat vsrc vin iin vout vdd idd vpa ipa iovp
.endc
.end
