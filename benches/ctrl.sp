TROPA control block: reset, ramp up and down in both ranges, a ceiling change and asynchronous reset
.include ../build/rtl/tropa_ctrl.spice
.include ../build/kit/sky130_fd_sc_hd.spice
.include ctrl_sequence.spice
.end
