TROPA quiescent power after power-up, reset and enable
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

xdut rf_in rf_out vdd_pa vdd 0 iref clk rst_n en range_lo tropa

vvdd vdd 0 pwl(0 0 50n {vdd})
vvpa vdd_pa 0 pwl(0 0 50n {vdd_pa})
iiref vdd iref 50u

* 32 MHz clock; reset released, then enabled in the high range
vclk clk_drive 0 pulse(0 {vdd} 15.575n 100p 100p 15.525n 31.25n)
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 93.7n 0 93.8n {vdd})
rrst rst_drive rst_n 50
ven en_drive 0 pwl(0 0 187.45n 0 187.55n {vdd})
ren en_drive en 50
vrange range_drive 0 0
rrange range_drive range_lo 50

* no RF, both ports terminated
rsrc rf_in 0 50
rload rf_out 0 50

.save v(vdd) i(vvdd) v(vdd_pa) i(vvpa)
.tran 100p 1400n
.meas tran pdd_mw avg par('-v(vdd)*i(vvdd)*1000') from=1300n to=1400n
.meas tran ppa_mw avg par('-v(vdd_pa)*i(vvpa)*1000') from=1300n to=1400n
.meas tran pdc_mw param='pdd_mw+ppa_mw'
.meas tran off_mw avg par('-v(vdd)*i(vvdd)*1000-v(vdd_pa)*i(vvpa)*1000') from=150n to=190n
.end
