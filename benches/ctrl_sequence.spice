* the control block's sequence and its checks, shared by the ctrl bench (the cells in transistors) and the
* ctrl_evt bench (the same netlist as XSPICE logic, the view that the dc and tx benches include)

.param vdd=1.8

Vdd vdd 0 {vdd}

* 32 MHz clock, rising edges at 15.625 ns + k 31.25 ns
Vclk clk_source 0 PULSE(0 {vdd} 15.575n 100p 100p 15.525n 31.25n)
Rclk clk_source clk 50

* pins move on the falling clock edges; pwr is 0 (ceiling 5) but for edges 30 and 31, where it is 1
Vrst rst_n_source 0 PWL(0 0 93.7n 0 93.8n {vdd} 2124.95n {vdd} 2125.05n 0)
Rrst rst_n_source rst_n 50
Ven en_source 0 PWL(0 0 187.45n 0 187.55n {vdd} 1124.95n {vdd} 1125.05n 0 1937.45n 0 1937.55n {vdd})
Ren en_source en 50
Vrange range_lo_source 0 PWL(0 0 468.7n 0 468.8n {vdd} 1249.95n {vdd} 1250.05n 0)
Rrange range_lo_source range_lo 50
Vpwr0 pwr0_source 0 PWL(0 0 937.45n 0 937.55n {vdd} 999.95n {vdd} 1000.05n 0)
Rpwr0 pwr0_source pwr0 50
Vpwr1 pwr1_source 0 0
Rpwr1 pwr1_source pwr1 50

Xdut clk rst_n en range_lo bias_en bias_en_n high_en high_en_n pwr0 pwr1
+ level0 level1 level2 level3 level4 level5 level6 level7 level8 level9 level10 level11 level12 level13 level14
+ level_n0 level_n1 level_n2 level_n3 level_n4 level_n5 level_n6 level_n7 level_n8 level_n9 level_n10 level_n11 level_n12 level_n13 level_n14 vdd 0 tropa_ctrl

* switch gate wiring and the current units
Cbias bias_en 0 50f
Cbias_n bias_en_n 0 50f
Chigh high_en 0 50f
Chigh_n high_en_n 0 50f
Clevel0 level0 0 50f
Clevel1 level1 0 50f
Clevel2 level2 0 50f
Clevel3 level3 0 50f
Clevel4 level4 0 50f
Clevel5 level5 0 50f
Clevel6 level6 0 50f
Clevel7 level7 0 50f
Clevel8 level8 0 50f
Clevel9 level9 0 50f
Clevel10 level10 0 50f
Clevel11 level11 0 50f
Clevel12 level12 0 50f
Clevel13 level13 0 50f
Clevel14 level14 0 50f
Clevel_n0 level_n0 0 50f
Clevel_n1 level_n1 0 50f
Clevel_n2 level_n2 0 50f
Clevel_n3 level_n3 0 50f
Clevel_n4 level_n4 0 50f
Clevel_n5 level_n5 0 50f
Clevel_n6 level_n6 0 50f
Clevel_n7 level_n7 0 50f
Clevel_n8 level_n8 0 50f
Clevel_n9 level_n9 0 50f
Clevel_n10 level_n10 0 50f
Clevel_n11 level_n11 0 50f
Clevel_n12 level_n12 0 50f
Clevel_n13 level_n13 0 50f
Clevel_n14 level_n14 0 50f


.save v(clk) v(rst_n) v(en) v(range_lo) v(pwr0) v(bias_en) v(bias_en_n) v(high_en) v(high_en_n)
+ v(level0) v(level1) v(level2) v(level3) v(level4) v(level5) v(level6) v(level7) v(level8) v(level9) v(level10) v(level11) v(level12) v(level13) v(level14)

* the step limit of 0.5 ns keeps the 71 cycles within a few minutes, and the
* step control still resolves every 100 ps edge
.tran 0.1n 2230n 0 0.5n

* levels in each phase: reset, idle, on at code 0, low range at code 3, the ceiling of 5, code 6 with pwr at 1,
* back at 5, ramp-down at code 3 in the high range, code 0 before the release, off, on again at code 1
.meas tran bias_en_reset_v find v(bias_en) at=85n
.meas tran bias_en_n_reset_v find v(bias_en_n) at=85n
.meas tran high_en_reset_v find v(high_en) at=85n
.meas tran high_en_n_reset_v find v(high_en_n) at=85n
.meas tran level0_reset_v find v(level0) at=85n

.meas tran bias_en_idle_v find v(bias_en) at=178.75n
.meas tran bias_en_n_idle_v find v(bias_en_n) at=178.75n
.meas tran high_en_idle_v find v(high_en) at=178.75n
.meas tran high_en_n_idle_v find v(high_en_n) at=178.75n
.meas tran level0_idle_v find v(level0) at=178.75n

.meas tran bias_en_on_v find v(bias_en) at=272.5n
.meas tran bias_en_n_on_v find v(bias_en_n) at=272.5n
.meas tran high_en_on_v find v(high_en) at=272.5n
.meas tran high_en_n_on_v find v(high_en_n) at=272.5n
.meas tran level0_on_v find v(level0) at=272.5n

