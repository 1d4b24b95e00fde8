TROPA quiescent power after power-up, reset and enable
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_hf.spice
.include ../build/xschem/tropa_bias.spice
.include ../build/xschem/tropa_ovp.spice
.include ../build/xschem/tropa_ramp.spice
.include ../spice/tropa_core.spice
.include ../spice/tropa_rf.spice
.include ../build/rtl/tropa_ctrl_evt.spice
.include ../spice/tropa.spice

.param vdd=1.8 vdd_pa=3.3

.include top_fixture.spice

* enabled in the high range on the rising edge at 203.125 ns; the ramp reaches code 15 at 2078.125 ns
ven en_drive 0 pwl(0 0 187.45n 0 187.55n {vdd})
ren en_drive en 50
* range_lo rises on the falling clock edge at 2406.25 ns, so the low range is taken at the rising edge after it
vrange range_drive 0 pwl(0 0 2406.2n 0 2406.3n {vdd})
rrange range_drive range_lo 50

* no RF, both ports terminated
rsrc rf_in 0 50
rload rf_out 0 50

.save v(vdd) i(vvdd) v(vdd_pa) i(vvpa)
.tran 1n 3000n
.meas tran pdd_mw avg par('-v(vdd)*i(vvdd)*1000') from=2300n to=2400n
.meas tran ppa_mw avg par('-v(vdd_pa)*i(vvpa)*1000') from=2300n to=2400n
.meas tran pdc_mw param='pdd_mw+ppa_mw'
* the low range turns group B's bias off, so the cells' current from vdd_pa halves
.meas tran ppa_low_mw avg par('-v(vdd_pa)*i(vvpa)*1000') from=2900n to=3000n
.meas tran range_ratio param='ppa_mw/ppa_low_mw'
.meas tran off_mw avg par('-v(vdd)*i(vvdd)*1000-v(vdd_pa)*i(vvpa)*1000') from=150n to=190n
.end
