TROPA ramp steps: the bias, the ramp DAC and the driver with their loads, no RF
.include ../build/xschem/tropa_bias.spice
.include ../build/xschem/tropa_ramp.spice
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_hf.spice
.include ../spice/tropa_core.spice

.param vdd=1.8 vdd_pa=3.3

* bias_en rises at t0 with code 0; the code steps up every tstep to 15 from t0 + tstep, then down to 0,
* and bias_en falls one step after code 0
.param t0=0.5u tstep=200n edge=100p

* supplies: the bias and ramp, the driver, the cells and the reference each have their own
vvdd vdd 0 {vdd}
vpa pa 0 {vdd_pa}
vdrv drv_supply 0 {vdd}
vcells cells 0 {vdd_pa}
vref ref 0 {vdd}
iiref ref iref 50u

* control lines as the control block drives them, through 1 kohm
ven en_drive 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+31*tstep} {vdd} {t0+31*tstep+edge} 0)
ren en_drive bias_en 1k
venn en_n_drive 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0 {t0+31*tstep} 0 {t0+31*tstep+edge} {vdd})
renn en_n_drive bias_en_n 1k
vhigh high_drive 0 {vdd}
rhigh high_drive high_en 1k
vhighn high_n_drive 0 0
rhighn high_n_drive high_en_n 1k
vst1 st1_drive 0 pwl(0 0 {t0+1*tstep} 0 {t0+1*tstep+edge} {vdd} {t0+30*tstep} {vdd} {t0+30*tstep+edge} 0)
rst1 st1_drive step1 1k
vstn1 stn1_drive 0 pwl(0 {vdd} {t0+1*tstep} {vdd} {t0+1*tstep+edge} 0 {t0+30*tstep} 0 {t0+30*tstep+edge} {vdd})
rstn1 stn1_drive step1_n 1k
vst2 st2_drive 0 pwl(0 0 {t0+2*tstep} 0 {t0+2*tstep+edge} {vdd} {t0+29*tstep} {vdd} {t0+29*tstep+edge} 0)
rst2 st2_drive step2 1k
vstn2 stn2_drive 0 pwl(0 {vdd} {t0+2*tstep} {vdd} {t0+2*tstep+edge} 0 {t0+29*tstep} 0 {t0+29*tstep+edge} {vdd})
rstn2 stn2_drive step2_n 1k
vst3 st3_drive 0 pwl(0 0 {t0+3*tstep} 0 {t0+3*tstep+edge} {vdd} {t0+28*tstep} {vdd} {t0+28*tstep+edge} 0)
rst3 st3_drive step3 1k
vstn3 stn3_drive 0 pwl(0 {vdd} {t0+3*tstep} {vdd} {t0+3*tstep+edge} 0 {t0+28*tstep} 0 {t0+28*tstep+edge} {vdd})
rstn3 stn3_drive step3_n 1k
vst4 st4_drive 0 pwl(0 0 {t0+4*tstep} 0 {t0+4*tstep+edge} {vdd} {t0+27*tstep} {vdd} {t0+27*tstep+edge} 0)
rst4 st4_drive step4 1k
vstn4 stn4_drive 0 pwl(0 {vdd} {t0+4*tstep} {vdd} {t0+4*tstep+edge} 0 {t0+27*tstep} 0 {t0+27*tstep+edge} {vdd})
rstn4 stn4_drive step4_n 1k
vst5 st5_drive 0 pwl(0 0 {t0+5*tstep} 0 {t0+5*tstep+edge} {vdd} {t0+26*tstep} {vdd} {t0+26*tstep+edge} 0)
rst5 st5_drive step5 1k
vstn5 stn5_drive 0 pwl(0 {vdd} {t0+5*tstep} {vdd} {t0+5*tstep+edge} 0 {t0+26*tstep} 0 {t0+26*tstep+edge} {vdd})
rstn5 stn5_drive step5_n 1k
vstn6 stn6_drive 0 pwl(0 {vdd} {t0+6*tstep} {vdd} {t0+6*tstep+edge} 0 {t0+25*tstep} 0 {t0+25*tstep+edge} {vdd})
rstn6 stn6_drive step6_n 1k
vst7 st7_drive 0 pwl(0 0 {t0+7*tstep} 0 {t0+7*tstep+edge} {vdd} {t0+24*tstep} {vdd} {t0+24*tstep+edge} 0)
rst7 st7_drive step7 1k
vstn7 stn7_drive 0 pwl(0 {vdd} {t0+7*tstep} {vdd} {t0+7*tstep+edge} 0 {t0+24*tstep} 0 {t0+24*tstep+edge} {vdd})
rstn7 stn7_drive step7_n 1k
vst8 st8_drive 0 pwl(0 0 {t0+8*tstep} 0 {t0+8*tstep+edge} {vdd} {t0+23*tstep} {vdd} {t0+23*tstep+edge} 0)
rst8 st8_drive step8 1k
vstn8 stn8_drive 0 pwl(0 {vdd} {t0+8*tstep} {vdd} {t0+8*tstep+edge} 0 {t0+23*tstep} 0 {t0+23*tstep+edge} {vdd})
rstn8 stn8_drive step8_n 1k
vstn9 stn9_drive 0 pwl(0 {vdd} {t0+9*tstep} {vdd} {t0+9*tstep+edge} 0 {t0+22*tstep} 0 {t0+22*tstep+edge} {vdd})
rstn9 stn9_drive step9_n 1k
vstn10 stn10_drive 0 pwl(0 {vdd} {t0+10*tstep} {vdd} {t0+10*tstep+edge} 0 {t0+21*tstep} 0 {t0+21*tstep+edge} {vdd})
rstn10 stn10_drive step10_n 1k
vst11 st11_drive 0 pwl(0 0 {t0+11*tstep} 0 {t0+11*tstep+edge} {vdd} {t0+20*tstep} {vdd} {t0+20*tstep+edge} 0)
rst11 st11_drive step11 1k
vstn11 stn11_drive 0 pwl(0 {vdd} {t0+11*tstep} {vdd} {t0+11*tstep+edge} 0 {t0+20*tstep} 0 {t0+20*tstep+edge} {vdd})
rstn11 stn11_drive step11_n 1k
vstn12 stn12_drive 0 pwl(0 {vdd} {t0+12*tstep} {vdd} {t0+12*tstep+edge} 0 {t0+19*tstep} 0 {t0+19*tstep+edge} {vdd})
rstn12 stn12_drive step12_n 1k
vst13 st13_drive 0 pwl(0 0 {t0+13*tstep} 0 {t0+13*tstep+edge} {vdd} {t0+18*tstep} {vdd} {t0+18*tstep+edge} 0)
rst13 st13_drive step13 1k
vstn13 stn13_drive 0 pwl(0 {vdd} {t0+13*tstep} {vdd} {t0+13*tstep+edge} 0 {t0+18*tstep} 0 {t0+18*tstep+edge} {vdd})
rstn13 stn13_drive step13_n 1k
vst14 st14_drive 0 pwl(0 0 {t0+14*tstep} 0 {t0+14*tstep+edge} {vdd} {t0+17*tstep} {vdd} {t0+17*tstep+edge} 0)
rst14 st14_drive step14 1k
vstn14 stn14_drive 0 pwl(0 {vdd} {t0+14*tstep} {vdd} {t0+14*tstep+edge} 0 {t0+17*tstep} 0 {t0+17*tstep+edge} {vdd})
rstn14 stn14_drive step14_n 1k
vst15 st15_drive 0 pwl(0 0 {t0+15*tstep} 0 {t0+15*tstep+edge} {vdd} {t0+16*tstep} {vdd} {t0+16*tstep+edge} 0)
rst15 st15_drive step15 1k
vstn15 stn15_drive 0 pwl(0 {vdd} {t0+15*tstep} {vdd} {t0+15*tstep+edge} 0 {t0+16*tstep} 0 {t0+16*tstep+edge} {vdd})
rstn15 stn15_drive step15_n 1k