.meas tran bias_en_low_v find v(bias_en) at=600n
.meas tran bias_en_n_low_v find v(bias_en_n) at=600n
.meas tran high_en_low_v find v(high_en) at=600n
.meas tran high_en_n_low_v find v(high_en_n) at=600n
.meas tran level2_low_v find v(level2) at=600n
.meas tran level3_low_v find v(level3) at=600n

.meas tran bias_en_ceiling_v find v(bias_en) at=920n
.meas tran bias_en_n_ceiling_v find v(bias_en_n) at=920n
.meas tran high_en_ceiling_v find v(high_en) at=920n
.meas tran high_en_n_ceiling_v find v(high_en_n) at=920n
.meas tran level4_ceiling_v find v(level4) at=920n
.meas tran level5_ceiling_v find v(level5) at=920n

.meas tran bias_en_raised_v find v(bias_en) at=1040n
.meas tran bias_en_n_raised_v find v(bias_en_n) at=1040n
.meas tran high_en_raised_v find v(high_en) at=1040n
.meas tran high_en_n_raised_v find v(high_en_n) at=1040n
.meas tran level5_raised_v find v(level5) at=1040n
.meas tran level6_raised_v find v(level6) at=1040n

.meas tran bias_en_lowered_v find v(bias_en) at=1120n
.meas tran bias_en_n_lowered_v find v(bias_en_n) at=1120n
.meas tran high_en_lowered_v find v(high_en) at=1120n
.meas tran high_en_n_lowered_v find v(high_en_n) at=1120n
.meas tran level4_lowered_v find v(level4) at=1120n
.meas tran level5_lowered_v find v(level5) at=1120n

.meas tran bias_en_down_v find v(bias_en) at=1400n
.meas tran bias_en_n_down_v find v(bias_en_n) at=1400n
.meas tran high_en_down_v find v(high_en) at=1400n
.meas tran high_en_n_down_v find v(high_en_n) at=1400n
.meas tran level2_down_v find v(level2) at=1400n
.meas tran level3_down_v find v(level3) at=1400n

.meas tran bias_en_zero_v find v(bias_en) at=1800n
.meas tran bias_en_n_zero_v find v(bias_en_n) at=1800n
.meas tran high_en_zero_v find v(high_en) at=1800n
.meas tran high_en_n_zero_v find v(high_en_n) at=1800n
.meas tran level0_zero_v find v(level0) at=1800n

.meas tran bias_en_off_v find v(bias_en) at=1900n
.meas tran bias_en_n_off_v find v(bias_en_n) at=1900n
.meas tran high_en_off_v find v(high_en) at=1900n
.meas tran high_en_n_off_v find v(high_en_n) at=1900n
.meas tran level0_off_v find v(level0) at=1900n

.meas tran bias_en_resumed_v find v(bias_en) at=2100n
.meas tran bias_en_n_resumed_v find v(bias_en_n) at=2100n
.meas tran high_en_resumed_v find v(high_en) at=2100n
.meas tran high_en_n_resumed_v find v(high_en_n) at=2100n
.meas tran level0_resumed_v find v(level0) at=2100n
.meas tran level1_resumed_v find v(level1) at=2100n

* before the next clock edge at 2140.625 ns, so the reset itself clears the outputs
.meas tran bias_en_abort_v find v(bias_en) at=2137n
.meas tran bias_en_n_abort_v find v(bias_en_n) at=2137n
.meas tran high_en_abort_v find v(high_en) at=2137n
.meas tran high_en_n_abort_v find v(high_en_n) at=2137n
.meas tran level0_abort_v find v(level0) at=2137n

.meas tran bias_en_held_v find v(bias_en) at=2200n
.meas tran bias_en_n_held_v find v(bias_en_n) at=2200n
.meas tran high_en_held_v find v(high_en) at=2200n
.meas tran high_en_n_held_v find v(high_en_n) at=2200n
.meas tran level0_held_v find v(level0) at=2200n

