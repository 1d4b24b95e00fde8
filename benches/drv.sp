TROPA driver from a 50 ohm source into the interstage and the sixteen cells
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_hf.spice
.include ../build/xschem/tropa_bias.spice
.include ../spice/tropa_core.spice

.param vdd=1.8 vdd_pa=3.3

* the driver has a supply of its own, so that its current is measured alone
vdrv drv_supply 0 {vdd}
vvdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
iiref vdd iref 50u

* control inputs at logic levels through 1 kohm, high range
vben ben_drive 0 {vdd}
rben ben_drive bias_en 1k
vbenn benn_drive 0 0
rbenn benn_drive bias_en_n 1k
vhen hen_drive 0 {vdd}
rhen hen_drive high_en 1k
vhenn henn_drive 0 0
rhenn henn_drive high_en_n 1k

vsrc src 0 dc 0 ac 1
rsrc src rf_in 50
xdrv rf_in bias_en idrv drv_out drv_supply 0 tropa_drv

* its load as in the amplifier
xism drv_out vbias_a vbias_b high_en_n gate_a gate_b 0 tropa_ism
xcore gate_a gate_b drain vcg 0 tropa_core
xosm drain vdd_pa osm_out tropa_osm
xhf osm_out rf_out 0 tropa_hf
rload rf_out 0 50
xbias iref vdd vdd_pa 0 bias_en bias_en_n high_en high_en_n vbias_a vbias_b vcg idrv tropa_bias

.control
op
let gm_ms = 1000*@m.xdrv.xm1.msky130_fd_pr__nfet_01v8[gm]
let drain_v = v(drv_out)

* the driver's current against the reference times the bias copy and the source's mirror ratio
let copy_ratio = (@m.xbias.xm20.msky130_fd_pr__nfet_01v8[w]/@m.xbias.xm20.msky130_fd_pr__nfet_01v8[l])/(@m.xbias.xm1.msky130_fd_pr__nfet_01v8[w]/@m.xbias.xm1.msky130_fd_pr__nfet_01v8[l])
let source_ratio = (@m.xdrv.xm3.msky130_fd_pr__pfet_01v8_lvt[w]/@m.xdrv.xm3.msky130_fd_pr__pfet_01v8_lvt[l])/(@m.xdrv.xm2.msky130_fd_pr__pfet_01v8_lvt[w]/@m.xdrv.xm2.msky130_fd_pr__pfet_01v8_lvt[l])
let current_ma = 1000*@m.xdrv.xm1.msky130_fd_pr__nfet_01v8[id]
let target_ma = 1000*@iiref[dc]*copy_ratio*source_ratio
let current_error_pct = 100*(current_ma - target_ma)/target_ma
let source_vsd = v(drv_supply) - v(drv_out)
print gm_ms drain_v current_ma target_ma current_error_pct source_vsd

* voltage gain from rf_in to the drain at 2.45 GHz
ac lin 1 2.45e9 2.45e9
let voltage_gain = mag(v(drv_out)/v(rf_in))
let gate_gain = mag(v(gate_a)/v(rf_in))
print voltage_gain gate_gain
.endc
.end
