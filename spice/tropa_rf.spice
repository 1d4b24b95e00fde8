* tropa_rf, the analog blocks of the amplifier

.subckt tropa_rf rf_in rf_out vdd_pa vdd vss iref bias_en bias_en_n high_en high_en_n
+ step1 step2 step3 step4 step5 step6 step7 step8 step9 step10 step11 step12 step13 step14 step15
+ step1_n step2_n step3_n step4_n step5_n step6_n step7_n step8_n step9_n step10_n step11_n step12_n step13_n step14_n step15_n
xdrv rf_in bias_en idrv drv_out vdd vss
+ seg1 seg2 seg3 seg4 seg5 seg7 seg8 seg11 seg13 seg14 seg15 step12_n step10_n step9_n step6_n tropa_drv
xramp iref idrv bias_en
+ step1 step2 step3 step4 step5 step7 step8 step11 step13 step14 step15
+ step1_n step2_n step3_n step4_n step5_n step7_n step8_n step11_n step13_n step14_n step15_n
+ ireplica seg1 seg2 seg3 seg4 seg5 seg7 seg8 seg11 seg13 seg14 seg15 vdd vss tropa_ramp
xism drv_out vbias_a vbias_b high_en_n gate_a gate_b vss tropa_ism
xcore gate_a gate_b drain vcg vss tropa_core
xosm drain vdd_pa osm_out tropa_osm
xhf osm_out rf_out vss tropa_hf
xbias iref vdd vdd_pa vss bias_en bias_en_n high_en high_en_n vbias_a vbias_b vcg idrv ireplica tropa_bias
xovp drain iref idrv bias_en vdd vdd_pa vss tropa_ovp

* estimated wire loads between the blocks until they are drawn
* the kit's Magic extraction rules give, over field, metal 3 12.37 aF/um2 and 40.99 aF/um
* of each edge, metal 4 8.42 aF/um2 and 36.68 aF/um; lengths are those of a floorplan with
* the driver and interstage on the core's gate side and Lo, Co and the pad on its drain side
* drv_out: metal 4, 5 um wide, 150 um from the driver to Cs
cw_drv_out drv_out vss 17.3f
* gate_a: metal 3, 5 um wide, 100 um from Cs and Li to the core's gate entry
cw_gate_a gate_a vss 14.4f
* gate_b: metal 3, 3 um wide, 100 um from Cb and the shunt switch to the core
cw_gate_b gate_b vss 11.9f
* drain: metal 4, 10 um wide, 160 um from the core's drain edge to Lo and Co
cw_drain drain vss 25.2f
* osm_out: metal 4, 10 um wide, 30 um from Co to the harmonic filter's first capacitor
cw_osm_out osm_out vss 4.7f
* rf_out: metal 4, 10 um wide, 150 um from the output network to the pad
cw_rf_out rf_out vss 23.6f
* idrv: metal 3, 1 um wide, 200 um from the bias past the ramp DAC to the driver
cw_idrv idrv vss 18.9f
* ireplica: metal 3, 1 um wide, 100 um from the ramp DAC to the bias
cw_ireplica ireplica vss 9.4f
.ends tropa_rf
