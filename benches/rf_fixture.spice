* tropa_rf with its supplies, reference and control inputs; the range follows the parameter high
xdut rf_in rf_out vdd_pa vdd 0 iref bias_en bias_en_n high_en high_en_n tropa_rf

vvdd vdd 0 {vdd}
vvpa vdd_pa 0 {vdd_pa}
iiref vdd iref 50u

* control inputs at logic levels through 1 kohm, as the control block drives them
vben ben_drive 0 {vdd}
rben ben_drive bias_en 1k
vbenn benn_drive 0 0
rbenn benn_drive bias_en_n 1k
vhen hen_drive 0 {vdd*high}
rhen hen_drive high_en 1k
vhenn henn_drive 0 {vdd*(1-high)}
rhenn henn_drive high_en_n 1k
