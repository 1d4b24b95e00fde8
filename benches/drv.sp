TROPA driver from a 50 ohm source into the interstage and the sixteen cells
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_hf.spice
.include ../build/xschem/tropa_bias.spice
.include ../build/xschem/tropa_ramp.spice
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
xdrv rf_in bias_en idrv drv_out drv_supply 0
+ seg1 seg2 seg3 seg4 seg5 seg7 seg8 seg11 seg13 seg14 seg15 step12_n step10_n step9_n step6_n tropa_drv

* its load as in the amplifier
xism drv_out vbias_a vbias_b high_en_n gate_a gate_b 0 tropa_ism
xcore gate_a gate_b drain vcg 0 tropa_core
xosm drain vdd_pa osm_out tropa_osm
xhf osm_out rf_out 0 tropa_hf
rload rf_out 0 50
xbias iref vdd vdd_pa 0 bias_en bias_en_n high_en high_en_n vbias_a vbias_b vcg idrv ireplica tropa_bias

* the ramp DAC at code 15
xramp iref idrv bias_en
+ step1 step2 step3 step4 step5 step7 step8 step11 step13 step14 step15
+ step1_n step2_n step3_n step4_n step5_n step7_n step8_n step11_n step13_n step14_n step15_n
+ ireplica seg1 seg2 seg3 seg4 seg5 seg7 seg8 seg11 seg13 seg14 seg15 vdd 0 tropa_ramp
rst1 ben_drive step1 1k
rstn1 benn_drive step1_n 1k
rst2 ben_drive step2 1k
rstn2 benn_drive step2_n 1k
rst3 ben_drive step3 1k
rstn3 benn_drive step3_n 1k
rst4 ben_drive step4 1k
rstn4 benn_drive step4_n 1k
rst5 ben_drive step5 1k
rstn5 benn_drive step5_n 1k
rstn6 benn_drive step6_n 1k
rst7 ben_drive step7 1k
rstn7 benn_drive step7_n 1k
rst8 ben_drive step8 1k
rstn8 benn_drive step8_n 1k
rstn9 benn_drive step9_n 1k
rstn10 benn_drive step10_n 1k
rst11 ben_drive step11 1k
rstn11 benn_drive step11_n 1k
rstn12 benn_drive step12_n 1k
rst13 ben_drive step13 1k
rstn13 benn_drive step13_n 1k
rst14 ben_drive step14 1k
rstn14 benn_drive step14_n 1k
rst15 ben_drive step15 1k
rstn15 benn_drive step15_n 1k

.control
op
let gm_ms = 1000*@m.xdrv.xm1.msky130_fd_pr__nfet_01v8[gm]
let drain_v = v(drv_out)

* the driver's current against the reference times the bias copy and the source's mirror ratio
let copy_ratio = (@m.xbias.xm20.msky130_fd_pr__nfet_01v8[w]/@m.xbias.xm20.msky130_fd_pr__nfet_01v8[l])/(@m.xbias.xm1.msky130_fd_pr__nfet_01v8[w]/@m.xbias.xm1.msky130_fd_pr__nfet_01v8[l])
* the load's segments, all on at code 15
let load_w = @m.xdrv.xml0.msky130_fd_pr__pfet_01v8_lvt[w]+@m.xdrv.xml1.msky130_fd_pr__pfet_01v8_lvt[w]+@m.xdrv.xml2.msky130_fd_pr__pfet_01v8_lvt[w]+@m.xdrv.xml3.msky130_fd_pr__pfet_01v8_lvt[w]+@m.xdrv.xml4.msky130_fd_pr__pfet_01v8_lvt[w]+@m.xdrv.xml5.msky130_fd_pr__pfet_01v8_lvt[w]+@m.xdrv.xml7.msky130_fd_pr__pfet_01v8_lvt[w]+@m.xdrv.xml8.msky130_fd_pr__pfet_01v8_lvt[w]+@m.xdrv.xml11.msky130_fd_pr__pfet_01v8_lvt[w]+@m.xdrv.xml13.msky130_fd_pr__pfet_01v8_lvt[w]+@m.xdrv.xml14.msky130_fd_pr__pfet_01v8_lvt[w]+@m.xdrv.xml15.msky130_fd_pr__pfet_01v8_lvt[w]
let source_ratio = (load_w/@m.xdrv.xml1.msky130_fd_pr__pfet_01v8_lvt[l])/(@m.xdrv.xm2.msky130_fd_pr__pfet_01v8_lvt[w]/@m.xdrv.xm2.msky130_fd_pr__pfet_01v8_lvt[l])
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