* levels against the sequence
.meas tran ctrl_errors param='(bias_en_reset_v > vdd/2) + (bias_en_n_reset_v <= vdd/2) + (high_en_reset_v > vdd/2) + (high_en_n_reset_v <= vdd/2)
+ + (level0_reset_v > vdd/2)
+ + (bias_en_idle_v > vdd/2) + (bias_en_n_idle_v <= vdd/2) + (high_en_idle_v > vdd/2) + (high_en_n_idle_v <= vdd/2)
+ + (level0_idle_v > vdd/2)
+ + (bias_en_on_v <= vdd/2) + (bias_en_n_on_v > vdd/2) + (high_en_on_v <= vdd/2) + (high_en_n_on_v > vdd/2)
+ + (level0_on_v > vdd/2)
+ + (bias_en_low_v <= vdd/2) + (bias_en_n_low_v > vdd/2) + (high_en_low_v > vdd/2) + (high_en_n_low_v <= vdd/2)
+ + (level2_low_v <= vdd/2) + (level3_low_v > vdd/2)
+ + (bias_en_ceiling_v <= vdd/2) + (bias_en_n_ceiling_v > vdd/2) + (high_en_ceiling_v > vdd/2) + (high_en_n_ceiling_v <= vdd/2)
+ + (level4_ceiling_v <= vdd/2) + (level5_ceiling_v > vdd/2)
+ + (bias_en_raised_v <= vdd/2) + (bias_en_n_raised_v > vdd/2) + (high_en_raised_v > vdd/2) + (high_en_n_raised_v <= vdd/2)
+ + (level5_raised_v <= vdd/2) + (level6_raised_v > vdd/2)
+ + (bias_en_lowered_v <= vdd/2) + (bias_en_n_lowered_v > vdd/2) + (high_en_lowered_v > vdd/2) + (high_en_n_lowered_v <= vdd/2)
+ + (level4_lowered_v <= vdd/2) + (level5_lowered_v > vdd/2)
+ + (bias_en_down_v <= vdd/2) + (bias_en_n_down_v > vdd/2) + (high_en_down_v <= vdd/2) + (high_en_n_down_v > vdd/2)
+ + (level2_down_v <= vdd/2) + (level3_down_v > vdd/2)
+ + (bias_en_zero_v <= vdd/2) + (bias_en_n_zero_v > vdd/2) + (high_en_zero_v <= vdd/2) + (high_en_n_zero_v > vdd/2)
+ + (level0_zero_v > vdd/2)
+ + (bias_en_off_v > vdd/2) + (bias_en_n_off_v <= vdd/2) + (high_en_off_v > vdd/2) + (high_en_n_off_v <= vdd/2)
+ + (level0_off_v > vdd/2)
+ + (bias_en_resumed_v <= vdd/2) + (bias_en_n_resumed_v > vdd/2) + (high_en_resumed_v <= vdd/2) + (high_en_n_resumed_v > vdd/2)
+ + (level0_resumed_v <= vdd/2) + (level1_resumed_v > vdd/2)
+ + (bias_en_abort_v > vdd/2) + (bias_en_n_abort_v <= vdd/2) + (high_en_abort_v > vdd/2) + (high_en_n_abort_v <= vdd/2)
+ + (level0_abort_v > vdd/2)
+ + (bias_en_held_v > vdd/2) + (bias_en_n_held_v <= vdd/2) + (high_en_held_v > vdd/2) + (high_en_n_held_v <= vdd/2)
+ + (level0_held_v > vdd/2)'

* clock-to-output delays, bias_en and high_en from the seventh edge and level0 from the eleventh
.meas tran bias_en_delay trig v(clk) val='vdd/2' rise=7 targ v(bias_en) val='vdd/2' rise=1
.meas tran bias_en_n_delay trig v(clk) val='vdd/2' rise=7 targ v(bias_en_n) val='vdd/2' fall=1
.meas tran high_en_delay trig v(clk) val='vdd/2' rise=7 targ v(high_en) val='vdd/2' rise=1
.meas tran high_en_n_delay trig v(clk) val='vdd/2' rise=7 targ v(high_en_n) val='vdd/2' fall=1
.meas tran level_delay trig v(clk) val='vdd/2' rise=11 targ v(level0) val='vdd/2' rise=1
.meas tran reset_delay trig v(rst_n) val='vdd/2' fall=1 targ v(bias_en) val='vdd/2' fall=2
.meas tran level_reset_delay trig v(rst_n) val='vdd/2' fall=1 targ v(level0) val='vdd/2' fall=2
.meas tran bias_en_delay_ns param='bias_en_delay*1e9'
.meas tran bias_en_n_delay_ns param='bias_en_n_delay*1e9'
.meas tran high_en_delay_ns param='high_en_delay*1e9'
.meas tran high_en_n_delay_ns param='high_en_n_delay*1e9'
.meas tran level_delay_ns param='level_delay*1e9'
.meas tran reset_delay_ns param='reset_delay*1e9'
.meas tran level_reset_delay_ns param='level_reset_delay*1e9'

* ramp timing, four clock periods (125 ns) each
.meas tran first_step trig v(bias_en) val='vdd/2' rise=1 targ v(level0) val='vdd/2' rise=1
.meas tran ramp_step trig v(level3) val='vdd/2' rise=1 targ v(level4) val='vdd/2' rise=1
.meas tran bias_release trig v(level0) val='vdd/2' fall=1 targ v(bias_en) val='vdd/2' fall=1
.meas tran high_release trig v(level0) val='vdd/2' fall=1 targ v(high_en) val='vdd/2' fall=2
.meas tran first_step_ns param='first_step*1e9'
.meas tran ramp_step_ns param='ramp_step*1e9'
.meas tran bias_release_ns param='bias_release*1e9'
.meas tran high_release_ns param='high_release*1e9'


* the block's own power from vdd: idle after reset with the clock running and en low, and while the ramp steps up
* (its outputs loaded by the 50 fF above); in the XSPICE view only the outputs' loads draw
.meas tran ctrl_idle_uw avg par('-v(vdd)*i(vdd)*1e6') from=100n to=180n
.meas tran ctrl_ramp_uw avg par('-v(vdd)*i(vdd)*1e6') from=250n to=450n
