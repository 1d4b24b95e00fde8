* tropa, the amplifier with its control block

.subckt tropa rf_in rf_out vdd_pa vdd vss iref clk rst_n en range_lo pwr1 pwr0
xctrl clk rst_n en range_lo bias_en bias_en_n high_en high_en_n pwr0 pwr1
+ step1 step2 step3 step4 step5 step6 step7 step8 step9 step10 step11 step12 step13 step14 step15
+ step1_n step2_n step3_n step4_n step5_n step6_n step7_n step8_n step9_n step10_n step11_n step12_n step13_n step14_n step15_n vdd vss tropa_ctrl
xrf rf_in rf_out vdd_pa vdd vss iref bias_en bias_en_n high_en high_en_n
+ step1 step2 step3 step4 step5 step6 step7 step8 step9 step10 step11 step12 step13 step14 step15
+ step1_n step2_n step3_n step4_n step5_n step6_n step7_n step8_n step9_n step10_n step11_n step12_n step13_n step14_n step15_n tropa_rf
.ends tropa
