TROPA over-voltage protection alone at rest: its quiescent current and the current it passes into idrv
.include ../build/xschem/tropa_ovp.spice

.param vdd=1.8 vdd_pa=3.3

vvdd vdd 0 {vdd}
vvpa vdd_pa 0 {vdd_pa}

* the reference has its own supply and a diode like the bias's
vref ref 0 {vdd}
iiref ref iref 50u
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018

* enable through 1 kohm; the drain at its DC level and idrv at the driver diode's
vben ben 0 {vdd}
rben ben bias_en 1k
vidrv idrv 0 {vdd-0.75}
xdut vdd_pa iref idrv bias_en vdd vdd_pa 0 tropa_ovp

.control
set num_threads=1
tran 10p 200n
let quiescent_ua = 1e6*mean(-i(vvdd)-i(vvpa))
let idle_ua = 1e6*mean(i(vidrv))
let vdd_v = mean(v(vdd))
let vdd_pa_v = mean(v(vdd_pa))
print quiescent_ua idle_ua vdd_v vdd_pa_v
.endc
.end
