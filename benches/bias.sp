TROPA bias with its loads, through enable, a loop step, both ranges and disable
.include ../build/xschem/tropa_bias.spice
.include ../build/xschem/tropa_ramp.spice
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_hf.spice
.include ../spice/tropa_core.spice

.param vdd=1.8 vdd_pa=3.3

* supplies: the bias, the driver, the cells and the reference each have their own
vvdd vdd 0 {vdd}
vpa pa 0 {vdd_pa}
vdrv drv_supply 0 {vdd}
vcells cells 0 {vdd_pa}
vref ref 0 {vdd}
iiref ref iref 50u

* enables as the control block drives them, through 1 kohm
* bias_en rises at 1 us and falls at 6 us; high_en rises with it, falls at 4 us and rises again at 5 us
ven en_drive 0 pwl(0 0 1u 0 1.0001u {vdd} 6u {vdd} 6.0001u 0)
ren en_drive bias_en 1k
venn en_n_drive 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 6u 0 6.0001u {vdd})
renn en_n_drive bias_en_n 1k
vhigh high_drive 0 pwl(0 0 1u 0 1.0001u {vdd} 4u {vdd} 4.0001u 0 5u 0 5.0001u {vdd} 6u {vdd} 6.0001u 0)
rhigh high_drive high_en 1k
vhighn high_n_drive 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 4u 0 4.0001u {vdd} 5u {vdd} 5.0001u 0 6u 0 6.0001u {vdd})
rhighn high_n_drive high_en_n 1k

xbias iref vdd pa 0 bias_en bias_en_n high_en high_en_n vbias_a vbias_b vcg idrv ireplica tropa_bias

* the ramp DAC at code 15, its steps moving with bias_en
xramp iref idrv bias_en
+ step1 step2 step3 step4 step5 step7 step8 step11 step13 step14 step15
+ step1_n step2_n step3_n step4_n step5_n step7_n step8_n step11_n step13_n step14_n step15_n
+ ireplica seg1 seg2 seg3 seg4 seg5 seg7 seg8 seg11 seg13 seg14 seg15 vdd 0 tropa_ramp
rst1 en_drive step1 1k
rstn1 en_n_drive step1_n 1k
rst2 en_drive step2 1k
rstn2 en_n_drive step2_n 1k
rst3 en_drive step3 1k
rstn3 en_n_drive step3_n 1k
rst4 en_drive step4 1k
rstn4 en_n_drive step4_n 1k
rst5 en_drive step5 1k
rstn5 en_n_drive step5_n 1k
rstn6 en_n_drive step6_n 1k
rst7 en_drive step7 1k
rstn7 en_n_drive step7_n 1k
rst8 en_drive step8 1k
rstn8 en_n_drive step8_n 1k
rstn9 en_n_drive step9_n 1k
rstn10 en_n_drive step10_n 1k
rst11 en_drive step11 1k
rstn11 en_n_drive step11_n 1k
rstn12 en_n_drive step12_n 1k
rst13 en_drive step13 1k
rstn13 en_n_drive step13_n 1k
rst14 en_drive step14 1k
rstn14 en_n_drive step14_n 1k
rst15 en_drive step15 1k
rstn15 en_n_drive step15_n 1k

* the bias's loads as in the amplifier: the driver on idrv, the interstage and the sixteen cells
xdrv rf_in bias_en idrv drv_out drv_supply 0
+ seg1 seg2 seg3 seg4 seg5 seg7 seg8 seg11 seg13 seg14 seg15 step12_n step10_n step9_n step6_n tropa_drv
rsrc rf_in 0 50
xism drv_out vbias_a vbias_b high_en_n gate_a gate_b 0 tropa_ism
xcore gate_a gate_b drain vcg 0 tropa_core
xosm drain cells osm_out tropa_osm
xhf osm_out rf_out 0 tropa_hf
rload rf_out 0 50

* loop step: 5 uA drawn from the replica drain from 3 us to 3.5 us
istep xbias.replica_d 0 pwl(0 0 3u 0 3.001u 5u 3.5u 5u 3.501u 0)

.options noinit

.control
save v(vbias_a) v(vbias_b) v(vcg) v(gate_a) v(gate_b) v(iref) v(idrv)
+ v(xcore.x0.mid) v(xcore.x8.mid) v(drv_out) v(xdrv.gate)
+ v(xbias.vbias) v(xbias.replica_mid) v(xbias.mirror_a) v(xramp.unit0) v(xramp.unit3) v(xbias.mirror_d) v(xbias.mid_ref) v(xbias.mid_low)
+ i(vvdd) i(vpa) i(vdrv) i(vcells)
tran 0.5n 8u 0 1n
let cells_ma = -1000*i(vcells)
let bias_ma = -1000*(i(vvdd) + i(vpa))
let drv_ma = -1000*i(vdrv)
let total_na = 1e6*(cells_ma + bias_ma + drv_ma)

* high range
meas tran vcg_v avg v(vcg) from=2.8u to=3u
meas tran vbias_a_v avg v(vbias_a) from=2.8u to=3u
meas tran vbias_b_v avg v(vbias_b) from=2.8u to=3u
meas tran mid_v avg v(xcore.x0.mid) from=2.8u to=3u
meas tran mid_ref_v avg v(xbias.mid_ref) from=2.8u to=3u
meas tran replica_mid_v avg v(xbias.replica_mid) from=2.8u to=3u
meas tran cell_current_ma avg cells_ma from=2.8u to=3u
meas tran bias_current_ma avg bias_ma from=2.8u to=3u
meas tran drv_current_ma avg drv_ma from=2.8u to=3u

