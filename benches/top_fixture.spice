* tropa with supplies ramped from zero, its reference, a 32 MHz clock and reset released at 93.75 ns
xdut rf_in rf_out vdd_pa vdd 0 iref clk rst_n en range_lo pwr1 pwr0 tropa

vvdd vdd 0 pwl(0 0 50n {vdd})
vvpa vdd_pa 0 pwl(0 0 50n {vdd_pa})
iiref vdd iref 50u

* rising clock edges at 15.625 ns + k 31.25 ns; pins move on falling edges, through 50 ohm with 100 ps edges
vclk clk_drive 0 pulse(0 {vdd} 15.575n 100p 100p 15.525n 31.25n)
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 93.7n 0 93.8n {vdd})
rrst rst_drive rst_n 50

* the ramp's ceiling at code 15
vpwr1 pwr1_drive 0 {vdd}
rpwr1 pwr1_drive pwr1 50
vpwr0 pwr0_drive 0 {vdd}
rpwr0 pwr0_drive pwr0 50
