TROPA bias loaded with the sixteen unit cells, through enable, both ranges and disable
.include ../build/xschem/tropa_bias.spice
.include ../build/xschem/tropa_cell.spice

.param vdd=1.8 vdd_pa=3.3

* supplies: the bias, the cells and the reference each have their own
vvdd vdd 0 {vdd}
vpa pa 0 {vdd_pa}
vcells cells 0 {vdd_pa}
vref ref 0 {vdd}
iiref ref iref 50u

* enables as the control block drives them, through 1 kohm
* bias_en and high_en rise at 1 us, high_en falls at 4 us, bias_en falls at 6 us
ven en_drive 0 pwl(0 0 1u 0 1.0001u {vdd} 6u {vdd} 6.0001u 0)
ren en_drive bias_en 1k
venn en_n_drive 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 6u 0 6.0001u {vdd})
renn en_n_drive bias_en_n 1k
vhigh high_drive 0 pwl(0 0 1u 0 1.0001u {vdd} 4u {vdd} 4.0001u 0)
rhigh high_drive high_en 1k
vhighn high_n_drive 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 4u 0 4.0001u {vdd})
rhighn high_n_drive high_en_n 1k

xbias iref vdd pa 0 bias_en bias_en_n high_en high_en_n vbias_a vbias_b vcg tropa_bias

* loop step: 5 uA drawn from the replica drain from 3 us to 4 us
istep xbias.replica_d 0 pwl(0 0 3u 0 3.001u 5u 4u 5u 4.001u 0)

* cells 0 to 7 on vbias_a, cells 8 to 15 behind the interstage's gate_b resistor
rdrain cells drain 1
x0 drain vbias_a vcg 0 tropa_cell
x1 drain vbias_a vcg 0 tropa_cell
x2 drain vbias_a vcg 0 tropa_cell
x3 drain vbias_a vcg 0 tropa_cell
x4 drain vbias_a vcg 0 tropa_cell
x5 drain vbias_a vcg 0 tropa_cell
x6 drain vbias_a vcg 0 tropa_cell
x7 drain vbias_a vcg 0 tropa_cell
xrb gate_b vbias_b 0 sky130_fd_pr__res_high_po w=0.35 l=50
x8 drain gate_b vcg 0 tropa_cell
x9 drain gate_b vcg 0 tropa_cell
x10 drain gate_b vcg 0 tropa_cell
x11 drain gate_b vcg 0 tropa_cell
x12 drain gate_b vcg 0 tropa_cell
x13 drain gate_b vcg 0 tropa_cell
x14 drain gate_b vcg 0 tropa_cell
x15 drain gate_b vcg 0 tropa_cell

.options noinit

.control
save v(vbias_a) v(vbias_b) v(vcg) v(gate_b) v(x0.mid) v(x8.mid) v(iref)
+ v(xbias.vbias) v(xbias.replica_mid) v(xbias.mirror_a) v(xbias.mirror_b)
+ i(vvdd) i(vpa) i(vcells)
tran 1n 8u 0 2n
let cells_ma = -1000*i(vcells)
let bias_ma = -1000*(i(vvdd) + i(vpa))
let total_na = 1e6*(cells_ma + bias_ma)

* high range
meas tran vcg_v avg v(vcg) from=2.8u to=3u
meas tran vbias_a_v avg v(vbias_a) from=2.8u to=3u
meas tran vbias_b_v avg v(vbias_b) from=2.8u to=3u
meas tran mid_v avg v(x0.mid) from=2.8u to=3u
meas tran replica_mid_v avg v(xbias.replica_mid) from=2.8u to=3u
meas tran cell_current_ma avg cells_ma from=2.8u to=3u
meas tran bias_current_ma avg bias_ma from=2.8u to=3u

* settling: last time vbias_a lies outside 1% of its final value after bias_en rises
let window = (time gt 1u) and (time lt 3u)
let outside = abs(v(vbias_a) - vbias_a_v) gt (0.01*vbias_a_v)
let settle_ns = (vecmax(time*window*outside) - 1u)*1e9
print settle_ns

* loop step response
meas tran step_vbias_v avg v(xbias.vbias) from=2.8u to=3u
meas tran step_vbias_after_v avg v(xbias.vbias) from=3.8u to=4u
meas tran step_vbias_min_v min v(xbias.vbias) from=3u to=3.8u
let loop_overshoot_pct = 100*((step_vbias_v - step_vbias_min_v)/(step_vbias_v - step_vbias_after_v) - 1)
print loop_overshoot_pct

* low range
meas tran low_vbias_a_v avg v(vbias_a) from=5.8u to=6u
meas tran low_vbias_b_v avg v(vbias_b) from=5.8u to=6u
meas tran low_mid_b_v avg v(x8.mid) from=5.8u to=6u
meas tran low_cell_current_ma avg cells_ma from=5.8u to=6u
meas tran low_bias_current_ma avg bias_ma from=5.8u to=6u

* off, before enable and after disable
meas tran start_current_na avg total_na from=0.8u to=1u
meas tran off_current_na avg total_na from=7.8u to=8u
meas tran off_vbias_a_v avg v(vbias_a) from=7.8u to=8u
meas tran off_vcg_v avg v(vcg) from=7.8u to=8u

* thin-oxide stress over the whole run: every nfet_01v8 of the bias and of cells 0 and 8
let thin = v(xbias.mirror_a)
let thin = max(thin, v(xbias.mirror_b))
let thin = max(thin, v(xbias.replica_mid))
let thin = max(thin, v(xbias.vbias))
let thin = max(thin, abs(v(xbias.vbias) - v(xbias.replica_mid)))
let thin = max(thin, abs(v(iref) - v(xbias.mirror_a)))
let thin = max(thin, abs(v(iref) - v(xbias.mirror_b)))
let thin = max(thin, abs(v(iref) - v(xbias.vbias)))
let thin = max(thin, v(x0.mid))
let thin = max(thin, abs(v(vbias_a) - v(x0.mid)))
let thin = max(thin, v(x8.mid))
let thin = max(thin, abs(v(gate_b) - v(x8.mid)))
let thin_peak_v = vecmax(thin)
print thin_peak_v
.endc
.end
