TROPA transmit sequence through the control block
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_bias.spice
.include ../spice/tropa_core.spice
.include ../spice/tropa_rf.spice
.include ../build/rtl/tropa_ctrl.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/tropa.spice

.param vdd=1.8 vdd_pa=3.3
.param f0=2.45e9

* RF from 1250 ns at -15 dBm available, after the bias has settled without RF
.param trf=1250n drive=-15
.param arf={sqrt(0.4*pwr(10,drive/10))}

.include top_fixture.spice

* enabled at 203.125 ns, low range from 1328.125 ns, disabled at 1421.875 ns
ven en_drive 0 pwl(0 0 187.45n 0 187.55n {vdd} 1406.2n {vdd} 1406.3n 0)
ren en_drive en 50
vrange range_drive 0 pwl(0 0 1312.45n 0 1312.55n {vdd})
rrange range_drive range_lo 50

* 50 ohm source and load
vamp envelope 0 pwl(0 0 {trf} 0 {trf+10p} {arf})
bsrc src 0 v=v(envelope)*sin(2*pi*f0*(time-trf))
rsrc src rf_in_s 50
vsense rf_in_s rf_in 0
rload rf_out 0 50

.save v(src) v(rf_in) i(vsense) v(rf_out) v(vdd) i(vvdd) v(vdd_pa) i(vvpa)
.control
tran 6.4p 1450n 1240n
let vsrc = v(src)
let vin = v(rf_in)
let iin = i(vsense)
let vout = v(rf_out)
let vdd = v(vdd)
let idd = -i(vvdd)
let vpa = v(vdd_pa)
let ipa = -i(vvpa)
set wr_singlescale
set wr_vecnames
wrdata tx.dat vsrc vin iin vout vdd idd vpa ipa
.endc
.end