* start-up: last time either gate bias lies outside 1% of its final value after bias_en rises
let window = (time gt 1u) and (time lt 3u)
let outside = (abs(v(vbias_a) - vbias_a_v) gt (0.01*vbias_a_v)) or (abs(v(vbias_b) - vbias_b_v) gt (0.01*vbias_b_v))
let settle_ns = (vecmax(time*window*outside) - 1u)*1e9
print settle_ns

* loop step response
meas tran step_vbias_v avg v(xbias.vbias) from=2.8u to=3u
meas tran step_vbias_after_v avg v(xbias.vbias) from=3.3u to=3.5u
meas tran step_vbias_min_v min v(xbias.vbias) from=3u to=3.3u
let loop_overshoot_pct = 100*((step_vbias_v - step_vbias_min_v)/(step_vbias_v - step_vbias_after_v) - 1)
print loop_overshoot_pct

* low range
meas tran low_vcg_v avg v(vcg) from=4.8u to=5u
meas tran low_vbias_a_v avg v(vbias_a) from=4.8u to=5u
meas tran low_vbias_b_v avg v(vbias_b) from=4.8u to=5u
meas tran low_mid_v avg v(xcore.x0.mid) from=4.8u to=5u
meas tran low_mid_b_v avg v(xcore.x8.mid) from=4.8u to=5u
meas tran low_cell_current_ma avg cells_ma from=4.8u to=5u
meas tran low_bias_current_ma avg bias_ma from=4.8u to=5u

* range changes: last time vbias_a, vbias_b or vcg lies outside 1% of its value at the end of the range
meas tran back_vcg_v avg v(vcg) from=5.8u to=6u
meas tran back_vbias_a_v avg v(vbias_a) from=5.8u to=6u
meas tran back_vbias_b_v avg v(vbias_b) from=5.8u to=6u
let to_low = (time gt 4u) and (time lt 5u)
let off_low = (abs(v(vcg) - low_vcg_v) gt 0.01*low_vcg_v) or (abs(v(vbias_a) - low_vbias_a_v) gt 0.01*low_vbias_a_v) or (abs(v(vbias_b) - low_vbias_b_v) gt 0.01*low_vbias_b_v)
let to_low_ns = (vecmax(time*to_low*off_low) - 4u)*1e9
let to_high = (time gt 5u) and (time lt 6u)
let off_high = (abs(v(vcg) - back_vcg_v) gt 0.01*back_vcg_v) or (abs(v(vbias_a) - back_vbias_a_v) gt 0.01*back_vbias_a_v) or (abs(v(vbias_b) - back_vbias_b_v) gt 0.01*back_vbias_b_v)
let to_high_ns = (vecmax(time*to_high*off_high) - 5u)*1e9
let range_settle_ns = max(to_low_ns, to_high_ns)
print to_low_ns to_high_ns range_settle_ns

* off, before enable and after disable
meas tran start_current_na avg total_na from=0.8u to=1u
meas tran off_current_na avg total_na from=7.8u to=8u
meas tran off_vbias_a_v avg v(vbias_a) from=7.8u to=8u
meas tran off_vcg_v avg v(vcg) from=7.8u to=8u

* thin-oxide stress over the whole run: every nfet_01v8 of the bias, the driver and cells 0 and 8
let thin = v(iref)
let thin = max(thin, v(xbias.mirror_a))
let thin = max(thin, v(xramp.unit0))
let thin = max(thin, v(xramp.unit3))
let thin = max(thin, v(xbias.mirror_d))
let thin = max(thin, abs(v(iref) - v(xbias.mirror_a)))
let thin = max(thin, abs(v(iref) - v(xramp.unit0)))
let thin = max(thin, abs(v(iref) - v(xramp.unit3)))
let thin = max(thin, abs(v(iref) - v(xbias.mirror_d)))
let thin = max(thin, v(xbias.mid_ref))
let thin = max(thin, abs(v(xbias.mid_ref) - v(xbias.mid_low)))
let thin = max(thin, v(xbias.replica_mid))
let thin = max(thin, abs(v(xbias.vbias) - v(xbias.replica_mid)))
let thin = max(thin, v(xbias.vbias))
let thin = max(thin, abs(v(iref) - v(xbias.vbias)))
let thin = max(thin, v(vbias_a))
let thin = max(thin, abs(v(iref) - v(vbias_a)))
let thin = max(thin, v(vbias_b))
let thin = max(thin, abs(v(iref) - v(vbias_b)))
let thin = max(thin, v(drv_out))
let thin = max(thin, abs(v(xdrv.gate) - v(drv_out)))
let thin = max(thin, v(xcore.x0.mid))
let thin = max(thin, abs(v(gate_a) - v(xcore.x0.mid)))
let thin = max(thin, v(xcore.x8.mid))
let thin = max(thin, abs(v(gate_b) - v(xcore.x8.mid)))
let thin_peak_v = vecmax(thin)
print thin_peak_v
.endc
.end
