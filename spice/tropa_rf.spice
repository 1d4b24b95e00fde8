* tropa_rf, the analog blocks of the amplifier

.subckt tropa_rf rf_in rf_out vdd_pa vdd vss iref bias_en bias_en_n high_en high_en_n
xdrv rf_in bias_en idrv drv_out vdd vss tropa_drv
xism drv_out vbias_a vbias_b high_en_n gate_a gate_b vss tropa_ism
xcore gate_a gate_b drain vcg vss tropa_core
xosm drain vdd_pa rf_out tropa_osm
xbias iref vdd vdd_pa vss bias_en bias_en_n high_en high_en_n vbias_a vbias_b vcg idrv tropa_bias
.ends tropa_rf