xbias iref vdd pa 0 bias_en bias_en_n high_en high_en_n vbias_a vbias_b vcg idrv ireplica tropa_bias
xramp iref idrv bias_en
+ step1 step2 step3 step4 step5 step7 step8 step11 step13 step14 step15
+ step1_n step2_n step3_n step4_n step5_n step7_n step8_n step11_n step13_n step14_n step15_n
+ ireplica seg1 seg2 seg3 seg4 seg5 seg7 seg8 seg11 seg13 seg14 seg15 vdd 0 tropa_ramp
* the wire loads of idrv and ireplica, as in tropa_rf
cw_idrv idrv 0 18.9f
cw_ireplica ireplica 0 9.4f

* the bias's loads as in the amplifier: the driver on idrv, the interstage and the sixteen cells
xdrv rf_in bias_en idrv drv_out drv_supply 0
+ seg1 seg2 seg3 seg4 seg5 seg7 seg8 seg11 seg13 seg14 seg15 step12_n step10_n step9_n step6_n tropa_drv
rsrc rf_in 0 50
xism drv_out vbias_a vbias_b high_en_n gate_a gate_b 0 tropa_ism
xcore gate_a gate_b drain vcg 0 tropa_core
xosm drain cells osm_out tropa_osm
xhf osm_out rf_out 0 tropa_hf
rload rf_out 0 50

.options noinit

.control
save v(vbias_a) v(xbias.replica_d) v(idrv) v(bias_en) i(vdrv) i(vcells)
tran 0.5n 6.9u 0 1n
let driver_ma = -1000*i(vdrv)
let cells_ma = -1000*i(vcells)
let replica_d = v(xbias.replica_d)
let vbias_a = v(vbias_a)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat driver_ma replica_d vbias_a cells_ma
.endc
.end
