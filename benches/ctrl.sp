TROPA control block: reset, both ranges, disable and asynchronous reset
.include ../build/rtl/tropa_ctrl.spice
.include ../build/kit/sky130_fd_sc_hd.spice

.param vdd=1.8

Vdd vdd 0 {vdd}

* 32 MHz clock, rising edges at 15.625 ns + k 31.25 ns
Vclk clk_source 0 PULSE(0 {vdd} 15.575n 100p 100p 15.525n 31.25n)
Rclk clk_source clk 50

* pins move on the falling clock edges
Vrst rst_n_source 0 PWL(0 0 93.7n 0 93.8n {vdd} 562.45n {vdd} 562.55n 0)
Rrst rst_n_source rst_n 50
Ven en_source 0 PWL(0 0 187.45n 0 187.55n {vdd} 374.95n {vdd} 375.05n 0 468.7n 0 468.8n {vdd})
Ren en_source en 50
Vrange range_lo_source 0 PWL(0 0 281.2n 0 281.3n {vdd} 468.7n {vdd} 468.8n 0)
Rrange range_lo_source range_lo 50

Xdut clk rst_n en range_lo bias_en bias_en_n high_en high_en_n vdd 0 tropa_ctrl

* switch gate wiring
Cbias bias_en 0 50f
Cbias_n bias_en_n 0 50f
Chigh high_en 0 50f
Chigh_n high_en_n 0 50f

.save v(clk) v(rst_n) v(bias_en) v(bias_en_n) v(high_en) v(high_en_n)
.tran 20p 660n

* levels, 85 ns into each phase
.meas tran bias_en_reset_v find v(bias_en) at=85n
.meas tran bias_en_n_reset_v find v(bias_en_n) at=85n
.meas tran high_en_reset_v find v(high_en) at=85n
.meas tran high_en_n_reset_v find v(high_en_n) at=85n

.meas tran bias_en_idle_v find v(bias_en) at=178.75n
.meas tran bias_en_n_idle_v find v(bias_en_n) at=178.75n
.meas tran high_en_idle_v find v(high_en) at=178.75n
.meas tran high_en_n_idle_v find v(high_en_n) at=178.75n

.meas tran bias_en_high_v find v(bias_en) at=272.5n
.meas tran bias_en_n_high_v find v(bias_en_n) at=272.5n
.meas tran high_en_high_v find v(high_en) at=272.5n
.meas tran high_en_n_high_v find v(high_en_n) at=272.5n

.meas tran bias_en_low_v find v(bias_en) at=366.25n
.meas tran bias_en_n_low_v find v(bias_en_n) at=366.25n
.meas tran high_en_low_v find v(high_en) at=366.25n
.meas tran high_en_n_low_v find v(high_en_n) at=366.25n

.meas tran bias_en_off_v find v(bias_en) at=460n
.meas tran bias_en_n_off_v find v(bias_en_n) at=460n
.meas tran high_en_off_v find v(high_en) at=460n
.meas tran high_en_n_off_v find v(high_en_n) at=460n

.meas tran bias_en_resumed_v find v(bias_en) at=553.75n
.meas tran bias_en_n_resumed_v find v(bias_en_n) at=553.75n
.meas tran high_en_resumed_v find v(high_en) at=553.75n
.meas tran high_en_n_resumed_v find v(high_en_n) at=553.75n

* before the next clock edge at 578.125 ns, so the reset itself clears the outputs
.meas tran bias_en_abort_v find v(bias_en) at=575n
.meas tran bias_en_n_abort_v find v(bias_en_n) at=575n
.meas tran high_en_abort_v find v(high_en) at=575n
.meas tran high_en_n_abort_v find v(high_en_n) at=575n

.meas tran bias_en_held_v find v(bias_en) at=650n
.meas tran bias_en_n_held_v find v(bias_en_n) at=650n
.meas tran high_en_held_v find v(high_en) at=650n
.meas tran high_en_n_held_v find v(high_en_n) at=650n

* levels against the truth table
.meas tran ctrl_errors param='(bias_en_reset_v > vdd/2) + (bias_en_n_reset_v <= vdd/2)
+ + (high_en_reset_v > vdd/2) + (high_en_n_reset_v <= vdd/2)
+ + (bias_en_idle_v > vdd/2) + (bias_en_n_idle_v <= vdd/2)
+ + (high_en_idle_v > vdd/2) + (high_en_n_idle_v <= vdd/2)
+ + (bias_en_high_v <= vdd/2) + (bias_en_n_high_v > vdd/2)
+ + (high_en_high_v <= vdd/2) + (high_en_n_high_v > vdd/2)
+ + (bias_en_low_v <= vdd/2) + (bias_en_n_low_v > vdd/2)
+ + (high_en_low_v > vdd/2) + (high_en_n_low_v <= vdd/2)
+ + (bias_en_off_v > vdd/2) + (bias_en_n_off_v <= vdd/2)
+ + (high_en_off_v > vdd/2) + (high_en_n_off_v <= vdd/2)
+ + (bias_en_resumed_v <= vdd/2) + (bias_en_n_resumed_v > vdd/2)
+ + (high_en_resumed_v <= vdd/2) + (high_en_n_resumed_v > vdd/2)
+ + (bias_en_abort_v > vdd/2) + (bias_en_n_abort_v <= vdd/2)
+ + (high_en_abort_v > vdd/2) + (high_en_n_abort_v <= vdd/2)
+ + (bias_en_held_v > vdd/2) + (bias_en_n_held_v <= vdd/2)
+ + (high_en_held_v > vdd/2) + (high_en_n_held_v <= vdd/2)'

* delays from the clock edge that enables the high range (the seventh)
.meas tran bias_en_delay trig v(clk) val='vdd/2' rise=7 targ v(bias_en) val='vdd/2' rise=1
.meas tran bias_en_n_delay trig v(clk) val='vdd/2' rise=7 targ v(bias_en_n) val='vdd/2' fall=1
.meas tran high_en_delay trig v(clk) val='vdd/2' rise=7 targ v(high_en) val='vdd/2' rise=1
.meas tran high_en_n_delay trig v(clk) val='vdd/2' rise=7 targ v(high_en_n) val='vdd/2' fall=1
.meas tran reset_delay trig v(rst_n) val='vdd/2' fall=1 targ v(bias_en) val='vdd/2' fall=2
.meas tran bias_en_delay_ns param='bias_en_delay*1e9'
.meas tran bias_en_n_delay_ns param='bias_en_n_delay*1e9'
.meas tran high_en_delay_ns param='high_en_delay*1e9'
.meas tran high_en_n_delay_ns param='high_en_n_delay*1e9'
.meas tran reset_delay_ns param='reset_delay*1e9'

.end
