TROPA small-signal S-parameters in both ranges
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_bias.spice
.include ../spice/tropa_core.spice
.include ../spice/tropa_rf.spice

.param vdd=1.8 vdd_pa=3.3
.param high=1

xdut rf_in rf_out vdd_pa vdd 0 iref bias_en bias_en_n high_en high_en_n tropa_rf

vvdd vdd 0 {vdd}
vvpa vdd_pa 0 {vdd_pa}
iiref vdd iref 50u

* control inputs through 1 kohm, range from the parameter high
vben ben_drive 0 {vdd}
rben ben_drive bias_en 1k
vbenn benn_drive 0 0
rbenn benn_drive bias_en_n 1k
vhen hen_drive 0 {vdd*high}
rhen hen_drive high_en 1k
vhenn henn_drive 0 {vdd*(1-high)}
rhenn henn_drive high_en_n 1k

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
let Rbase = 50
sp dec 100 0.1e9 10e9
wrs2p high.s2p
alterparam high=0
reset
sp dec 100 0.1e9 10e9
wrs2p low.s2p
.endc
.end
