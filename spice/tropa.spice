* tropa, the amplifier with its control block

.subckt tropa rf_in rf_out vdd_pa vdd vss iref clk rst_n en range_lo
xctrl clk rst_n en range_lo bias_en bias_en_n high_en high_en_n vdd vss tropa_ctrl
xrf rf_in rf_out vdd_pa vdd vss iref bias_en bias_en_n high_en high_en_n tropa_rf
.ends tropa
